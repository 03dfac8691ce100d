# Flicker noise, attempt 2: more pair area and longer bottom cascodes

Attempt 1 left both ends of the input range near 340 nV/rtHz at 10 Hz. At the top the NMOS pair still gave 52 % of
the power and the bottom mirror 41 %. At the bottom the cascodes M6a/M6b gave 22 % and their bias replica MNc 9 %,
both with L = 0.5 and about 60 and 3 um2 of gate. So attempt 2 took attempt 1 further.

| Device | Attempt 1 | Attempt 2 |
|---|---|---|
| M1a, M1b (NMOS pair) | W 1200, L 2, 24 fingers | W 1800, L 2, 36 fingers of 50 um |
| M6a, M6b (bottom cascodes) | W 120, L 0.5 | W 240, L 1 (four times the area, same W/L) |
| MNc (their bias replica) | W 5.6, L 0.5 | W 11.2, L 1 (same W/L, so the replica still follows M6b's L) |

Every other size is attempt 1's.

## Figures

Every block from its schematic. "Before" is the circuit of commit 7851581.

| Figure | Before | Attempt 2 | Where, attempt 2 |
|---|---|---|---|
| Noise at 10 Hz, input 0.5 V | 395.3 nV/rtHz | 266.3 nV/rtHz | typical, 125 C |
| Noise at 10 Hz, mid-supply | 253.3 nV/rtHz | 171.5 nV/rtHz | fast, 125 C |
| Noise at 10 Hz, input vdd - 0.5 V | 424.1 nV/rtHz | 311.3 nV/rtHz | slow, 125 C |
| Noise at 10 kHz, input 0.5 V | 27.1 nV/rtHz | 23.9 nV/rtHz | slow, 125 C |
| Noise at 10 kHz, mid-supply | 16.6 nV/rtHz | 14.3 nV/rtHz | slow, 125 C |
| Noise at 10 kHz, input vdd - 0.5 V | 28.5 nV/rtHz | 24.9 nV/rtHz | slow, 125 C |
| Unity-gain bandwidth, lowest | 2.72 MHz | 2.75 MHz | slow, 125 C, vdd - 0.5 V |
| Phase margin, lowest | 66.9 deg | 56.1 deg | fast, 125 C, mid-supply |
| Gain margin, lowest | 14.6 dB | 12.8 dB | fast, -40 C, mid-supply |
| Phase margin at fast, 125 C, mid-supply | 66.9 deg | 56.1 deg | |
| Phase margin, 100 pF in parallel with 10 kOhm | 57.6 deg | 45.3 deg | fast, 125 C, mid-supply |
| Gain margin, 100 pF in parallel with 10 kOhm | 10.3 dB | 7.2 dB | fast, 125 C, mid-supply |
| Overshoot of the normal-mode steps, fast, 125 C | 4.65 % | 14.37 % | low step |
| Overshoot of the normal-mode steps, every corner | 6.57 % | 17.43 % | slow, -40 C, low step |
| Overload recovery, worst of 60 mismatch samples | 0.001 mV | 0.001 mV | typical, 125 C |
| Start-up, worst of 60 mismatch samples | 10.8 us | 11.1 us | slow, -40 C |
| Offset sigma, NMOS test mode, 30 samples | 1.26 mV | 1.20 mV | typical, 27 C |
| Offset sigma, PMOS test mode, 30 samples | 1.80 mV | 1.76 mV | typical, 27 C |
| Offset sigma, normal mode at 0.5 V, 30 samples | 1.94 mV | 1.88 mV | typical, 27 C |
| Input capacitance, input 0.5 V | 1.91 pF | 5.54 pF | typical, 27 C, 100 kHz |
| Input capacitance, mid-supply | 1.11 pF | 3.03 pF | typical, 27 C, 100 kHz |
| Input capacitance, input vdd - 0.5 V | 2.05 pF | 3.66 pF | typical, 27 C, 100 kHz |
| Quiescent current, highest | 611.9 uA | 612.5 uA | fast, 27 C |
| Gate area of input_n | 4110 um2 | 9240 um2 | |
| Gate area of summing_stage | 3386 um2 in attempt 1, 2990 before | 3746 um2 | |

## What it showed

The longer cascodes did what the breakdown promised at the bottom. At typical, 125 C, input 0.5 V, M6a/M6b fell
from 121 and 103 nV/rtHz to 37 each, and MNc left the list, so the bottom of the range came to 266 nV/rtHz. The
50 % more pair area took the top only from 337 to 311 nV/rtHz, because the mirror, now 48 % of the power there,
is referred to the input through a Gm that width no longer raises.

The phase margin at fast, 125 C, mid-supply fell to 56.1 degrees, under the 58 that the schematic must keep. Taking
the sizes back in turn at that corner, the longer cascodes cost 1.2 degrees and 2.3 dB of gain margin, the pair's
growth from 600 to 1800 um 6.4 degrees, attempt 1's larger mirror 2.8 degrees and the bias tree 0.4. The steps overshot by 14 to 17 % at
every corner. The input capacitance with the input at 0.5 V, where the NMOS pair is off and its gate capacitance
is not bootstrapped, nearly tripled. This attempt misses two rows and the margin, so it was not kept.

## Runs

`make attempt-figures` (doc/attempts/measure.py), outside CI, 2026-12-23, on the circuit of commit 7851581 with
`flicker-noise-2.patch` applied (it holds attempt 1's sizes too). The overshoot at every corner comes from
`signoff sim signoff/courail.toml step_normal --corner C --at temp=-40,125 --schematic`. The phase margin with
the sizes taken back in turn comes from `signoff sim signoff/courail.toml loop --corner fast --at temp=125 --at input_side=0
--schematic` on the same circuit.
