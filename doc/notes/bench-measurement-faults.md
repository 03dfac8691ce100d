# Faults found in the benches' own measurements

The pytest tests of the bench decks (tests/test_benches.py, stand-ins in tests/cases) found five measurements that could pass a broken circuit. Each was fixed in the deck, and its test now passes.

| Deck | What passed wrongly | Fix |
|---|---|---|
| noise | An amplifier with no output, or with positive feedback, printed 0 nV/rtHz or the source resistor's noise. | A short AC run checks that the closed-loop gain lies between 0.5 and 2 at 10 Hz and 10 kHz, and the figures are printed only then. |
| offset_n, offset_p | An open output printed the same 1000 mV in every mismatch sample, which gives a sigma near zero. | No figure is printed when the offset exceeds 100 mV, so the row is not measured. |
| mode_check | With one tail device missing, the worst-of comparison quietly printed the other mode's figure. | The worst is taken with max(), which leaves the figure unset when either input is missing. |
| operating_point | The three copies shared one input through 50 Ohm, so a test-mode copy that cannot follow near its dead rail moved the input of the others (the vdd - 0.5 V point sat near 4.48 V). | The input is driven with no source resistance. On the circuit this moved the figures by under 0.1 %. |
| overload | An open output, or one already stuck before the overload, read the same value before and after each overload and printed 0 mV, which met the row. | Each rail counts the whole 0.5 V when the output is more than 20 mV from its input just before the overload; a pytest case holds the open output to that. |

Earlier, the noise deck's list of largest contributors left out every MOSFET, because ngspice names their entries onoise.m... rather than onoise_. The listing now takes both forms.

Still open: supply_current has only a maximum, so a cell that draws no current passes that one row (other rows fail it). A level shifter that powers up high reads a rise delay of -0.6 ns, which fails only through signoff's rule against a figure that meets a lone maximum by being negative.

Runs: the pytest tests against their stand-ins, and `signoff sim` of the fixed decks at typical on the circuit, outside CI, 2026-12-22.
