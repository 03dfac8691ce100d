courail summing_stage output-branch current and folding nodes, block alone

vdd vdd 0 {vdd}

* vbp: the bias tree's replica of a top source, an eighth of its width over eight units of its resistor. The
* tree sinks 7.5 uA from it always and 6.25 uA more while the NMOS tail is on, as it is here.
xrvbp1 vdd rvbp1 0 sky130_fd_pr__res_high_po W=2.85 L=25.84 mult=1 m=1
xrvbp2 rvbp1 rvbp2 0 sky130_fd_pr__res_high_po W=2.85 L=25.84 mult=1 m=1
xrvbp3 rvbp2 rvbp3 0 sky130_fd_pr__res_high_po W=2.85 L=25.84 mult=1 m=1
xrvbp4 rvbp3 rvbp4 0 sky130_fd_pr__res_high_po W=2.85 L=25.84 mult=1 m=1
xrvbp5 rvbp4 rvbp5 0 sky130_fd_pr__res_high_po W=2.85 L=25.84 mult=1 m=1
xrvbp6 rvbp5 rvbp6 0 sky130_fd_pr__res_high_po W=2.85 L=25.84 mult=1 m=1
xrvbp7 rvbp6 rvbp7 0 sky130_fd_pr__res_high_po W=2.85 L=25.84 mult=1 m=1
xrvbp8 rvbp7 vbp_s 0 sky130_fd_pr__res_high_po W=2.85 L=25.84 mult=1 m=1
xmpvbp vbp vbp vbp_s vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
+ nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 m=1
ivbp_idle vbp 0 7.5u
ivbp_tail vbp 0 6.25u

* cascode biases as in the bias tree: replicas of Rd3 and Rd4 under narrow diodes at the cascodes' L; the
* bias tree's four parallel strings of eleven Rd4 units stand here as eleven units of four in parallel
xrpc1 vdd rpc1 0 sky130_fd_pr__res_high_po W=2.85 L=25.84 mult=1 m=1
xrpc2 rpc1 rpc2 0 sky130_fd_pr__res_high_po W=2.85 L=25.84 mult=1 m=1
xrpc3 rpc2 rpc3 0 sky130_fd_pr__res_high_po W=2.85 L=25.84 mult=1 m=1
xrpc4 rpc3 rpc4 0 sky130_fd_pr__res_high_po W=2.85 L=25.84 mult=1 m=1
xrpc5 rpc4 rpc5 0 sky130_fd_pr__res_high_po W=2.85 L=25.84 mult=1 m=1
xrpc6 rpc5 rpc6 0 sky130_fd_pr__res_high_po W=2.85 L=25.84 mult=1 m=1
xrpc7 rpc6 rpc7 0 sky130_fd_pr__res_high_po W=2.85 L=25.84 mult=1 m=1
xrpc8 rpc7 rpc8 0 sky130_fd_pr__res_high_po W=2.85 L=25.84 mult=1 m=1
xrpc9 rpc8 rpc9 0 sky130_fd_pr__res_high_po W=2.85 L=25.84 mult=1 m=1
xrpc10 rpc9 rpc10 0 sky130_fd_pr__res_high_po W=2.85 L=25.84 mult=1 m=1
xrpc11 rpc10 rpc11 0 sky130_fd_pr__res_high_po W=2.85 L=25.84 mult=1 m=1
xrpc12 rpc11 pc_s 0 sky130_fd_pr__res_high_po W=2.85 L=25.84 mult=1 m=1
xmpc vbp_cas vbp_cas pc_s vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
ivbp_cas vbp_cas 0 10u
ivbn_cas vdd vbn_cas 40u
xmnc vbn_cas vbn_cas nc_s 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5.6 nf=4 ad=0.812 as=1.218 pd=6.76 ps=10.14
+ nrd=0.051786 nrs=0.051786 sa=0 sb=0 sd=0 mult=1 m=1
xrnc1 nc_s rnc1 0 sky130_fd_pr__res_high_po W=2.85 L=17.07 mult=4 m=4
xrnc2 rnc1 rnc2 0 sky130_fd_pr__res_high_po W=2.85 L=17.07 mult=4 m=4
xrnc3 rnc2 rnc3 0 sky130_fd_pr__res_high_po W=2.85 L=17.07 mult=4 m=4
xrnc4 rnc3 rnc4 0 sky130_fd_pr__res_high_po W=2.85 L=17.07 mult=4 m=4
xrnc5 rnc4 rnc5 0 sky130_fd_pr__res_high_po W=2.85 L=17.07 mult=4 m=4
xrnc6 rnc5 rnc6 0 sky130_fd_pr__res_high_po W=2.85 L=17.07 mult=4 m=4
xrnc7 rnc6 rnc7 0 sky130_fd_pr__res_high_po W=2.85 L=17.07 mult=4 m=4
xrnc8 rnc7 rnc8 0 sky130_fd_pr__res_high_po W=2.85 L=17.07 mult=4 m=4
xrnc9 rnc8 rnc9 0 sky130_fd_pr__res_high_po W=2.85 L=17.07 mult=4 m=4
xrnc10 rnc9 rnc10 0 sky130_fd_pr__res_high_po W=2.85 L=17.07 mult=4 m=4
xrnc11 rnc10 0 0 sky130_fd_pr__res_high_po W=2.85 L=17.07 mult=4 m=4

