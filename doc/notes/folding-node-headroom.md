# Folding nodes sat too far from the rails

## Symptom
At typical, mid-supply, fold_top_b sat 0.53 V below vdd and fold_bot_b 0.55 V above vss, beyond the 0.45 V that the output-branch cascodes need so that gate_n and gate_p can reach the output devices' thresholds at fast, 125 C.

## Cause
The bias-tree replicas that set vbp_cas and vbn_cas (MPc, MNc) were drawn with L = 1 um while the summing-stage cascodes use L = 0.5 um, so the replicas' gate-source voltages were about 0.1 V larger than the cascodes'.

## Fix
MPc and MNc now have the cascodes' length at half their width, so they run at the cascodes' current density. The folding nodes now sit 0.41 V and 0.45 V from their rails at typical.

Runs: operating points of the scratch netlist in plain ngspice at tt, 5 V, 27 C, outside CI, 2026-12-22.
