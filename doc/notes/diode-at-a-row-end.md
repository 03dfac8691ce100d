# A diode at the end of a row missed its gate bar

## Failure
The first extraction of bias_tree did not match its schematic. The last finger of MNc and the single finger of
MPc each had a drain net of its own, so MNc split into two devices and vbp_cas lost MPc's drain.

## Cause
A diode's drain strip is run up into the gate bar above it. `gate_bar` stops 0.31 um inside the outer edge of the
last finger, while that finger's drain strip sits 0.26 um inside it, so the riser of a diode on the last finger
ends 0.05 um short of the bar. In the middle of a row (MNr) the bar passes over the riser and the two merge.

## Fix
The riser now turns 0.5 um towards the bar at the bar's height, so it meets the bar wherever the finger sits.

The same first cut also had a lone via2 on the two gate pads that only needed metal2 (the vbp_cas bar of the PMOS
cascodes and MNc's bar), because `gate_stack` always goes up to metal3. Its metal3 was under the minimum area
(m3.6) and enclosure (m3.4). Those pads now stop at metal2.

Runs: `signoff extract signoff/bias_tree.toml bias_tree` and `signoff run signoff/bias_tree.toml --only drc`,
2026-12-24.
