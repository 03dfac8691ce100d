# The normal-mode offset by device

## Failure

The folding-current repair raised every offset by a quarter to a half, and the normal-mode offset at 0.5 V
became the offset row with the least margin (1.94 mV of 2.5 over 30 samples on the schematic). Flicker-noise
attempt 3 took it to 1.60 mV, but its higher Gm left the summing stage's terms in place.

## Cause

`make offset-breakdown` takes the nominal offset_normal deck at typical on the schematic, moves each kit MOS
threshold and each poly resistor by the kit's own mismatch sigma for that device (from the matching constants and
formulas in the kit's model files), one device at a time, and adds the contributions as a root-sum-square. A
resistor's sigma joins its body and its head. On commit c297d2f:

| Devices | Block | Sigma | Share at 0.5 V | Share at vdd - 0.5 V |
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
degeneration resistors made two thirds of the offset at 0.5 V and three fifths at vdd - 0.5 V: each carries the
whole folding current, so 1 % of mismatch between the two sides is about 2 mV at the input. In a single 2.85 um
unit the head gives a quarter of the mismatch power (0.115 kOhm of head against 2.98 kOhm of body in Rd3, with a
matching constant three times the body's).

## Fix

Rd3 and Rd4 are each two units of twice the length in parallel (L 52.94 and 35.40, drawn D A B B A D), at the
same resistance within 0.01 %, so the replicas of the bias tree (Rvbp and the vbn_cas strings, made of the old
units) still give their drops. Each unit's sigma is 0.179 % (Rd3) and 0.224 % (Rd4), and a side's, two units
in parallel, 0.126 % and 0.159 % (0.270 % and 0.347 % before). Noise is unchanged, since the
resistance is. The summing stage grew from 14650 to 16586 um2. On commit bacce5a:

| Devices | Block | Sigma | Share at 0.5 V | Share at vdd - 0.5 V |
|---|---|---|---|---|
| M2a, M2b (PMOS pair) | input_p | 0.346 mV | 23.0 % | |
| Rd4a1, Rd4a2, Rd4b1, Rd4b2 | summing_stage | 0.224 % | 19.6 % | 5.5 % |
| Rsa, Rsb of the working pair | input_p, input_n | 0.640 % | 18.0 % | 45.1 % |
| Rda, Rdb | input_n | 0.353 % | 13.5 % | |
| Rd3a1, Rd3a2, Rd3b1, Rd3b2 | summing_stage | 0.179 % | 11.2 % | 19.2 % |
| M3a, M3b | summing_stage | 0.474 mV | 8.2 % | 14.4 % |
| M4a, M4b | summing_stage | 0.270 mV | 4.8 % | 6.5 % |
| M1a, M1b | input_n | 0.150 mV | | 8.6 % |
| Root-sum-square, 200 devices | | | 1.04 mV | 0.73 mV |

The offset is now spread over the pairs, their resistors and the summing stage. The next terms are the pairs' Rs,
whose value also sets the pairs' Gm and noise, and the PMOS pair's threshold.

Runs: `make offset-breakdown` on commits c297d2f and bacce5a, 2026-12-24 (schematic of every block, typical,
27 C; the kit's MIM capacitors are not varied). The test of the script is `tests/test_offset_breakdown.py`, on a
stand-in of one threshold and one resistor whose terms are known.

Over 200 mismatch samples at typical with the core extracted (`make offsets-200`), the normal-mode offset
went from 1.49 to 0.99 mV at 0.5 V and from 1.01 to 0.73 mV at vdd - 0.5 V, and the test-mode offsets from 1.04
to 0.74 mV (NMOS pair) and from 1.28 to 0.90 mV (PMOS pair), on commits c297d2f and bacce5a.
