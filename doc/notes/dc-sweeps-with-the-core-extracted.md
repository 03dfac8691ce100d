# DC sweeps timed out with the core extracted

## Symptom
The first whole sign-off run with input_n, input_p and summing_stage extracted reported no value for the
dc_sweep rows (ngspice had not finished after 5 minutes) and for the operating_point rows at three corners
(not finished after 10 minutes). Every other bench finished.

## Cause
signoff's start-up file sets ngspice's HSPICE-compatibility mode, under which `.dc` solves the whole
operating point from scratch at every point, with gmin stepping each time, instead of starting from the last
point. The extracted core splits each multi-finger device into its fingers and units (input_n grows from 8 to
55 transistors), so every point cost about nine times as much as on the schematic, and a 10 mV sweep of 460
points took 11 minutes. The schematic had done the same work, only faster.

## Fix
Both benches now ramp their input slowly in a transient (4.6 V in 40 ms), where each time point starts from
the last one. A run now takes seconds. At 0.115 V/ms the loop's lag adds under 10 uV: the span at typical read
0.254 mV on the ramp against 0.249 mV from the 10 mV `.dc` sweep with the core extracted.

Runs: single ngspice runs of the sign-off's decks with and without the compatibility mode, and `signoff sim`
of dc_sweep and operating_point at typical, outside CI, 2026-12-23.
