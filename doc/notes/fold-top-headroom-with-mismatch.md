# The NMOS tail above the top sources

## Symptom
The top summing sources are meant to carry more than the whole NMOS tail in every mismatch sample, so that
fold_top never collapses when the pair steers its tail to one side. A check with every leaf drawn found that
this does not hold. With the input 0.5 V below vdd the tail exceeded one of the top sources at rest in 4 to 21 of
30 mismatch samples at every corner and temperature, and without mismatch it already exceeded them at fast
(by 0.20 % at -40 C and 2.29 % at 125 C). When the pair steers there, fold_top falls by up to 0.39 V and the
a-side cascode M5a is left with 0.1 uA at fast, 125 C, and with nothing in the worst sample (ratio 0.887, fast,
-40 C).

| Corner | Temperature | Worse source less the tail, vdd - 0.5 V, no mismatch | Samples of 30 with a source below the tail |
|---|---|---|---|
| typical | -40 C | +2.65 % | 7 |
| typical | 125 C | +0.41 % | 10 |
| slow | -40 C | +5.72 % | 4 |
| slow | 125 C | +2.72 % | 5 |
| fast | -40 C | -0.20 % | 10 |
| fast | 125 C | -2.29 % | 21 |

The bottom mirror is above the PMOS tail at rest (by 1.1 % at least without mismatch, below it in 4 and 8
samples at fast). With the PMOS pair steered wholly to side b, though, fold_bot_b rises by 1.3 to 3.8 V and M6b
turns off in every run, because the mirror copies the a branch, which then holds only what M5a leaves. In closed
loop that state lasts only while the output slews.

## Cause
The top sources give 104.7 to 106.1 uA, not 110 uA, and the tail grows 4 to 5 % from mid-supply to 0.5 V below
vdd. The tail's spread is twice the sources' and splits about equally between itail_n from the bias tree and
input_n's mirror gain (ten L 1 units copying one L 1 diode, about 5 to 8 % high at 4 V of Vds).

## Not fixed yet
A scratch copy with input_n's tail diode and units at W 20 and L 2 left 0 to 2 of 30 samples with a source below
the tail (smallest ratio 0.986) and brought the mean mirror gain back to 10.05 to 10.18, so the tail mirror's
length is the first lever. That change, and the bottom mirror's behaviour with the PMOS pair steered, need a
design change and a new sign-off of every row, so they are listed in the pending list.

Runs: one deck of our own on the whole amplifier with every leaf drawn (0 V ammeters at each folding port, the
pairs steered open loop and the buffer at rest at mid-supply, vdd - 0.5 V and 0.5 V), `signoff sim` at the three
corners, -40 and 125 C, with no mismatch and with 30 samples, and ngspice reruns of the same seeds with the tail
mirror at 4 times its area, on commit f2e3e5d, 2026-12-24. The deck was not kept, and no row in CI reads these
figures yet.
