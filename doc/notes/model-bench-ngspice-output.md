# Model bench read no noise and took a warning for a pass

## Symptom
The first model bench runs stopped at the noise step of input_n with "no such plot named noise1", and a
deck that wrote a vector which did not exist still exited 0.

## Cause
ngspice numbers its plots with one counter over every analysis of the run, so after an ac, three dc and two
op analyses the noise spectrum is noise3, not noise1. With `ngbehavior=hsa`, which the kit needs, a missing
vector is only a "Warning from checkvalid" and ngspice still exits 0.

## Fix
The decks reach the spectrum with `setplot previous` right after the noise analysis. The bench treats an
error line, a checkvalid warning, a singular matrix and a too-small timestep in any log as a failed
simulation, and a test runs a deck with a missing vector to hold that. Error lines are matched on the word
"error" alone, because a figure such as error_span_mv is no error.

Runs: `signoff sim signoff/courail.toml model --corner typical` and the bench tests, 2026-12-23.