* class-AB bias stacks, 10 uA each from the bias tree
xmdp1 sp1 sp1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=45 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
+ nrd=0.0064444 nrs=0.0064444 sa=0 sb=0 sd=0 mult=1 m=1
xmdp2 iab_p iab_p sp1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
iab_p iab_p 0 10u
iab_n vdd iab_n 10u
xmdn2 iab_n iab_n sn1 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
xmdn1 sn1 sn1 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
+ nrd=0.019333 nrs=0.019333 sa=0 sb=0 sd=0 mult=1 m=1

* twin floating source on the mirror branch
xmtwp float_bot iab_p float_top vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=22 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
+ nrd=0.013182 nrs=0.013182 sa=0 sb=0 sd=0 mult=1 m=1
xmtwd float_top float_top twn_d 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
+ nrd=0.026364 nrs=0.026364 sa=0 sb=0 sd=0 mult=1 m=1
xmtwn twn_d iab_n float_bot 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=13.2 nf=1 ad=3.828 as=3.828 pd=26.98 ps=26.98
+ nrd=0.02197 nrs=0.02197 sa=0 sb=0 sd=0 mult=1 m=1

* floating class-AB control on the output branch, behind the sensing source
vbranch gate_p ab_p 0
xmabp gate_n iab_p ab_p vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=22 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
+ nrd=0.013182 nrs=0.013182 sa=0 sb=0 sd=0 mult=1 m=1
xmabd ab_p ab_p abn_d 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
+ nrd=0.026364 nrs=0.026364 sa=0 sb=0 sd=0 mult=1 m=1
xmabn abn_d iab_n gate_n 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=13.2 nf=1 ad=3.828 as=3.828 pd=26.98 ps=26.98
+ nrd=0.02197 nrs=0.02197 sa=0 sb=0 sd=0 mult=1 m=1

* clamp stacks, off at rest
xmcp1 cp cp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmcp2 ab_p ab_p cp vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmcn2 gate_n gate_n cn 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmcn1 cn cn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* Pair currents, 50 uA a side. The stage has no loop of its own here, so a servo stands in for the amplifier's:
* it moves both pairs' currents differentially, as a small input difference would, until gate_n sits on the
* NMOS bias diode (sn1), where the output NMOS has its design quiescent current.
itop_a fold_top_a 0 50u
itop_b fold_top_b 0 50u
ibot_a vdd fold_bot_a 50u
ibot_b vdd fold_bot_b 50u
gservo_top_a 0 fold_top_a gate_n sn1 1m
gservo_top_b fold_top_b 0 gate_n sn1 1m
gservo_bot_a vdd fold_bot_a gate_n sn1 1m
gservo_bot_b fold_bot_b vdd gate_n sn1 1m

xdut vdd 0 vbp vbp_cas vbn_cas fold_top_a fold_top_b fold_bot_a fold_bot_b float_top float_bot gate_p gate_n
+ summing_stage

.control
save vbranch#branch fold_top_a fold_top_b fold_bot_a fold_bot_b gate_n sn1
op

* a source's branch current flows in at its positive node
let branch_ua = 1e6 * vbranch#branch
let servo_ua = 1e3 * (v(gate_n) - v(sn1))
let fold_top_a_v = v(fold_top_a)
let fold_top_b_v = v(fold_top_b)
let fold_bot_a_v = v(fold_bot_a)
let fold_bot_b_v = v(fold_bot_b)
echo "branch_ua = $&branch_ua"
echo "servo_ua = $&servo_ua"
echo "fold_top_a_v = $&fold_top_a_v"
echo "fold_top_b_v = $&fold_top_b_v"
echo "fold_bot_a_v = $&fold_bot_a_v"
echo "fold_bot_b_v = $&fold_bot_b_v"
.endc
.end
