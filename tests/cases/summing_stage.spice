* summing_stage stand-in for the bias bench tests: ideal sources and sinks with known currents, folding nodes
* held at known voltages, and the b side's current passed on to gate_p and gate_n
.param dut_top=110u
.param dut_bottom=110u
.param dut_sign=1
.param dut_top_a=0.40
.param dut_top_b=0.43
.param dut_bot_a=0.41
.param dut_bot_b=0.44

.subckt summing_stage vdd vss vbp vbp_cas vbn_cas fold_top_a fold_top_b fold_bot_a fold_bot_b float_top float_bot
+ gate_p gate_n
itop_a vdd fold_top_a {dut_top}
itop_b vdd fold_top_b {dut_top}
vtop_a fold_top_a hold_top_a 0
vtop_b fold_top_b hold_top_b 0
btop_a hold_top_a vss v=v(vdd, vss) - dut_top_a
btop_b hold_top_b vss v=v(vdd, vss) - dut_top_b
fcas_p vss gate_p vtop_b {dut_sign}

ibot_a fold_bot_a vss {dut_bottom}
ibot_b fold_bot_b vss {dut_bottom}
vbot_a hold_bot_a fold_bot_a 0
vbot_b hold_bot_b fold_bot_b 0
bbot_a hold_bot_a vss v=dut_bot_a
bbot_b hold_bot_b vss v=dut_bot_b
fcas_n gate_n vss vbot_b {dut_sign}

* the mirror branch ends in fixed loads
rfloat_top float_top hold_float_top 20k
bfloat_top hold_float_top vss v=v(vdd, vss) - 1.2
rfloat_bot float_bot hold_float_bot 20k
bfloat_bot hold_float_bot vss v=1.2
.ends summing_stage
