* courail: rail-to-rail input and output unity-gain buffer, top level

.subckt courail vdd vss inp inn out iref vdd_logic n_off p_off bias_monitor ibias_out

* bias
xbias vdd vss iref itail_n itail_p vbp vbp_cas vbn_cas iab_p iab_n imon bias_tree

* input pairs, inp on the b side of both
xin_n vss inp inn itail_n fold_top_a fold_top_b input_n
xin_p vdd inp inn itail_p fold_bot_a fold_bot_b vss input_p

* summing stage and class-AB control
xsum vdd vss vbp vbp_cas vbn_cas fold_top_a fold_top_b fold_bot_a fold_bot_b float_top float_bot
+ gate_p gate_n summing_stage
xab vdd vss iab_p iab_n float_top float_bot gate_p gate_n class_ab

* output stage, Miller capacitors to the b folding nodes
xout vdd vss gate_p gate_n out fold_top_b fold_bot_b output_stage

* test path
xls_n vdd vss vdd_logic n_off n_off_h n_off_hb level_shifter
xls_p vdd vss vdd_logic p_off p_off_h p_off_hb level_shifter
xls_m vdd vss vdd_logic bias_monitor monitor_h monitor_hb level_shifter
xmode vdd vss n_off_h n_off_hb p_off_h p_off_hb monitor_h monitor_hb itail_n itail_p imon ibias_out
+ n_kill mode_switches

.ends courail
