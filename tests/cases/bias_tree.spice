* bias_tree stand-in for the tail bench tests: iref into a resistor, and itail_n an ideal copy of it
.param dut_gain=1
.param dut_load=100k

.subckt bias_tree vdd vss iref itail_n itail_p vbp vbp_cas vbn_cas iab_p iab_n imon
vref iref ref_in 0
rref ref_in vss 100k
fout vdd itail_n vref {dut_gain}
rtail_p itail_p vss {dut_load}
riab_p iab_p vss {dut_load}
riab_n vdd iab_n {dut_load}
rimon imon vss {dut_load}
rvbp vdd vbp {dut_load}
rvbp_cas vdd vbp_cas {dut_load}
rvbn_cas vbn_cas vss {dut_load}
.ends bias_tree
