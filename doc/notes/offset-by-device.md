# The normal-mode offset by device

The folding-current repair raised every offset by a quarter to a half, and the normal-mode offset at 0.5 V
became the offset row with the least margin (1.94 mV of 2.5 over 30 samples on the schematic). Flicker-noise
attempt 3 took it to 1.60 mV. `make offset-breakdown` shows where the rest comes from. It takes the nominal
offset_normal deck at typical, moves each kit MOS threshold and each poly resistor by the kit's own mismatch
sigma for that device (from the matching constants and formulas in the kit's model files), one device at a time,
and adds the contributions as a root-sum-square. A resistor's sigma joins its body and its head.

| Device | Block | Sigma | Share at 0.5 V | Share at vdd - 0.5 V |
|---|---|---|---|---|
| Rd4a, Rd4b (bottom degeneration) | summing_stage | 0.347 % | 43.9 % | 13.8 % |
| Rd3a, Rd3b (top degeneration) | summing_stage | 0.270 % | 23.8 % | 46.3 % |
| M2a, M2b (PMOS pair) | input_p | 0.346 mV | 10.8 % | |
| Rsa, Rsb of the working pair | input_p, input_n | 0.640 % | 8.4 % | 23.9 % |
| Rda, Rdb (NMOS pair's drain resistors) | input_n | 0.353 % | 6.3 % | |
| M3a, M3b (top sources) | summing_stage | 0.474 mV | 3.8 % | 7.6 % |
| M4a, M4b (bottom mirror) | summing_stage | 0.270 mV | 2.2 % | 3.4 % |
| M1a, M1b (NMOS pair) | input_n | 0.150 mV | | 4.6 % |
| Root-sum-square, 196 devices | | | 1.53 mV | 1.00 mV |

The sums agree with the sigma over 30 mismatch samples on the schematic (1.60 and 0.91 mV). The summing stage's
degeneration resistors make two thirds of the offset at 0.5 V and three fifths at vdd - 0.5 V: each carries the
whole folding current, so 1 % of mismatch between the two sides is about 2 mV at the input. The pairs'
thresholds, whose gate area the flicker-noise work raised, are now a tenth of it or less.

So the next step for the offset, if its margin is wanted, is more area in Rd3 and Rd4 (a resistor's sigma falls
with the square root of its area, and the head's term with the square root of its width). It was not taken here:
the offset rows are met, and Rd3 is drawn as the same units as Rvbp, the resistor of the top sources' replica
bias, which the cascode-headroom repair relies on.

Run: `make offset-breakdown` on commit c297d2f, 2026-12-24 (schematic of every block, typical, 27 C; the kit's
MIM capacitors are not varied). The test of the script is `tests/test_offset_breakdown.py`, on a stand-in of one
threshold and one resistor whose terms are known.
