# Mirror units of 1.25 um moved the bias currents

## Symptom
The NMOS mirror on iref holds devices of three widths at L = 2 um (W 10, 7.5 and 6.25 um), so the first plan for
its layout split every device into fingers of 1.25 um, the only unit that all three widths share. With that split
in the schematic, the current into input_n's tail reference rose from 9.565 to 9.908 uA at typical, -40 C, and the
vbp replica current fell from 13.43 to 13.13 uA. The bias tree sets the top sources from vbp and the NMOS tail
from itail_n, so their ratio (eight times the MPvbp current over ten times itail_n) fell from between 1.096 and
1.137 over the three corners at -40 and 125 C to between 1.031 and 1.084. That is half of the 10 % by which the
top sources are meant to exceed the NMOS tail.

## Cause
A 1.25 um finger falls in another model bin than a 10 um one, and its output conductance is higher. MN1 has no
cascode and carries most of the supply, so it ran 5.2 % above MNr (1.7 % with 10 um fingers), while MNo0, whose
drain sits below the diode's, ran 6.1 % below it (3.1 %), at typical, -40 C. The same split made with nf gives the
same currents as the one made with copies, because the kit's model picks the bin from the width of one finger. The
extracted layout has one device a finger, so the drawing would have carried the shift even with the schematic left
at nf = 1.

## Fix
The mirror is drawn at its schematic widths. MNr, MN1, MN2 and MNo0 to MNo2 are single 10 um fingers, MNo3 and
MNo4 single fingers of 7.5 and 6.25 um, all top-aligned in one row with MNr in the middle and a dummy at each end,
so one gate bar covers every finger. The schematic is unchanged apart from MNk4, a cascode, which is four 10 um
copies (mult = 4) instead of one 40 um finger so that it fits the cascode row. That split changes no current by
more than 0.1 %. The extracted block gives the schematic's itail_n within 0.01 uA at every corner.

Runs: `signoff sim --schematic` at the three corners of a scratch copy of bias_tree_tail that also prints the
mirror's device currents, on scratch netlists with the split made by nf and by copies, on commit 3e6f04c, and
`signoff run signoff/bias_tree.toml` on commit 3f124fe, 2026-12-24.
