# The short top sources fault fell below its row

## Failure

In `make test` on commit 1f79800 (run 8) the amplifier's configuration ended SIGNOFF FAIL: the planted fault
short_top_sources (the top summing sources drawn with a quarter of their fingers) no longer moved
overshoot_normal from pass to fail. With the fault the 1 V steps overshot by 9.4 % at most (fast, 125 C), under
the row's 10.

## Cause

The flicker-noise work lowered both pairs' Rs to 0.88 kOhm and gave the loop six Miller units. The fault still
lets fold_top collapse when the NMOS pair switches fully, but on the 2 to 3 V step the recovery now overshoots
less. The low step (0.5 to 1.5 V) still shows it: 13.6 % at fast, -40 C in the same run.

## Fix

The fault is judged by overshoot_normal_low, the row it moves, and its patch says so; the fault itself and every
row are unchanged. Run 10 (commit bacce5a) caught it at 13.8 % (fast, 125 C).
