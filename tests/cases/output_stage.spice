* output_stage stand-in for the Miller bench tests: two ideal capacitors of known value
.param dut_ccp=11p
.param dut_ccn=11p
.param dut_ground=1f

.subckt output_stage vdd vss gate_p gate_n out fold_top_b fold_bot_b
rgate_p gate_p vdd 1meg
rgate_n gate_n vss 1meg
rload out vss 10k
ccp fold_top_b out {dut_ccp}
ccn fold_bot_b out {dut_ccn}
cground_top fold_top_b vss {dut_ground}
cground_bot fold_bot_b vss {dut_ground}
.ends output_stage
