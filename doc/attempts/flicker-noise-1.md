# Flicker noise, attempt 1: gate area where the breakdown puts it

The noise bench's breakdown at 10 Hz (before this attempt, schematic, slow, 125 C, input vdd - 0.5 V) gave the NMOS
pair 58 % of the noise power, the bottom mirror M4a/M4b 35 % and the top sources M3a/M3b 4 %. With the input at
0.5 V (typical, 125 C) the bottom mirror gave 36 %, the bias tree's MN1 15 %, the bottom cascodes M6a/M6b 14 %,
MNc 6 % and the NMOS tail diode 4 %. We grew each of these by area, within the bounds of the design review's
section on the plan for the flicker noise by area.

| Device | Before | Attempt 1 |
|---|---|---|
| M1a, M1b (NMOS pair) | W 600, L 2, 12 fingers | W 1200, L 2, 24 fingers of 50 um |
| M4a, M4b (bottom mirror) | W 240, L 3 | W 270, L 3.4 (1.28 times the area, same W/L) |
| MNr, MN1, MN2, MNo0 to MNo2 (bias tree, NMOS mirror of iref) | W 10, L 2 | W 20, L 4 |
| MNo3, MNo4 | W 7.5 and 6.25, L 2 | W 15 and 12.5, L 4 |
| MPm, MPo0, MPo1 (bias tree, PMOS mirror) | W 20, L 2 | W 40, L 4 |
| MP1 | W 80, L 2 | W 160, L 4 |
| MT0, MT (NMOS tail mirror) | W 10, L 1 | W 20, L 2 |

## Figures

Every block from its schematic. "Before" is the circuit of commit 7851581, "Attempt" is that circuit with the sizes
above.

| Figure | Before | Attempt 1 | Where, attempt 1 |
|---|---|---|---|
| Noise at 10 Hz, input 0.5 V | 395.3 nV/rtHz | 341.1 nV/rtHz | slow, 125 C |
| Noise at 10 Hz, mid-supply | 253.3 nV/rtHz | 204.2 nV/rtHz | typical, 125 C |
| Noise at 10 Hz, input vdd - 0.5 V | 424.1 nV/rtHz | 336.5 nV/rtHz | slow, 125 C |
| Noise at 10 kHz, input 0.5 V | 27.1 nV/rtHz | 26.1 nV/rtHz | slow, 125 C |
| Noise at 10 kHz, mid-supply | 16.6 nV/rtHz | 15.3 nV/rtHz | slow, 125 C |
| Noise at 10 kHz, input vdd - 0.5 V | 28.5 nV/rtHz | 25.7 nV/rtHz | slow, 125 C |
| Unity-gain bandwidth, lowest | 2.72 MHz | 2.73 MHz | slow, 125 C, 0.5 V |
| Phase margin, lowest | 66.9 deg | 60.4 deg | fast, 125 C, mid-supply |
| Gain margin, lowest | 14.6 dB | 14.1 dB | fast, 125 C, vdd - 0.5 V |
| Phase margin at fast, 125 C, mid-supply | 66.9 deg | 60.4 deg | |
| Phase margin, 100 pF in parallel with 10 kOhm | 57.6 deg | 51.3 deg | fast, 125 C, mid-supply |
| Gain margin, 100 pF in parallel with 10 kOhm | 10.3 dB | 10.0 dB | fast, 125 C, mid-supply |
| Overshoot of the normal-mode steps, fast, 125 C | 4.65 % | 9.08 % | middle step |
| Overshoot of the normal-mode steps, every corner | 6.57 % | 11.80 % | typical, -40 C, middle step |
| Overload recovery, worst of 60 mismatch samples | 0.001 mV | 0.001 mV | typical, 125 C |
| Start-up, worst of 60 mismatch samples | 10.8 us | 11.1 us | fast, -40 C |
| Offset sigma, NMOS test mode, 30 samples | 1.26 mV | 1.21 mV | typical, 27 C |
| Offset sigma, PMOS test mode, 30 samples | 1.80 mV | 1.78 mV | typical, 27 C |
| Offset sigma, normal mode at 0.5 V, 30 samples | 1.94 mV | 1.88 mV | typical, 27 C |
| Input capacitance, input 0.5 V | 1.91 pF | 3.74 pF | typical, 27 C, 100 kHz |
| Input capacitance, mid-supply | 1.11 pF | 2.07 pF | typical, 27 C, 100 kHz |
| Input capacitance, input vdd - 0.5 V | 2.05 pF | 2.86 pF | typical, 27 C, 100 kHz |
| Quiescent current, highest | 611.9 uA | 608.2 uA | fast, 27 C |
| Gate area of input_n | 4110 um2 | 6840 um2 | |
| Gate area of summing_stage | 2990 um2 | 3386 um2 | |

## What it showed

Area alone took about a fifth off the 10 Hz noise at both ends of the range and left both ends near 340 nV/rtHz.
At the top the pair's own noise fell as its area, but the mirror's share barely moved, because a pair already near
weak inversion gains little gm from width, so its Gm (about 1/(Rs + 1/gm)) hardly rose. At the bottom the bias
tree's share went, but the bottom cascodes M6a/M6b and MNc grew from 14 % and 6 % to 22 % and 9 %.

The cost was in the steps. The middle normal-mode step overshot by 11.8 % at typical, -40 C, over the row's 10 %,
while the phase margin at fast, 125 C, mid-supply stayed at 60.4 degrees. On a trial circuit between attempts 2
and 3, 0.1 V steps overshot by 3.3 % at slow, -40 C where the 1 V step overshot by 13.6 %, so the cold overshoot
is a large-signal effect (the slew and its recovery), not a loss of small-signal margin. The bias tree's longer devices also moved its currents by
a few percent (MN1's 10 uA fell by 4.6 % at typical, -40 C in a trial with MN1 alone at W 20, L 4), and every
such change moved the cold overshoot. The 10 kHz aim of 27 nV/rtHz was met at every level.

## Runs

`make attempt-figures` (doc/attempts/measure.py), outside CI, 2026-12-23: the "Before" column on the circuit of
commit 7851581, the "Attempt 1" column on that circuit with `flicker-noise-1.patch` applied. The overshoot at every
corner comes from `signoff sim signoff/courail.toml step_normal --corner C --at temp=-40,125 --schematic` on both
circuits, since the script read only fast, 125 C at the time. The breakdowns quoted come from the noise bench's
per-device table (post.log of each noise run).
