# Output quiescent current fell at low input

## Symptom
In the first cut at typical, 5 V, 27 C, the output quiescent current was about 300 uA at mid-supply but only 57 uA with the input at 0.2 V (DC sweep with the load returned to the input, so no load current flowed).

## Cause
Below about 1.2 V the NMOS pair runs out of headroom and its tail current collapses. The top summing sources still deliver 70 uA each, so the current down each summing branch rose from about 15 uA to 64 uA. The floating class-AB control carries the branch current, and its larger gate-source voltage lowered the output devices' share of the translinear loop. This is the failing case of design review finding R4 appearing in our own circuit.

## Fix
input_n got two steering transistors (MDa, MDb) whose gates sit above the tail-mirror gate by the drop across Rst. In the first version their sources sat on the pair's degenerated source nodes and the gate was 0.25 V higher. After the noise fix each has its own 7 kOhm source resistor to the tail and the gate is about 0.6 V higher (see the note on input noise). When the pair loses headroom they take over the tail current and deliver it, split equally, to both folding nodes, so the branch current stays at 15 to 25 uA over the whole input range. After the fix the quiescent current stays within 22 % of its mid-supply value from 0.2 V to vdd - 0.2 V (operating_point bench, typical, both temperatures).

Runs: DC sweeps of the scratch netlist in plain ngspice at tt, 5 V, 27 C for the symptom, and `signoff sim` of the operating_point bench at typical for the fix, outside CI, 2026-12-22.
