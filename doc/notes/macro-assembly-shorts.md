# Shorts in the first macro assembly

## Symptom
The first complete `layout/courail.tcl` was clean in Magic's full rules, but `signoff extract signoff/macro.toml
courail` found 83 nets in the layout against 86 in the schematic: gate_p and vbp_cas had joined vdd, and gate_n
had joined vss.

## Cause
Two pieces drawn in the macro landed on leaf metal that was not the net we meant.

- The via arrays that take the output stage's vdd and vss ports up to metal5 covered the whole metal2 of each
  port, and that metal2 reaches the ends of the gate_p and gate_n buses (the buses stop at x 200.07 in the
  leaf, the port metal starts at 198.86). The via2 array joined each bus to its supply plate.
- The summing stage's vbp_cas gate bar has the n-tap row 0.77 um above it. The metal1 riser that the landing
  stack stands on was drawn 1.67 um tall and ran into the tap row, so the cascode gates were tied to vdd.

## Fix
The supply plates now start at x 200.7, clear of the bus ends, and the riser stops at 0.62 um, 0.37 um under
the tap row. The match then passed. A landing on a leaf's metal1 or metal2 must be checked against every shape of
the leaf near it, including tap rows and the ends of buses, because the macro's own DRC sees only spacing and
not which net a touching shape belongs to.

Runs: `signoff extract signoff/macro.toml courail` and a metal-only connectivity check of the GDS in KLayout, on
the working copy before and after the change, outside CI, 2026-12-24.
