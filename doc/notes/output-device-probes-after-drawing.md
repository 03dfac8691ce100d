# The operating-point bench lost its output devices

## Symptom
With output_stage drawn, the first whole `make test` ended SIGNOFF FAIL: every run of operating_point gave no value
for the cascode, output-current and quiescent-tracking rows ("no such vector" for iq1 and iq2).

## Cause
The bench read the output PMOS and NMOS currents as `@m.xdut.xout.xmop...[id]`. Extraction flattens the drawn
output stage into one device a finger with new names (X0 to X29), so those vectors no longer exist. A failed
`let` then voided every figure printed after it, the cascode Vds included.

## Fix
make netlist writes `build/netlist/courail_output_sense.spice`, the top with the output stage's vdd and vss
brought out as ports, and the bench feeds them through 0 V sources, whose currents are the output devices'
currents. The bench tests run it on a stand-in whose output stage draws known currents from those pins.

Runs: `make test` on commit 0a7c152 (failed), then `signoff sim signoff/courail.toml operating_point --corner
typical` on the change and run 12, 2026-12-24.
