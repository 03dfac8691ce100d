# Input noise above 30 nV/rtHz near the rails

## Symptom
After the steering transistors were added, the noise bench at typical gave 52.5 nV/rtHz at 10 kHz with the input at 0.5 V and 44.0 nV/rtHz at vdd - 0.5 V (125 C), against 25.0 nV/rtHz at mid-supply.

## Cause
Flicker noise dominates at 10 kHz in these thick-oxide devices. At 0.5 V the two steering transistors carry the NMOS tail current, and with their sources on the input pair's degenerated nodes their gate noise reached the input one to one (29 nV/rtHz each). At vdd - 0.5 V the input NMOS pair itself (250 um2 a device) gave 26 nV/rtHz a device. A first attempt at a wider bottom mirror (400/2) lowered its gate voltage so far that the mirror-side cascode M6a left saturation. The summing stage then stopped cancelling the tail's common-mode noise, and the tail diode MT0 showed up at 28 nV/rtHz.

## Fix
- Input NMOS pair 600/2 and PMOS pair 600/2 (1200 um2 a device).
- Steering transistors 200/4, each with its own 7 kOhm source resistor to the tail, so their noise reaches the input divided by about three. The steering gate moved up to about 1.5 V (Rst 60 kOhm) to keep the tail saturated with 0.35 V across those resistors.
- Bottom mirror 200/4 instead of 400/2, which gives the same gate voltage as before with twice the area of the first cut.

The typical noise bench now gives 28.5, 17.2 and 28.2 nV/rtHz at input_side -1, 0 and 1 at 125 C. In the whole sign-off run of commit f54b413 the worst case was 29.5 nV/rtHz (slow, input_side 1, 125 C), so the row is met with little margin near the rails. The 10 Hz stretch row is not met (421 nV/rtHz at worst).

Runs: `signoff sim` of the noise bench at typical and noise runs of the scratch netlist in plain ngspice at tt, 125 C, outside CI, 2026-12-22, then the whole sign-off run named above.
