# What the noise contributions showed

After each noise run the sign-off calls `benches/noise_contributors.py`, which groups the bench's per-device
contributions at 10 Hz and 10 kHz by device (the fingers of an extracted device joined) and writes the
input-referred table to the run's post.log. Parallel units between the same nets are joined as one. These readings are from run 10
(`signoff run signoff/courail.toml` on commit bacce5a, 2026-12-24, core extracted, other blocks schematic).

At the worst point of both noise rows (slow, 125 C, input 0.5 V below vdd, only the NMOS pair working):

| Device | 10 Hz (nV/rtHz) | Share | 10 kHz (nV/rtHz) | Share |
|---|---|---|---|---|
| M1a, M1b (NMOS pair) | 147.6 each | 55.0 % | 8.49 each | 34.3 % |
| M4a, M4b (bottom mirror) | 122.6 and 122.5 | 37.9 % | 6.43 and 6.42 | 19.7 % |
| M3a, M3b (top sources) | 41.4 and 40.9 | 4.3 % | 2.37 and 2.35 | 2.6 % |
| Rsa, Rsb (NMOS pair's source resistors) | 5.8 each | 0.0 % | 5.76 each | 15.8 % |
| Rd3a, Rd3b, Rd4a, Rd4b (summing stage's degeneration, two units each) | 5.2 each | 0.0 % | 5.20 to 5.24 | 26.0 % |
| Total | 281.4 | | 20.48 | |

With the input at 0.5 V (slow, 125 C, only the PMOS pair working) the bottom mirror leads at 10 Hz with 62.5 %
of 240.0 nV/rtHz, then the PMOS pair with 18.2 % and input_n's MDa and MDb (which steer the NMOS tail into the
folding nodes while that pair is out of headroom) with 8.8 %; at 10 kHz the total is 19.6 nV/rtHz. At mid-supply (typical, 125 C) both pairs share the
noise and the total is 164.2 and 12.1 nV/rtHz.

- At 10 Hz the flicker noise of the working pair and the bottom mirror gives more than nine tenths of the power.
  The bias tree and the cascodes give about 2 % once the bottom mirror stays saturated at the bottom of the
  range (note "Bottom mirror out of headroom with the input at 0.5 V").
- At 10 kHz the poly resistors give about two fifths of the power, the summing stage's four degeneration
  resistors the largest part; they would be the next place for the white noise, at the cost of the top sources'
  headroom.
- No device gives a negative contribution.
- Seven NMOS devices give NaN: logic transistors of mode_switches (M2, M11, M12, M15, M20, M24, M30). All of them
  are fully on with no drain-source voltage, the case in which the kit's nfet_g5v0d10v5 thermal-noise model breaks
  down. The script lists them in each post.log; in every run the printed total equals the root-sum-square of the
  finite contributions, so ngspice leaves the NaN terms out of the total. These devices drive only the gates of
  switches that are off in normal mode, so their true contribution is expected to be negligible, but that has not
  been computed.
