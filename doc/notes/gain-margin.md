# Gain margin under 10 dB with the NMOS pair alone

## Symptom
With the input 0.5 V below vdd at fast, 125 C, the loop crossed -180 degrees near 63 MHz with only 9.2 dB of
gain margin (loop bench on the schematic of commit 10dca2b), while the phase margin there was 68.7 degrees.

## Cause
Above the unity-gain frequency the loop gain rose again between 16 and 40 MHz, from -20 to -15 dB, with the
phase climbing from -125 to -78 degrees, and then fell through -180 degrees within half a decade. That bump
comes from the Miller path through the output-branch cascodes. Each Miller capacitor returns the output to a
cascode source (fold_top_b, fold_bot_b), and the cascode passes it on to the output gate with a pole at its own
gm over the capacitance of that node. With 20 uA in the output branch that pole sat near 60 MHz.

Trace on the repaired circuit at the same corner and input level (loop bench, schematic):

| Change | Gain margin | Output quiescent current |
|---|---|---|
| as built, 60 uA branch | 15.1 dB | 173 uA |
| output-branch cascodes at a third of their width, same current | 17.8 dB | |
| M5 alone at a third of its width | 16.7 dB | |
| class-AB floating sources at half width | 12.7 dB | 72 uA |
| class-AB floating sources at twice the width | 15.1 dB | 298 uA |

A cascode with less capacitance for its current moves the bump up and adds margin. Halving the floating sources
lowers the output stage's quiescent current and its pole, which takes margin away.

## Fix
No change of its own. The folding-current repair (see the note on the output stuck at the top rail) puts 60 uA
into each branch, three times as much, which raises the cascodes' gm. The bump now peaks near 100 MHz at
-18 dB, and the phase crosses -180 degrees near 85 MHz instead of 63 MHz. The lowest gain margin is now 15.3 dB (fast, 125 C, input 0.5 V below vdd), and the loop bench prints it for a
project row of 10 dB at every corner and input level.

Runs: the loop bench through `signoff sim` on the schematic of commit 10dca2b and on scratch variants of the
repaired netlists at fast, 125 C, input_side 1, outside CI, 2026-12-23.
