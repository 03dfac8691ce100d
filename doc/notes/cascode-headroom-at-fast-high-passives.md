# Cascode headroom lost at fast transistors with high passives

## Symptom
At the crossing of fast transistors with high passives, 5.5 V, 125 C, the output-branch cascodes keep only
120.4 mV (PMOS, fold_top_b - gate_p) and 102.8 mV (NMOS, gate_n - fold_bot_b) of Vds, against the rows' 172.5
and 140.1 mV. Before the folding-current repair the NMOS cascode had 148 mV there. The sign-off corners meet
both rows (202 and 155 mV at worst).

## Cause
vbp_cas and vbn_cas are set by 10 uA through fixed resistors, Rpc (51 kOhm) and Rnc (42 kOhm). With high
passives both drops grow by about 14 %, which pushes the folding nodes toward the middle, while fast, hot
transistors need less gate drive, so gate_p and gate_n sit further from the rails. The repair raised Rpc from
41 kOhm and Rnc from 40 kOhm to give Rd3 and Rd4 more drop for noise, which used up the margin this crossing
had.

## Fix
Not made yet. The case is listed in the pending list. A bias whose drop follows the transistors (a replica of
a degenerated top source and bottom mirror device instead of a plain resistor) is the direction to try.

Runs: `make crossings` on commit 9e68bb1, outside CI, 2026-12-23.
