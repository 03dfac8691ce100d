v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -540 0 0 {name=p3 lab=iref}
C {devices/opin.sym} 3960 -600 0 0 {name=p4 lab=itail_n}
C {devices/opin.sym} 3960 -570 0 0 {name=p5 lab=itail_p}
C {devices/opin.sym} 3960 -540 0 0 {name=p6 lab=vbp}
C {devices/opin.sym} 3960 -510 0 0 {name=p7 lab=vbp_cas}
C {devices/opin.sym} 3960 -480 0 0 {name=p8 lab=vbn_cas}
C {devices/opin.sym} 3960 -450 0 0 {name=p9 lab=iab_p}
C {devices/opin.sym} 3960 -420 0 0 {name=p10 lab=iab_n}
C {devices/opin.sym} 3960 -390 0 0 {name=p11 lab=imon}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MNr L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 2 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 300 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 330 2 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 300 2 0 {name=l4 lab=vss}
T {iref diode, L=2 for matching} 150 275 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 -300 0 0 {name=MPm L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 460 -330 2 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l6 lab=vpm}
C {devices/lab_pin.sym} 460 -270 2 0 {name=l7 lab=vpm}
C {devices/lab_pin.sym} 460 -300 2 0 {name=l8 lab=vdd}
T {PMOS master diode, 10 uA} 590 -325 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 300 0 0 {name=MN1 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 460 270 2 0 {name=l9 lab=vpm}
C {devices/lab_pin.sym} 420 300 0 0 {name=l10 lab=iref}
C {devices/lab_pin.sym} 460 330 2 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 460 300 2 0 {name=l12 lab=vss}
T {feeds the PMOS master,
uncascoded so start-up needs
no cascode bias} 590 275 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 -200 0 0 {name=MPc L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 900 -230 2 0 {name=l16 lab=pc_s}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l17 lab=vbp_cas}
C {devices/lab_pin.sym} 900 -170 2 0 {name=l18 lab=vbp_cas}
C {devices/lab_pin.sym} 900 -200 2 0 {name=l19 lab=vdd}
T {vbp_cas replica: Rpc is twelve
units of Rd3's value, so its drop follows,
and MPc, at L of M5b and 5 times its
density, adds M3's Vdsat over M5b's Vgs} 1030 -355 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 300 0 0 {name=MN2 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 2 0 {name=l20 lab=vbp_cas}
C {devices/lab_pin.sym} 860 300 0 0 {name=l21 lab=iref}
C {devices/lab_pin.sym} 900 330 2 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 900 300 2 0 {name=l23 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 -300 0 0 {name=MP1 L=2 W=80 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -330 2 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1300 -300 0 0 {name=l25 lab=vpm}
C {devices/lab_pin.sym} 1340 -270 2 0 {name=l26 lab=vbn_cas}
C {devices/lab_pin.sym} 1340 -300 2 0 {name=l27 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 180 0 0 {name=MNc L=0.5 W=5.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1340 150 2 0 {name=l28 lab=vbn_cas}
C {devices/lab_pin.sym} 1300 180 0 0 {name=l29 lab=vbn_cas}
C {devices/lab_pin.sym} 1340 210 2 0 {name=l30 lab=nc_s}
C {devices/lab_pin.sym} 1340 180 2 0 {name=l31 lab=vss}
T {vbn_cas replica at 40 uA: four
strings of eleven units of Rd4's value
give its drop at 110 uA, and MNc, at L of M6b and
15 times its density, adds M4's Vdsat
over M6b's Vgs; 40 uA gives MNc the area
that keeps its flicker noise off the
output-branch cascodes} 1470 205 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 -300 0 0 {name=MPo0 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -330 2 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1740 -300 0 0 {name=l36 lab=vpm}
C {devices/lab_pin.sym} 1780 -270 2 0 {name=l37 lab=pco0}
C {devices/lab_pin.sym} 1780 -300 2 0 {name=l38 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 -150 0 0 {name=MPk0 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -180 2 0 {name=l39 lab=pco0}
C {devices/lab_pin.sym} 1740 -150 0 0 {name=l40 lab=vbp_cas}
C {devices/lab_pin.sym} 1780 -120 2 0 {name=l41 lab=itail_n}
C {devices/lab_pin.sym} 1780 -150 2 0 {name=l42 lab=vdd}
T {itail_n 10 uA, cascoded} 1910 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 150 0 0 {name=MNk0 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 120 2 0 {name=l43 lab=itail_p}
C {devices/lab_pin.sym} 1740 150 0 0 {name=l44 lab=vbn_cas}
C {devices/lab_pin.sym} 1780 180 2 0 {name=l45 lab=nco0}
C {devices/lab_pin.sym} 1780 150 2 0 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 300 0 0 {name=MNo0 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 270 2 0 {name=l47 lab=nco0}
C {devices/lab_pin.sym} 1740 300 0 0 {name=l48 lab=iref}
C {devices/lab_pin.sym} 1780 330 2 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1780 300 2 0 {name=l50 lab=vss}
T {itail_p 10 uA} 1910 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -300 0 0 {name=MPo1 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -330 2 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l52 lab=vpm}
C {devices/lab_pin.sym} 2220 -270 2 0 {name=l53 lab=pco1}
C {devices/lab_pin.sym} 2220 -300 2 0 {name=l54 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -150 0 0 {name=MPk1 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -180 2 0 {name=l55 lab=pco1}
C {devices/lab_pin.sym} 2180 -150 0 0 {name=l56 lab=vbp_cas}
C {devices/lab_pin.sym} 2220 -120 2 0 {name=l57 lab=iab_n}
C {devices/lab_pin.sym} 2220 -150 2 0 {name=l58 lab=vdd}
T {iab_n 10 uA, cascoded} 2350 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 150 0 0 {name=MNk1 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2220 120 2 0 {name=l59 lab=iab_p}
C {devices/lab_pin.sym} 2180 150 0 0 {name=l60 lab=vbn_cas}
C {devices/lab_pin.sym} 2220 180 2 0 {name=l61 lab=nco1}
C {devices/lab_pin.sym} 2220 150 2 0 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 300 0 0 {name=MNo1 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 2 0 {name=l63 lab=nco1}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l64 lab=iref}
C {devices/lab_pin.sym} 2220 330 2 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 2220 300 2 0 {name=l66 lab=vss}
T {iab_p 10 uA} 2350 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2640 150 0 0 {name=MNk2 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2660 120 2 0 {name=l67 lab=imon}
C {devices/lab_pin.sym} 2620 150 0 0 {name=l68 lab=vbn_cas}
C {devices/lab_pin.sym} 2660 180 2 0 {name=l69 lab=nco2}
C {devices/lab_pin.sym} 2660 150 2 0 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2640 300 0 0 {name=MNo2 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2660 270 2 0 {name=l71 lab=nco2}
C {devices/lab_pin.sym} 2620 300 0 0 {name=l72 lab=iref}
C {devices/lab_pin.sym} 2660 330 2 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 2660 300 2 0 {name=l74 lab=vss}
T {imon 10 uA for the monitor
switch} 2790 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3080 -200 0 0 {name=MPvbp L=1 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3100 -230 2 0 {name=l78 lab=vbp_s}
C {devices/lab_pin.sym} 3060 -200 0 0 {name=l79 lab=vbp}
C {devices/lab_pin.sym} 3100 -170 2 0 {name=l80 lab=vbp}
C {devices/lab_pin.sym} 3100 -200 2 0 {name=l81 lab=vdd}
T {1/8 replica of the top summing
source, Rvbp eight units of Rd3's value,
13.75 uA sets 110 uA there} 3230 -355 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3080 150 0 0 {name=MNk3 L=1 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3100 120 2 0 {name=l82 lab=vbp}
C {devices/lab_pin.sym} 3060 150 0 0 {name=l83 lab=vbn_cas}
C {devices/lab_pin.sym} 3100 180 2 0 {name=l84 lab=nco3}
C {devices/lab_pin.sym} 3100 150 2 0 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3080 300 0 0 {name=MNo3 L=2 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3100 270 2 0 {name=l86 lab=nco3}
C {devices/lab_pin.sym} 3060 300 0 0 {name=l87 lab=iref}
C {devices/lab_pin.sym} 3100 330 2 0 {name=l88 lab=vss}
C {devices/lab_pin.sym} 3100 300 2 0 {name=l89 lab=vss}
T {7.5 uA into the vbp replica,
always} 3230 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3520 150 0 0 {name=MNk4 L=1 W=10 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3540 120 2 0 {name=l90 lab=vbp}
C {devices/lab_pin.sym} 3500 150 0 0 {name=l91 lab=itail_n}
C {devices/lab_pin.sym} 3540 180 2 0 {name=l92 lab=nco4}
C {devices/lab_pin.sym} 3540 150 2 0 {name=l93 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3520 300 0 0 {name=MNo4 L=2 W=6.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3540 270 2 0 {name=l94 lab=nco4}
C {devices/lab_pin.sym} 3500 300 0 0 {name=l95 lab=iref}
C {devices/lab_pin.sym} 3540 330 2 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} 3540 300 2 0 {name=l97 lab=vss}
T {6.25 uA more only while itail_n
is up, so the top sources drop
to 60 uA with the NMOS tail} 3670 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 900 -900 2 1 {name=Rpc1 W=2.85 L=25.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -930 2 0 {name=l188 lab=vdd}
C {devices/lab_pin.sym} 900 -870 2 0 {name=l189 lab=rpc1}
C {devices/lab_pin.sym} 880 -900 0 0 {name=l190 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1020 -900 2 1 {name=Rpc2 W=2.85 L=25.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -930 2 0 {name=l191 lab=rpc1}
C {devices/lab_pin.sym} 1020 -870 2 0 {name=l192 lab=rpc2}
C {devices/lab_pin.sym} 1000 -900 0 0 {name=l193 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1140 -900 2 1 {name=Rpc3 W=2.85 L=25.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 -930 2 0 {name=l194 lab=rpc2}
C {devices/lab_pin.sym} 1140 -870 2 0 {name=l195 lab=rpc3}
C {devices/lab_pin.sym} 1120 -900 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 -900 2 1 {name=Rpc4 W=2.85 L=25.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 -930 2 0 {name=l197 lab=rpc3}
C {devices/lab_pin.sym} 1260 -870 2 0 {name=l198 lab=rpc4}
C {devices/lab_pin.sym} 1240 -900 0 0 {name=l199 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1380 -900 2 1 {name=Rpc5 W=2.85 L=25.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 -930 2 0 {name=l200 lab=rpc4}
C {devices/lab_pin.sym} 1380 -870 2 0 {name=l201 lab=rpc5}
C {devices/lab_pin.sym} 1360 -900 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 -900 2 1 {name=Rpc6 W=2.85 L=25.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -930 2 0 {name=l203 lab=rpc5}
C {devices/lab_pin.sym} 1500 -870 2 0 {name=l204 lab=rpc6}
C {devices/lab_pin.sym} 1480 -900 0 0 {name=l205 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 -900 2 1 {name=Rpc7 W=2.85 L=25.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 -930 2 0 {name=l206 lab=rpc6}
C {devices/lab_pin.sym} 1620 -870 2 0 {name=l207 lab=rpc7}
C {devices/lab_pin.sym} 1600 -900 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1740 -900 2 1 {name=Rpc8 W=2.85 L=25.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1740 -930 2 0 {name=l209 lab=rpc7}
C {devices/lab_pin.sym} 1740 -870 2 0 {name=l210 lab=rpc8}
C {devices/lab_pin.sym} 1720 -900 0 0 {name=l211 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1860 -900 2 1 {name=Rpc9 W=2.85 L=25.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1860 -930 2 0 {name=l212 lab=rpc8}
C {devices/lab_pin.sym} 1860 -870 2 0 {name=l213 lab=rpc9}
C {devices/lab_pin.sym} 1840 -900 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1980 -900 2 1 {name=Rpc10 W=2.85 L=25.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1980 -930 2 0 {name=l215 lab=rpc9}
C {devices/lab_pin.sym} 1980 -870 2 0 {name=l216 lab=rpc10}
C {devices/lab_pin.sym} 1960 -900 0 0 {name=l217 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 -900 2 1 {name=Rpc11 W=2.85 L=25.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -930 2 0 {name=l218 lab=rpc10}
C {devices/lab_pin.sym} 2100 -870 2 0 {name=l219 lab=rpc11}
C {devices/lab_pin.sym} 2080 -900 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2220 -900 2 1 {name=Rpc12 W=2.85 L=25.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2220 -930 2 0 {name=l221 lab=rpc11}
C {devices/lab_pin.sym} 2220 -870 2 0 {name=l222 lab=pc_s}
C {devices/lab_pin.sym} 2200 -900 0 0 {name=l223 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -1100 2 1 {name=Rnc1 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -1130 2 0 {name=l224 lab=nc_s}
C {devices/lab_pin.sym} 900 -1070 2 0 {name=l225 lab=rnc1}
C {devices/lab_pin.sym} 880 -1100 0 0 {name=l226 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1020 -1100 2 1 {name=Rnc2 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -1130 2 0 {name=l227 lab=rnc1}
C {devices/lab_pin.sym} 1020 -1070 2 0 {name=l228 lab=rnc2}
C {devices/lab_pin.sym} 1000 -1100 0 0 {name=l229 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1140 -1100 2 1 {name=Rnc3 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 -1130 2 0 {name=l230 lab=rnc2}
C {devices/lab_pin.sym} 1140 -1070 2 0 {name=l231 lab=rnc3}
C {devices/lab_pin.sym} 1120 -1100 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 -1100 2 1 {name=Rnc4 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 -1130 2 0 {name=l233 lab=rnc3}
C {devices/lab_pin.sym} 1260 -1070 2 0 {name=l234 lab=rnc4}
C {devices/lab_pin.sym} 1240 -1100 0 0 {name=l235 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1380 -1100 2 1 {name=Rnc5 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 -1130 2 0 {name=l236 lab=rnc4}
C {devices/lab_pin.sym} 1380 -1070 2 0 {name=l237 lab=rnc5}
C {devices/lab_pin.sym} 1360 -1100 0 0 {name=l238 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 -1100 2 1 {name=Rnc6 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -1130 2 0 {name=l239 lab=rnc5}
C {devices/lab_pin.sym} 1500 -1070 2 0 {name=l240 lab=rnc6}
C {devices/lab_pin.sym} 1480 -1100 0 0 {name=l241 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 -1100 2 1 {name=Rnc7 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 -1130 2 0 {name=l242 lab=rnc6}
C {devices/lab_pin.sym} 1620 -1070 2 0 {name=l243 lab=rnc7}
C {devices/lab_pin.sym} 1600 -1100 0 0 {name=l244 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1740 -1100 2 1 {name=Rnc8 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1740 -1130 2 0 {name=l245 lab=rnc7}
C {devices/lab_pin.sym} 1740 -1070 2 0 {name=l246 lab=rnc8}
C {devices/lab_pin.sym} 1720 -1100 0 0 {name=l247 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1860 -1100 2 1 {name=Rnc9 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1860 -1130 2 0 {name=l248 lab=rnc8}
C {devices/lab_pin.sym} 1860 -1070 2 0 {name=l249 lab=rnc9}
C {devices/lab_pin.sym} 1840 -1100 0 0 {name=l250 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1980 -1100 2 1 {name=Rnc10 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1980 -1130 2 0 {name=l251 lab=rnc9}
C {devices/lab_pin.sym} 1980 -1070 2 0 {name=l252 lab=rnc10}
C {devices/lab_pin.sym} 1960 -1100 0 0 {name=l253 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 -1100 2 1 {name=Rnc11 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -1130 2 0 {name=l254 lab=rnc10}
C {devices/lab_pin.sym} 2100 -1070 2 0 {name=l255 lab=vss}
C {devices/lab_pin.sym} 2080 -1100 0 0 {name=l256 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -1300 2 1 {name=Rncb1 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -1330 2 0 {name=l257 lab=nc_s}
C {devices/lab_pin.sym} 900 -1270 2 0 {name=l258 lab=rncb1}
C {devices/lab_pin.sym} 880 -1300 0 0 {name=l259 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1020 -1300 2 1 {name=Rncb2 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -1330 2 0 {name=l260 lab=rncb1}
C {devices/lab_pin.sym} 1020 -1270 2 0 {name=l261 lab=rncb2}
C {devices/lab_pin.sym} 1000 -1300 0 0 {name=l262 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1140 -1300 2 1 {name=Rncb3 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 -1330 2 0 {name=l263 lab=rncb2}
C {devices/lab_pin.sym} 1140 -1270 2 0 {name=l264 lab=rncb3}
C {devices/lab_pin.sym} 1120 -1300 0 0 {name=l265 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 -1300 2 1 {name=Rncb4 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 -1330 2 0 {name=l266 lab=rncb3}
C {devices/lab_pin.sym} 1260 -1270 2 0 {name=l267 lab=rncb4}
C {devices/lab_pin.sym} 1240 -1300 0 0 {name=l268 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1380 -1300 2 1 {name=Rncb5 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 -1330 2 0 {name=l269 lab=rncb4}
C {devices/lab_pin.sym} 1380 -1270 2 0 {name=l270 lab=rncb5}
C {devices/lab_pin.sym} 1360 -1300 0 0 {name=l271 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 -1300 2 1 {name=Rncb6 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -1330 2 0 {name=l272 lab=rncb5}
C {devices/lab_pin.sym} 1500 -1270 2 0 {name=l273 lab=rncb6}
C {devices/lab_pin.sym} 1480 -1300 0 0 {name=l274 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 -1300 2 1 {name=Rncb7 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 -1330 2 0 {name=l275 lab=rncb6}
C {devices/lab_pin.sym} 1620 -1270 2 0 {name=l276 lab=rncb7}
C {devices/lab_pin.sym} 1600 -1300 0 0 {name=l277 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1740 -1300 2 1 {name=Rncb8 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1740 -1330 2 0 {name=l278 lab=rncb7}
C {devices/lab_pin.sym} 1740 -1270 2 0 {name=l279 lab=rncb8}
C {devices/lab_pin.sym} 1720 -1300 0 0 {name=l280 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1860 -1300 2 1 {name=Rncb9 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1860 -1330 2 0 {name=l281 lab=rncb8}
C {devices/lab_pin.sym} 1860 -1270 2 0 {name=l282 lab=rncb9}
C {devices/lab_pin.sym} 1840 -1300 0 0 {name=l283 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1980 -1300 2 1 {name=Rncb10 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1980 -1330 2 0 {name=l284 lab=rncb9}
C {devices/lab_pin.sym} 1980 -1270 2 0 {name=l285 lab=rncb10}
C {devices/lab_pin.sym} 1960 -1300 0 0 {name=l286 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 -1300 2 1 {name=Rncb11 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -1330 2 0 {name=l287 lab=rncb10}
C {devices/lab_pin.sym} 2100 -1270 2 0 {name=l288 lab=vss}
C {devices/lab_pin.sym} 2080 -1300 0 0 {name=l289 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -1500 2 1 {name=Rncc1 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -1530 2 0 {name=l290 lab=nc_s}
C {devices/lab_pin.sym} 900 -1470 2 0 {name=l291 lab=rncc1}
C {devices/lab_pin.sym} 880 -1500 0 0 {name=l292 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1020 -1500 2 1 {name=Rncc2 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -1530 2 0 {name=l293 lab=rncc1}
C {devices/lab_pin.sym} 1020 -1470 2 0 {name=l294 lab=rncc2}
C {devices/lab_pin.sym} 1000 -1500 0 0 {name=l295 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1140 -1500 2 1 {name=Rncc3 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 -1530 2 0 {name=l296 lab=rncc2}
C {devices/lab_pin.sym} 1140 -1470 2 0 {name=l297 lab=rncc3}
C {devices/lab_pin.sym} 1120 -1500 0 0 {name=l298 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 -1500 2 1 {name=Rncc4 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 -1530 2 0 {name=l299 lab=rncc3}
C {devices/lab_pin.sym} 1260 -1470 2 0 {name=l300 lab=rncc4}
C {devices/lab_pin.sym} 1240 -1500 0 0 {name=l301 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1380 -1500 2 1 {name=Rncc5 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 -1530 2 0 {name=l302 lab=rncc4}
C {devices/lab_pin.sym} 1380 -1470 2 0 {name=l303 lab=rncc5}
C {devices/lab_pin.sym} 1360 -1500 0 0 {name=l304 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 -1500 2 1 {name=Rncc6 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -1530 2 0 {name=l305 lab=rncc5}
C {devices/lab_pin.sym} 1500 -1470 2 0 {name=l306 lab=rncc6}
C {devices/lab_pin.sym} 1480 -1500 0 0 {name=l307 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 -1500 2 1 {name=Rncc7 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 -1530 2 0 {name=l308 lab=rncc6}
C {devices/lab_pin.sym} 1620 -1470 2 0 {name=l309 lab=rncc7}
C {devices/lab_pin.sym} 1600 -1500 0 0 {name=l310 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1740 -1500 2 1 {name=Rncc8 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1740 -1530 2 0 {name=l311 lab=rncc7}
C {devices/lab_pin.sym} 1740 -1470 2 0 {name=l312 lab=rncc8}
C {devices/lab_pin.sym} 1720 -1500 0 0 {name=l313 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1860 -1500 2 1 {name=Rncc9 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1860 -1530 2 0 {name=l314 lab=rncc8}
C {devices/lab_pin.sym} 1860 -1470 2 0 {name=l315 lab=rncc9}
C {devices/lab_pin.sym} 1840 -1500 0 0 {name=l316 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1980 -1500 2 1 {name=Rncc10 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1980 -1530 2 0 {name=l317 lab=rncc9}
C {devices/lab_pin.sym} 1980 -1470 2 0 {name=l318 lab=rncc10}
C {devices/lab_pin.sym} 1960 -1500 0 0 {name=l319 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 -1500 2 1 {name=Rncc11 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -1530 2 0 {name=l320 lab=rncc10}
C {devices/lab_pin.sym} 2100 -1470 2 0 {name=l321 lab=vss}
C {devices/lab_pin.sym} 2080 -1500 0 0 {name=l322 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -1700 2 1 {name=Rncd1 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -1730 2 0 {name=l323 lab=nc_s}
C {devices/lab_pin.sym} 900 -1670 2 0 {name=l324 lab=rncd1}
C {devices/lab_pin.sym} 880 -1700 0 0 {name=l325 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1020 -1700 2 1 {name=Rncd2 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -1730 2 0 {name=l326 lab=rncd1}
C {devices/lab_pin.sym} 1020 -1670 2 0 {name=l327 lab=rncd2}
C {devices/lab_pin.sym} 1000 -1700 0 0 {name=l328 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1140 -1700 2 1 {name=Rncd3 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 -1730 2 0 {name=l329 lab=rncd2}
C {devices/lab_pin.sym} 1140 -1670 2 0 {name=l330 lab=rncd3}
C {devices/lab_pin.sym} 1120 -1700 0 0 {name=l331 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 -1700 2 1 {name=Rncd4 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 -1730 2 0 {name=l332 lab=rncd3}
C {devices/lab_pin.sym} 1260 -1670 2 0 {name=l333 lab=rncd4}
C {devices/lab_pin.sym} 1240 -1700 0 0 {name=l334 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1380 -1700 2 1 {name=Rncd5 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 -1730 2 0 {name=l335 lab=rncd4}
C {devices/lab_pin.sym} 1380 -1670 2 0 {name=l336 lab=rncd5}
C {devices/lab_pin.sym} 1360 -1700 0 0 {name=l337 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 -1700 2 1 {name=Rncd6 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -1730 2 0 {name=l338 lab=rncd5}
C {devices/lab_pin.sym} 1500 -1670 2 0 {name=l339 lab=rncd6}
C {devices/lab_pin.sym} 1480 -1700 0 0 {name=l340 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 -1700 2 1 {name=Rncd7 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 -1730 2 0 {name=l341 lab=rncd6}
C {devices/lab_pin.sym} 1620 -1670 2 0 {name=l342 lab=rncd7}
C {devices/lab_pin.sym} 1600 -1700 0 0 {name=l343 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1740 -1700 2 1 {name=Rncd8 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1740 -1730 2 0 {name=l344 lab=rncd7}
C {devices/lab_pin.sym} 1740 -1670 2 0 {name=l345 lab=rncd8}
C {devices/lab_pin.sym} 1720 -1700 0 0 {name=l346 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1860 -1700 2 1 {name=Rncd9 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1860 -1730 2 0 {name=l347 lab=rncd8}
C {devices/lab_pin.sym} 1860 -1670 2 0 {name=l348 lab=rncd9}
C {devices/lab_pin.sym} 1840 -1700 0 0 {name=l349 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1980 -1700 2 1 {name=Rncd10 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1980 -1730 2 0 {name=l350 lab=rncd9}
C {devices/lab_pin.sym} 1980 -1670 2 0 {name=l351 lab=rncd10}
C {devices/lab_pin.sym} 1960 -1700 0 0 {name=l352 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 -1700 2 1 {name=Rncd11 W=2.85 L=17.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -1730 2 0 {name=l353 lab=rncd10}
C {devices/lab_pin.sym} 2100 -1670 2 0 {name=l354 lab=vss}
C {devices/lab_pin.sym} 2080 -1700 0 0 {name=l355 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 -900 2 1 {name=Rvbp1 W=2.85 L=25.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 -930 2 0 {name=l164 lab=vdd}
C {devices/lab_pin.sym} 2500 -870 2 0 {name=l165 lab=rvbp1}
C {devices/lab_pin.sym} 2480 -900 0 0 {name=l166 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2620 -900 2 1 {name=Rvbp2 W=2.85 L=25.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2620 -930 2 0 {name=l167 lab=rvbp1}
C {devices/lab_pin.sym} 2620 -870 2 0 {name=l168 lab=rvbp2}
C {devices/lab_pin.sym} 2600 -900 0 0 {name=l169 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2740 -900 2 1 {name=Rvbp3 W=2.85 L=25.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2740 -930 2 0 {name=l170 lab=rvbp2}
C {devices/lab_pin.sym} 2740 -870 2 0 {name=l171 lab=rvbp3}
C {devices/lab_pin.sym} 2720 -900 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2860 -900 2 1 {name=Rvbp4 W=2.85 L=25.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2860 -930 2 0 {name=l173 lab=rvbp3}
C {devices/lab_pin.sym} 2860 -870 2 0 {name=l174 lab=rvbp4}
C {devices/lab_pin.sym} 2840 -900 0 0 {name=l175 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2980 -900 2 1 {name=Rvbp5 W=2.85 L=25.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2980 -930 2 0 {name=l176 lab=rvbp4}
C {devices/lab_pin.sym} 2980 -870 2 0 {name=l177 lab=rvbp5}
C {devices/lab_pin.sym} 2960 -900 0 0 {name=l178 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3100 -900 2 1 {name=Rvbp6 W=2.85 L=25.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3100 -930 2 0 {name=l179 lab=rvbp5}
C {devices/lab_pin.sym} 3100 -870 2 0 {name=l180 lab=rvbp6}
C {devices/lab_pin.sym} 3080 -900 0 0 {name=l181 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3220 -900 2 1 {name=Rvbp7 W=2.85 L=25.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3220 -930 2 0 {name=l182 lab=rvbp6}
C {devices/lab_pin.sym} 3220 -870 2 0 {name=l183 lab=rvbp7}
C {devices/lab_pin.sym} 3200 -900 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3340 -900 2 1 {name=Rvbp8 W=2.85 L=25.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3340 -930 2 0 {name=l185 lab=rvbp7}
C {devices/lab_pin.sym} 3340 -870 2 0 {name=l186 lab=vbp_s}
C {devices/lab_pin.sym} 3320 -900 0 0 {name=l187 lab=vss}
T {four 10 um copies, so that MNk4 sits in the
cascode row; total W and L unchanged} 3670 60 0 0 0.25 0.25 {}
