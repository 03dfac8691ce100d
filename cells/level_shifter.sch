v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 -580 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -900 -560 0 0 {name=p3 lab=vdd_logic}
C {devices/ipin.sym} -900 -540 0 0 {name=p4 lab=in}
C {devices/opin.sym} -900 -520 0 0 {name=p5 lab=out}
C {devices/opin.sym} -900 -500 0 0 {name=p6 lab=out_b}
T {1.8 V to 5 V level shifter, rests at out low without vdd_logic while in is low} -900 -760 0 0 0.3 0.3 {}
T {The leaker makes the latch monostable without vdd_logic while in is low, so a test mode ends when vdd_logic and in fall together. Its gate sits on vdd_logic to keep its current small while a test mode is held.} -900 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -500 -100 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -480 -130 2 0 {name=l1 lab=vdd_logic}
C {devices/lab_pin.sym} -480 -70 2 0 {name=l2 lab=in_b}
C {devices/lab_pin.sym} -480 -100 2 0 {name=l3 lab=vdd_logic}
C {devices/lab_pin.sym} -520 -100 0 0 {name=l4 lab=in}
T {twice M2, on at vdd_logic 1.45 V} -530 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -500 140 0 0 {name=M2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -480 110 2 0 {name=l5 lab=in_b}
C {devices/lab_pin.sym} -480 170 2 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -480 140 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -520 140 0 0 {name=l8 lab=in}
T {drives one gate} -530 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -460 0 0 {name=M3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 -490 2 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -180 -430 2 0 {name=l10 lab=leak_a}
C {devices/lab_pin.sym} -180 -460 2 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -220 -460 0 0 {name=l12 lab=leak_a}
T {diode drop, trims leak current} -230 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -320 0 0 {name=M4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 -350 2 0 {name=l13 lab=leak_a}
C {devices/lab_pin.sym} -180 -290 2 0 {name=l14 lab=leak_b}
C {devices/lab_pin.sym} -180 -320 2 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} -220 -320 0 0 {name=l16 lab=leak_b}
T {diode drop, trims leak current} -230 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -180 0 0 {name=M5 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 -210 2 0 {name=l17 lab=leak_b}
C {devices/lab_pin.sym} -180 -150 2 0 {name=l18 lab=out_b}
C {devices/lab_pin.sym} -180 -180 2 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} -220 -180 0 0 {name=l20 lab=vdd_logic}
T {leaker, 0.12 uA at ff 125 C} -230 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -100 0 0 {name=M6 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 2 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 120 -70 2 0 {name=l22 lab=out_b}
C {devices/lab_pin.sym} 120 -100 2 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l24 lab=out}
T {out_b side, twice M7, skew} 70 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -100 0 0 {name=M7 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 2 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 420 -70 2 0 {name=l26 lab=out}
C {devices/lab_pin.sym} 420 -100 2 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l28 lab=out_b}
T {weak so M8 wins at 1.1 V} 370 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 140 0 0 {name=M8 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 110 2 0 {name=l29 lab=out_b}
C {devices/lab_pin.sym} 120 170 2 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 120 140 2 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 80 140 0 0 {name=l32 lab=in}
T {wide, 0.6 V overdrive at ss -40 C} 70 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 140 0 0 {name=M9 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 110 2 0 {name=l33 lab=out}
C {devices/lab_pin.sym} 420 170 2 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 420 140 2 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 380 140 0 0 {name=l36 lab=in_b}
T {wide, 0.6 V overdrive at ss -40 C} 370 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 140 0 0 {name=M10 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 110 2 0 {name=l37 lab=out}
C {devices/lab_pin.sym} 720 170 2 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 720 140 2 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 680 140 0 0 {name=l40 lab=out_b}
T {keeper, off in test mode} 670 180 0 0 0.2 0.2 {}
