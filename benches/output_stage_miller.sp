courail output_stage Miller capacitance, block alone

vdd vdd 0 {vdd}

* output devices held off, folding nodes held at their operating points
vgate_p gate_p 0 {vdd}
vgate_n gate_n 0 0
vfold_top fold_top_b 0 {vdd - 0.41}
vfold_bot fold_bot_b 0 0.45
vout out 0 dc {vdd/2} ac 1

xdut vdd 0 gate_p gate_n out fold_top_b fold_bot_b output_stage

.control
save vfold_top#branch vfold_bot#branch
ac lin 1 1e6 1e6

* The folding sources hold their nodes at ac ground, so each one's branch current is the current through its own
* capacitor from out.
let top_pf = imag(vfold_top#branch)/(2*pi*1e6)*1e12
let bot_pf = imag(vfold_bot#branch)/(2*pi*1e6)*1e12
echo "miller_pf = $&top_pf"
echo "miller_pf = $&bot_pf"
.endc
.end
