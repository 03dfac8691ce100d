# Model records read the test-mode steps without their mode

## Failure

`make model-records` printed an overshoot of 100 % and a settling time of 10 us for step_n_only and step_p_only,
on the model and on the transistors alike, and wrote them into benches.csv as figures (commit c297d2f).

## Cause

The test-mode benches load their mode through the register, simulated in Icarus from
`$ROOT/build/logic/step_*.vvp`. signoff puts the project's root for `$ROOT`, but the records run their own copy
of each bench deck, which kept `$ROOT` as written, so ngspice could not open the program. The mode never loaded,
and the deck printed its fail values, which the records took as measured.

## Fix

`project_deck` in `model/bench.py` puts the project's root for `$ROOT`, and `model/records.py` stops with an
error when a bench that prints mode_loaded says the mode did not load. `tests/test_model_bench.py` checks that a
test-mode deck names the register program by its whole path. The records were remade on commit c297d2f: the
test-mode steps settle in 0.37 and 0.39 us on the model and 0.36 and 0.37 us (worse edge) on the transistors.
