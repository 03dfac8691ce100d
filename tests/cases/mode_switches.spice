* mode_switches stand-in for the bench tests: a tail switch of known resistance, and a linear stand-in for the
* kit's nfet so that the bench's diode takes a known share

.param diode_r=199k

.subckt mode_switches vdd vss n_off_h n_off_hb p_off_h p_off_hb monitor_h monitor_hb itail_n itail_p imon
+ ibias_out n_kill
.param switch_r=1k
.param switch_swapped=0

* n_kill is high with n_off_h high and n_off_hb low, or with the two exchanged when switch_swapped is 1
bkill n_kill vss v = v(vdd,vss)*((1 - switch_swapped)*u(v(n_off_h,vss) - v(vdd,vss)/2)*u(v(vdd,vss)/2 - v(n_off_hb,vss))
+ + switch_swapped*u(v(n_off_hb,vss) - v(vdd,vss)/2)*u(v(vdd,vss)/2 - v(n_off_h,vss)))
bswitch itail_n vss i = v(itail_n,vss)*v(n_kill,vss)/v(vdd,vss)/switch_r
.ends mode_switches

* A diode-connected device takes v(g,s)/diode_r.
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
bdrain d s i = v(g,s)/diode_r
.ends sky130_fd_pr__nfet_g5v0d10v5
