# CI over 30 minutes once every leaf was drawn

## Symptom
The first clean-clone `.ci/run` with every leaf drawn ran the amplifier's configuration alone for about 30
minutes (started 05:04, still in its faults at 05:33 on 2026-12-24), and the whole run would have taken about 43.

## Cause
The start-up bench simulates five amplifiers for 60 us with a 20 ns step, 72 times (12 nominal runs and 60
mismatch samples). With the leaves extracted each run took 100 to 160 s, against about 17 s with every block from
its schematic, and it made three quarters of the configuration's time. The other configurations then ran one
after another.

## Fix
The start-up deck uses KLU, which ran the same deck in 108 s against 152 s with the same figures to the last
printed digit. `make test` starts every configuration and the bench tests at once and prints their logs in order
afterwards. Run 12 took 1496 s. A larger maximum step would have saved more (58 s at 50 ns) but moved the
figures by up to 0.03 us, so the 20 ns step stays.

Runs: ngspice on copies of run decks of the clean-clone run (typical, 125 C, input 0.5 V below vdd), and run 12
(`.ci/run` on a clean clone of commit e99523d), 2026-12-24.

## Seen again on a slower machine
On 2026-12-24, later, `.ci/run` on clean clones of e99523d and of b755c46 (a change to documents only) passed
with `make test`'s wall time at 2468 s and 2599 s, over the 30 minutes. The same start-up deck as above (typical,
125 C, input 0.5 V below vdd) took 178 s alone on that idle machine, and 174 s with ngspice held to one thread,
against 108 s before, so the machine was about 1.6 times slower and the time is not from the change. The start-up
bench's 72 runs still make most of the amplifier's time. Not mended: a cut in its run count or step would move
what the rows measure.

Runs: the two `.ci/run` above and ngspice on a copy of the b755c46 run's deck, 2026-12-24.
