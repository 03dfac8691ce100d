# What the noise contributions showed

We read the per-device contributions that the noise bench writes at 10 kHz (noise_10khz.txt in each run folder) once after each change of the input stages. The last reading was of the typical runs at both temperatures and the three input_side values, after the noise fix.

- The poly resistors make noise. Together they give 8.2 to 19.2 nV/rtHz of the 12.7 to 28.5 nV/rtHz total, the source resistors of the working pair and the summing-stage degeneration resistors being the largest.
- No device gives a negative contribution.
- Seven to ten NMOS devices give NaN: logic transistors of mode_switches (M2, M11, M12, M15, M20, M24, M30) and, at -40 C, the keeper M10 of each level shifter. All of them are fully on with no drain-source voltage, which is the case in which the kit's nfet_g5v0d10v5 thermal-noise model breaks down. In every run the printed total equals the root-sum-square of the finite contributions, so ngspice leaves the NaN terms out of the total.

These devices sit on logic nets that drive only the gates of switches that are off in normal mode, so their true contribution to the output is expected to be negligible, but that has not been computed. They must be looked at again if mode_switches or the level shifter changes.

Runs: `signoff sim` of the noise bench at typical on the netlists of commit 6110b94, outside CI, 2026-12-22.
