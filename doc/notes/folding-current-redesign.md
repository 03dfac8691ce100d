# The output stuck at the top rail

## Symptom
With mismatch on, after the input was held at vdd and returned to vdd - 0.5 V, the output stayed about 5 mV
below vdd for good in some samples (4 of 20 at typical, -40 C and 125 C, on the first run of the overload bench
with the core extracted; 8 of 40 at typical and fast on the schematic). The DC operating point at vdd - 0.5 V
could land in the same state, so a part could also stick at power-up.

## Cause
The top summing sources gave 70 uA against the NMOS pair's 100 uA tail. With the output above the input the
pair pulls its whole tail from fold_top_a, so that node collapsed and the a-side cascode M5a turned off. The
keeper added against the falling-step undershoot then fed float_top from a copy of the PMOS tail, the bottom
mirror sank that current from the output branch, and the output branch balanced with gate_p low and the output
PMOS on. The collapse made the state reachable and the keeper made it stable.

## Fix
Every folding node now carries more than a pair can take from it. The top sources give 110 uA against the
100 uA tail, so fold_top never collapses and the keeper is gone. With 60 uA left for each branch the bottom
mirror carries 110 uA at rest, above the 100 uA the PMOS pair can push into one side, and the switched clamps
of the PMOS-only mode are gone too. In PMOS-only mode the top sources drop to 60 uA, the branch current of
normal mode. The class-AB floating sources were widened 2.2 times for the larger branch current.

The price is noise. At the same headroom a source of more current has a smaller degeneration resistor, and
the summing stage's share of the input noise grows with its current. We took the headroom back where the rows
allowed it (0.34 V across Rd3 with a wider M3, 0.23 V across Rd4 with fold_bot raised 20 mV) and kept the top
sources 10 % above the tail. The bottom mirror's gate area sets a trade of its own: a larger mirror makes less
flicker noise, but its pole slows the recovery after a large step, and the mirror branch falls to 10 uA
while the NMOS pair is fully switched.

| Attempt | Top source | Rd3, Rd4 drop | Bottom mirror | Noise, 10 kHz | Worst overshoot | Lowest UGBW | Lowest phase margin | Quiescent current |
|---|---|---|---|---|---|---|---|---|
| before (keeper, clamps) | 70 uA | 0.19, 0.15 V | 200/4 | 26.4 | 6.7 % (middle step only) | 2.55 MHz | 62.5 deg | 484 uA |
| 1 | 126 uA | 0.19, 0.15 V | 360/4 | 32.7 | 3.3 % | 2.70 MHz | 63.4 deg | 575 uA |
| 2 | 126 uA | 0.30, 0.15 V | 360/4 | 31.0 | 3.3 % | 2.70 MHz | 63.7 deg | 578 uA |
| 3 | 126 uA | 0.30, 0.15 V | 720/4 | 30.1 | 6.6 % | 2.61 MHz | 58.5 deg | 578 uA |
| 4 | 115 uA | 0.30, 0.18 V | 657/4 | 28.5 | 10.4 % | 2.57 MHz | 56.9 deg | 558 uA |
| 6 | 115 uA | 0.33, 0.21 V | 329/4 | 28.3 | 7.8 % | 2.67 MHz | 60.2 deg | 525 uA |
| 7 | 110 uA | 0.31, 0.22 V | 314/4 | 27.9 | 9.1 % | 2.67 MHz | 60.0 deg | 523 uA |
| 9 | 110 uA | 0.31, 0.25 V | 314/4 | 27.5 | 10.2 % | 2.65 MHz | 59.0 deg | 511 uA |
| 11 | 110 uA | 0.36, 0.25 V | 236/3 | 27.9 | 6.4 % | 2.71 MHz | 65.5 deg | 511 uA |
| 12 | 110 uA | 0.36, 0.23 V | 236/3 | 28.3 | 5.1 % | 2.71 MHz | 66.2 deg | 511 uA |
| chosen | 110 uA | 0.34, 0.23 V | 240/3 | 28.4 | 5.1 % | 2.71 MHz | 66.0 deg | 511 uA |

Noise is the worst at 10 kHz (slow, 125 C, input 0.5 V below vdd, nV/rtHz), overshoot the worst of the three
normal-mode steps, and the other columns the worst over the corners as the rows define them. The first row is
the signed-off run with the core extracted; every other row is the schematic. Offset was run on the chosen
circuit only: 1.22 mV (NMOS pair) and 1.46 mV (PMOS pair) over 30 samples, against 1.08 and 1.09 mV before. The
smaller bottom mirror carries more of the PMOS pair's offset. Attempts 5, 8 and 10 (not in the table) changed
the class-AB width and the cascode density with no gain. The output quiescent current's spread over the input
range bounded the class-AB width: at 3.3 and 3.8 times the old width it left 40 to 44 % at fast, -40 C against
the 30 % row, and 2.2 times leaves 27 %.

With the top sources at a sixth of their width (a slip that puts them well below the tail) the output still
recovers from both rails in every sample, because nothing feeds the mirror branch once fold_top_a collapses,
while the normal-mode steps overshoot by 16 to 21 % at fast. The planted fault of this repair therefore moves
the overshoot row, not the overload row.

Runs: scratch variants of the netlists through `signoff sim` of the step, overload, noise, loop, supply-current
and operating-point benches at every corner, outside CI, 2026-12-23.
