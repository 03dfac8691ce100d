courail class_ab output quiescent current, block alone

vdd vdd 0 {vdd}

* bias currents as the bias tree gives them
iiab_p iab_p 0 10u
iiab_n vdd iab_n 10u

* The summing stage's branch currents, 57 uA down the output branch and down the mirror branch. The bottom
* mirror holds float_bot where the output branch holds gate_n at rest, so a copy of gate_n takes the twin's
* current.
itop vdd gate_p 57u
ibot gate_n 0 57u
ifloat vdd float_top 57u
efloat float_bot 0 gate_n 0 1

* output devices at the output stage's sizes, each source through a sensing source
vsense_p vdd source_p 0
xmop out gate_p source_p vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=300 nf=10 ad=43.5 as=52.2 pd=302.9 ps=363.48
+ nrd=0.00096667 nrs=0.00096667 sa=0 sb=0 sd=0 mult=1 m=1
vsense_n source_n 0 0
xmon out gate_n source_n 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
+ nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 mult=1 m=1

* A servo stands in for the amplifier's loop: it pushes current into gate_p until out sits at mid-supply, so
* the two output devices carry the same current.
vmid mid 0 {vdd/2}
gservo 0 gate_p out mid 1m

xdut vdd 0 iab_p iab_n float_top float_bot gate_p gate_n class_ab

.control
save vsense_p#branch vsense_n#branch out
op

let iq_p = 1e6 * vsense_p#branch
let iq_n = 1e6 * vsense_n#branch
let out_v = v(out)
echo "iq_ua = $&iq_p"
echo "iq_ua = $&iq_n"
echo "out_v = $&out_v"
.endc
.end
