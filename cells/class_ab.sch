v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -540 0 0 {name=p3 lab=iab_p}
C {devices/ipin.sym} -300 -510 0 0 {name=p4 lab=iab_n}
C {devices/iopin.sym} -300 -480 0 0 {name=p5 lab=float_top}
C {devices/iopin.sym} -300 -450 0 0 {name=p6 lab=float_bot}
C {devices/iopin.sym} 2200 -600 0 0 {name=p7 lab=gate_p}
C {devices/iopin.sym} 2200 -570 0 0 {name=p8 lab=gate_n}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -400 0 0 {name=MDp1 L=0.5 W=45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=sp1}
C {devices/lab_pin.sym} 20 -370 2 0 {name=l3 lab=sp1}
C {devices/lab_pin.sym} 20 -400 2 0 {name=l4 lab=vdd}
T {sets the PMOS output quiescent
current} 150 -425 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -250 0 0 {name=MDp2 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 2 0 {name=l5 lab=sp1}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l6 lab=iab_p}
C {devices/lab_pin.sym} 20 -220 2 0 {name=l7 lab=iab_p}
C {devices/lab_pin.sym} 20 -250 2 0 {name=l8 lab=vdd}
T {pairs with MABp in the loop} 150 -275 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 250 0 0 {name=MDn2 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 2 0 {name=l9 lab=iab_n}
C {devices/lab_pin.sym} -20 250 0 0 {name=l10 lab=iab_n}
C {devices/lab_pin.sym} 20 280 2 0 {name=l11 lab=sn1}
C {devices/lab_pin.sym} 20 250 2 0 {name=l12 lab=vss}
T {pairs with MABn in the loop} 150 225 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MDn1 L=0.5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 2 0 {name=l13 lab=sn1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l14 lab=sn1}
C {devices/lab_pin.sym} 20 430 2 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 400 2 0 {name=l16 lab=vss}
T {sets the NMOS output quiescent
current, at the output NMOS density} 150 375 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 -60 0 0 {name=MTWp L=0.5 W=22 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 460 -90 2 0 {name=l17 lab=float_top}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l18 lab=iab_p}
C {devices/lab_pin.sym} 460 -30 2 0 {name=l19 lab=float_bot}
C {devices/lab_pin.sym} 460 -60 2 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 60 0 0 {name=MTWn L=0.5 W=13.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 460 30 2 0 {name=l21 lab=twn_d}
C {devices/lab_pin.sym} 420 60 0 0 {name=l22 lab=iab_n}
C {devices/lab_pin.sym} 460 90 2 0 {name=l23 lab=float_bot}
C {devices/lab_pin.sym} 460 60 2 0 {name=l24 lab=vss}
T {twin floating source on the
mirror branch} 590 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 -60 0 0 {name=MABp L=0.5 W=22 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 900 -90 2 0 {name=l25 lab=gate_p}
C {devices/lab_pin.sym} 860 -60 0 0 {name=l26 lab=iab_p}
C {devices/lab_pin.sym} 900 -30 2 0 {name=l27 lab=gate_n}
C {devices/lab_pin.sym} 900 -60 2 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 60 0 0 {name=MABn L=0.5 W=13.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 900 30 2 0 {name=l29 lab=abn_d}
C {devices/lab_pin.sym} 860 60 0 0 {name=l30 lab=iab_n}
C {devices/lab_pin.sym} 900 90 2 0 {name=l31 lab=gate_n}
C {devices/lab_pin.sym} 900 60 2 0 {name=l32 lab=vss}
T {floating class-AB control, 60 uA
branch, 2.2 times the stack density} 1030 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 -400 0 0 {name=MCp1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -430 2 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1300 -400 0 0 {name=l34 lab=cp}
C {devices/lab_pin.sym} 1340 -370 2 0 {name=l35 lab=cp}
C {devices/lab_pin.sym} 1340 -400 2 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 -250 0 0 {name=MCp2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -280 2 0 {name=l37 lab=cp}
C {devices/lab_pin.sym} 1300 -250 0 0 {name=l38 lab=gate_p}
C {devices/lab_pin.sym} 1340 -220 2 0 {name=l39 lab=gate_p}
C {devices/lab_pin.sym} 1340 -250 2 0 {name=l40 lab=vdd}
T {clamp stack, conducts beyond
about two Vgs of drive} 1470 -350 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 250 0 0 {name=MCn2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1340 220 2 0 {name=l41 lab=gate_n}
C {devices/lab_pin.sym} 1300 250 0 0 {name=l42 lab=gate_n}
C {devices/lab_pin.sym} 1340 280 2 0 {name=l43 lab=cn}
C {devices/lab_pin.sym} 1340 250 2 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 400 0 0 {name=MCn1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1340 370 2 0 {name=l45 lab=cn}
C {devices/lab_pin.sym} 1300 400 0 0 {name=l46 lab=cn}
C {devices/lab_pin.sym} 1340 430 2 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1340 400 2 0 {name=l48 lab=vss}
T {clamp stack, conducts beyond
about two Vgs of drive} 1470 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 650 0 0 {name=MTWd L=0.5 W=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 460 620 2 0 {name=l57 lab=float_top}
C {devices/lab_pin.sym} 420 650 0 0 {name=l58 lab=float_top}
C {devices/lab_pin.sym} 460 680 2 0 {name=l59 lab=twn_d}
C {devices/lab_pin.sym} 460 650 2 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 650 0 0 {name=MABd L=0.5 W=11 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 900 620 2 0 {name=l61 lab=gate_p}
C {devices/lab_pin.sym} 860 650 0 0 {name=l62 lab=gate_p}
C {devices/lab_pin.sym} 900 680 2 0 {name=l63 lab=abn_d}
C {devices/lab_pin.sym} 900 650 2 0 {name=l64 lab=vss}
T {one Vgs in series keeps the class-AB NMOS
under about 2.6 V of Vds, where its
impact-ionization current no longer gives
the output branch a negative conductance
(fast corner); the twin gets the same} 1030 625 0 0 0.25 0.25 {}
