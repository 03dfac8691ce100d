# Output quiescent current fell in PMOS-only mode

## Symptom
With n_off high the output quiescent current was 41 to 47 uA against about 200 uA in normal mode (operating_point bench, typical, -40 C and 125 C), a 78 % drop.

## Cause
The test mode removes the NMOS tail by pulling itail_n to vss, which also turns off the steering transistors. The 50 uA that the NMOS pair normally takes from each top summing source then flows down the summing branches, which is the same failure as at low input.

## Fix
The bias tree's replica of the top sources now takes 4 uA from a plain cascoded sink and 10 uA through a cascode (MNk4) whose gate is itail_n. In normal mode both flow and the top sources carry 70 uA. When itail_n is pulled low the gated part stops, the top sources drop to 20 uA, and the branch current is unchanged. The deviation in the test modes is now 6 to 9 % (same bench and corner).

Runs: `signoff sim` of the operating_point bench at typical, -40 C and 125 C, outside CI, 2026-12-22.
