* class_ab stand-in for the quiescent bench tests: gate_n held where the output NMOS below carries dut_iq, gate_p
* left to the bench's servo through a resistor, and output devices that conduct dut_k per volt above 1 V
.param dut_iq=120u
.param dut_k=1m
.param dut_sign=1

.subckt class_ab vdd vss iab_p iab_n float_top float_bot gate_p gate_n
riab_p vdd iab_p 100k
riab_n iab_n vss 100k
rtwin float_top float_bot 10k
bgate_n gate_n vss v=dut_sign*(1 + dut_iq/dut_k)*v(iab_n, vss)
rgate_p gate_p vss 100k
.ends class_ab

.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b l=0.5 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
bchannel d s i=dut_k*max(v(g, s) - 1, 0)
rleak d s 1g
.ends sky130_fd_pr__nfet_g5v0d10v5

.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b l=0.5 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
bchannel s d i=dut_k*max(v(s, g) - 1, 0)
rleak s d 1g
.ends sky130_fd_pr__pfet_g5v0d10v5
