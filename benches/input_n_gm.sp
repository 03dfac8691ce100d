courail input_n transconductance at mid common mode, block alone

* tail reference, 10 uA into the local diode
vdd vdd 0 {vdd}
itail vdd itail_n 10u

* folding nodes held at the summing stage's operating point
vfold_a fold_top_a 0 {vdd - 0.41}
vfold_b fold_top_b 0 {vdd - 0.41}

* differential input around vdd/2 through the source resistance of the other benches
vcommon common 0 {vdd/2}
vdiff_p in_p common dc 0 ac 0.5
vdiff_n common in_n dc 0 ac 0.5
rin_p in_p inp 50
rin_n in_n inn 50

xdut 0 inp inn itail_n fold_top_a fold_top_b input_n

.control
save vfold_a#branch vfold_b#branch inp inn
ac lin 1 1 1

* A source's branch current flows into its positive node, so the current into each port is its negative.
let ia = -vfold_a#branch
let ib = -vfold_b#branch
let gm_us = real((ib - ia)/(v(inp) - v(inn)))*1e6
echo "gm_us = $&gm_us"
.endc
.end
