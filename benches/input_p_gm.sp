courail input_p transconductance at mid common mode, block alone

* tail reference, 10 uA pulled out of the local diode
vdd vdd 0 {vdd}
itail itail_p 0 10u

* folding nodes held at the summing stage's operating point
vfold_a fold_bot_a 0 0.45
vfold_b fold_bot_b 0 0.45

* differential input around vdd/2 through the source resistance of the other benches
vcommon common 0 {vdd/2}
vdiff_p in_p common dc 0 ac 0.5
vdiff_n common in_n dc 0 ac 0.5
rin_p in_p inp 50
rin_n in_n inn 50

xdut vdd inp inn itail_p fold_bot_a fold_bot_b 0 input_p

.control
save vfold_a#branch vfold_b#branch inp inn
ac lin 1 1 1

* A source's branch current flows into its positive node, so the current into each port is its negative.
* The PMOS pair sources current, so a rise of inp lowers what leaves fold_bot_b and Gm reads positive.
let ia = -vfold_a#branch
let ib = -vfold_b#branch
let gm_us = real((ib - ia)/(v(inp) - v(inn)))*1e6
echo "gm_us = $&gm_us"
.endc
.end
