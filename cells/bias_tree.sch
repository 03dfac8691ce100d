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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 -200 0 0 {name=MPc L=0.5 W=25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 900 -230 2 0 {name=l16 lab=pc_s}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l17 lab=vbp_cas}
C {devices/lab_pin.sym} 900 -170 2 0 {name=l18 lab=vbp_cas}
C {devices/lab_pin.sym} 900 -200 2 0 {name=l19 lab=vdd}
T {vbp_cas: 10 uA through 51 kOhm
holds fold_top 0.5 V below
vdd, MPc at the density of M5} 1030 -355 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 300 0 0 {name=MN2 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 2 0 {name=l20 lab=vbp_cas}
C {devices/lab_pin.sym} 860 300 0 0 {name=l21 lab=iref}
C {devices/lab_pin.sym} 900 330 2 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 900 300 2 0 {name=l23 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 -300 0 0 {name=MP1 L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -330 2 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1300 -300 0 0 {name=l25 lab=vpm}
C {devices/lab_pin.sym} 1340 -270 2 0 {name=l26 lab=vbn_cas}
C {devices/lab_pin.sym} 1340 -300 2 0 {name=l27 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 180 0 0 {name=MNc L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1340 150 2 0 {name=l28 lab=vbn_cas}
C {devices/lab_pin.sym} 1300 180 0 0 {name=l29 lab=vbn_cas}
C {devices/lab_pin.sym} 1340 210 2 0 {name=l30 lab=nc_s}
C {devices/lab_pin.sym} 1340 180 2 0 {name=l31 lab=vss}
T {vbn_cas: 10 uA through 42 kOhm
holds fold_bot 0.46 V above vss
for the mirror's degeneration,
MNc at the density of M6b} 1470 205 0 0 0.25 0.25 {}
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
source, Rvbp eight units of Rd3,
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3520 150 0 0 {name=MNk4 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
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
C {devices/capa.sym} 4060 -400 0 0 {name=Cw_vpm m=1 value=10f}
C {devices/lab_pin.sym} 4060 -430 0 0 {name=l98 lab=vpm}
C {devices/lab_pin.sym} 4060 -370 0 0 {name=l99 lab=vss}
T {estimated wire load} 4150 -408 0 0 0.25 0.25 {}
C {devices/capa.sym} 4060 -300 0 0 {name=Cw_itail_n m=1 value=10f}
C {devices/lab_pin.sym} 4060 -330 0 0 {name=l100 lab=itail_n}
C {devices/lab_pin.sym} 4060 -270 0 0 {name=l101 lab=vss}
T {estimated wire load} 4150 -308 0 0 0.25 0.25 {}
C {devices/capa.sym} 4060 -200 0 0 {name=Cw_iab_n m=1 value=10f}
C {devices/lab_pin.sym} 4060 -230 0 0 {name=l102 lab=iab_n}
C {devices/lab_pin.sym} 4060 -170 0 0 {name=l103 lab=vss}
T {estimated wire load} 4150 -208 0 0 0.25 0.25 {}
C {devices/capa.sym} 4060 -100 0 0 {name=Cw_vbp m=1 value=10f}
C {devices/lab_pin.sym} 4060 -130 0 0 {name=l104 lab=vbp}
C {devices/lab_pin.sym} 4060 -70 0 0 {name=l105 lab=vss}
T {estimated wire load} 4150 -108 0 0 0.25 0.25 {}
C {devices/capa.sym} 4060 0 0 0 {name=Cw_vbp_cas m=1 value=10f}
C {devices/lab_pin.sym} 4060 -30 0 0 {name=l106 lab=vbp_cas}
C {devices/lab_pin.sym} 4060 30 0 0 {name=l107 lab=vss}
T {estimated wire load} 4150 -8 0 0 0.25 0.25 {}
C {devices/capa.sym} 4060 100 0 0 {name=Cw_vbn_cas m=1 value=10f}
C {devices/lab_pin.sym} 4060 70 0 0 {name=l108 lab=vbn_cas}
C {devices/lab_pin.sym} 4060 130 0 0 {name=l109 lab=vss}
T {estimated wire load} 4150 92 0 0 0.25 0.25 {}
C {devices/capa.sym} 4060 200 0 0 {name=Cw_itail_p m=1 value=10f}
C {devices/lab_pin.sym} 4060 170 0 0 {name=l110 lab=itail_p}
C {devices/lab_pin.sym} 4060 230 0 0 {name=l111 lab=vss}
T {estimated wire load} 4150 192 0 0 0.25 0.25 {}
C {devices/capa.sym} 4060 300 0 0 {name=Cw_iab_p m=1 value=10f}
C {devices/lab_pin.sym} 4060 270 0 0 {name=l112 lab=iab_p}
C {devices/lab_pin.sym} 4060 330 0 0 {name=l113 lab=vss}
T {estimated wire load} 4150 292 0 0 0.25 0.25 {}
C {devices/capa.sym} 4060 400 0 0 {name=Cw_imon m=1 value=10f}
C {devices/lab_pin.sym} 4060 370 0 0 {name=l114 lab=imon}
C {devices/lab_pin.sym} 4060 430 0 0 {name=l115 lab=vss}
T {estimated wire load} 4150 392 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 900 -900 2 1 {name=Rpc1 W=2.85 L=54.63 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -930 2 0 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 900 -870 2 0 {name=l117 lab=rpc1}
C {devices/lab_pin.sym} 880 -900 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1020 -900 2 1 {name=Rpc2 W=2.85 L=54.63 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -930 2 0 {name=l119 lab=rpc1}
C {devices/lab_pin.sym} 1020 -870 2 0 {name=l120 lab=rpc2}
C {devices/lab_pin.sym} 1000 -900 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1140 -900 2 1 {name=Rpc3 W=2.85 L=54.63 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 -930 2 0 {name=l122 lab=rpc2}
C {devices/lab_pin.sym} 1140 -870 2 0 {name=l123 lab=rpc3}
C {devices/lab_pin.sym} 1120 -900 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 -900 2 1 {name=Rpc4 W=2.85 L=54.63 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 -930 2 0 {name=l125 lab=rpc3}
C {devices/lab_pin.sym} 1260 -870 2 0 {name=l126 lab=rpc4}
C {devices/lab_pin.sym} 1240 -900 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1380 -900 2 1 {name=Rpc5 W=2.85 L=54.63 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 -930 2 0 {name=l128 lab=rpc4}
C {devices/lab_pin.sym} 1380 -870 2 0 {name=l129 lab=rpc5}
C {devices/lab_pin.sym} 1360 -900 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 -900 2 1 {name=Rpc6 W=2.85 L=54.63 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -930 2 0 {name=l131 lab=rpc5}
C {devices/lab_pin.sym} 1500 -870 2 0 {name=l132 lab=rpc6}
C {devices/lab_pin.sym} 1480 -900 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 -900 2 1 {name=Rpc7 W=2.85 L=54.63 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 -930 2 0 {name=l134 lab=rpc6}
C {devices/lab_pin.sym} 1620 -870 2 0 {name=l135 lab=rpc7}
C {devices/lab_pin.sym} 1600 -900 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1740 -900 2 1 {name=Rpc8 W=2.85 L=54.63 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1740 -930 2 0 {name=l137 lab=rpc7}
C {devices/lab_pin.sym} 1740 -870 2 0 {name=l138 lab=pc_s}
C {devices/lab_pin.sym} 1720 -900 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -1100 2 1 {name=Rnc1 W=2.85 L=44.77 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -1130 2 0 {name=l140 lab=nc_s}
C {devices/lab_pin.sym} 900 -1070 2 0 {name=l141 lab=rnc1}
C {devices/lab_pin.sym} 880 -1100 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1020 -1100 2 1 {name=Rnc2 W=2.85 L=44.77 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -1130 2 0 {name=l143 lab=rnc1}
C {devices/lab_pin.sym} 1020 -1070 2 0 {name=l144 lab=rnc2}
C {devices/lab_pin.sym} 1000 -1100 0 0 {name=l145 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1140 -1100 2 1 {name=Rnc3 W=2.85 L=44.77 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 -1130 2 0 {name=l146 lab=rnc2}
C {devices/lab_pin.sym} 1140 -1070 2 0 {name=l147 lab=rnc3}
C {devices/lab_pin.sym} 1120 -1100 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 -1100 2 1 {name=Rnc4 W=2.85 L=44.77 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 -1130 2 0 {name=l149 lab=rnc3}
C {devices/lab_pin.sym} 1260 -1070 2 0 {name=l150 lab=rnc4}
C {devices/lab_pin.sym} 1240 -1100 0 0 {name=l151 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1380 -1100 2 1 {name=Rnc5 W=2.85 L=44.77 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 -1130 2 0 {name=l152 lab=rnc4}
C {devices/lab_pin.sym} 1380 -1070 2 0 {name=l153 lab=rnc5}
C {devices/lab_pin.sym} 1360 -1100 0 0 {name=l154 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 -1100 2 1 {name=Rnc6 W=2.85 L=44.77 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -1130 2 0 {name=l155 lab=rnc5}
C {devices/lab_pin.sym} 1500 -1070 2 0 {name=l156 lab=rnc6}
C {devices/lab_pin.sym} 1480 -1100 0 0 {name=l157 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 -1100 2 1 {name=Rnc7 W=2.85 L=44.77 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 -1130 2 0 {name=l158 lab=rnc6}
C {devices/lab_pin.sym} 1620 -1070 2 0 {name=l159 lab=rnc7}
C {devices/lab_pin.sym} 1600 -1100 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1740 -1100 2 1 {name=Rnc8 W=2.85 L=44.77 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1740 -1130 2 0 {name=l161 lab=rnc7}
C {devices/lab_pin.sym} 1740 -1070 2 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} 1720 -1100 0 0 {name=l163 lab=vss}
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
