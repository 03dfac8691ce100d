courail bias_tree NMOS tail reference current, block alone

vdd vdd 0 {vdd}
iref vdd iref 10u

* itail_n into input_n's tail reference: Rst's four units and the diode MT0
vsense itail_n tail_in 0
xrst1 tail_in rst1 0 sky130_fd_pr__res_high_po W=0.69 L=33.57 mult=1 m=1
xrst2 rst1 rst2 0 sky130_fd_pr__res_high_po W=0.69 L=33.57 mult=1 m=1
xrst3 rst2 rst3 0 sky130_fd_pr__res_high_po W=0.69 L=33.57 mult=1 m=1
xrst4 rst3 tgate 0 sky130_fd_pr__res_high_po W=0.69 L=33.57 mult=1 m=1
xmt0 tgate tgate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

* the other current outputs held where their cascodes stay saturated
vtail_p itail_p 0 {vdd - 1.5}
viab_p iab_p 0 {vdd - 1.5}
viab_n iab_n 0 1.5
vimon imon 0 1.5

xdut vdd 0 iref itail_n itail_p vbp vbp_cas vbn_cas iab_p iab_n imon bias_tree

.control
save vsense#branch itail_n
op

* a source's branch current flows in at its positive node
let itail_ua = 1e6 * vsense#branch
let itail_v = v(itail_n)
echo "itail_ua = $&itail_ua"
echo "itail_v = $&itail_v"
.endc
.end
