# Level shifter kept a test mode after vdd_logic was lost

## Symptom
In the first level shifter, built as a latch skewed toward normal, a test mode that was asserted and then lost its vdd_logic stayed asserted. Both pull-downs were off, and the latch simply kept its state.

## Cause
Skew only decides where the latch lands at power-up. A latch with both pull-downs off is still bistable, so it holds whichever state it had.

## Fix
A weak leaker from vdd to out_b (two PMOS diodes in series with a 0.42/20 PMOS whose gate is on vdd_logic) is fully on only while vdd_logic is absent, and a 0.42/1 NMOS keeper with its gate on out_b then holds out low. Without vdd_logic and with in low the latch has one stable state. With a test mode held, the leaker takes at most 0.115 uA (fast, 125 C) and under 10 nA elsewhere. In normal mode it carries no current, because out_b is at vdd. A scratch bench that drops vdd_logic during a test mode saw out return low in 0.16 us at typical, 1.0 us at slow and 0.06 us at fast (outside CI). The startup bench now runs that case as its case e, with the mode input tied to vdd_logic so that it falls with it, and at typical the output was back within 10 mV of the input 0.96 to 1.23 us after vdd_logic started to fall (`signoff sim` of the startup bench at typical, both input sides, -40 C and 125 C).

Runs: scratch benches of the level shifter through `signoff sim` at typical, slow and fast, outside CI, 2026-12-22.
