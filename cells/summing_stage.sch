v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -670 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -640 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -300 -610 0 0 {name=p4 lab=vbp_cas}
C {devices/ipin.sym} -300 -580 0 0 {name=p5 lab=vbn_cas}
C {devices/iopin.sym} -300 -550 0 0 {name=p6 lab=fold_top_a}
C {devices/iopin.sym} -300 -520 0 0 {name=p7 lab=fold_top_b}
C {devices/iopin.sym} -300 -490 0 0 {name=p8 lab=fold_bot_a}
C {devices/iopin.sym} -300 -460 0 0 {name=p9 lab=fold_bot_b}
C {devices/iopin.sym} 2640 -700 0 0 {name=p10 lab=float_top}
C {devices/iopin.sym} 2640 -670 0 0 {name=p11 lab=float_bot}
C {devices/opin.sym} 2640 -640 0 0 {name=p12 lab=gate_p}
C {devices/opin.sym} 2640 -610 0 0 {name=p13 lab=gate_n}
C {sky130_fd_pr/res_high_po.sym} 20 -500 2 1 {name=Rd3a1 W=2.85 L=52.94 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -530 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -470 2 0 {name=l2 lab=st_a}
C {devices/lab_pin.sym} 0 -500 0 0 {name=l3 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -350 0 0 {name=M3a L=1 W=640 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -380 2 0 {name=l4 lab=st_a}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 20 -320 2 0 {name=l6 lab=fold_top_a}
C {devices/lab_pin.sym} 20 -350 2 0 {name=l7 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 460 -500 2 1 {name=Rd3b1 W=2.85 L=52.94 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 -530 2 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 460 -470 2 0 {name=l9 lab=st_b}
C {devices/lab_pin.sym} 440 -500 0 0 {name=l10 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 -350 0 0 {name=M3b L=1 W=640 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 460 -380 2 0 {name=l11 lab=st_b}
C {devices/lab_pin.sym} 420 -350 0 0 {name=l12 lab=vbp}
C {devices/lab_pin.sym} 460 -320 2 0 {name=l13 lab=fold_top_b}
C {devices/lab_pin.sym} 460 -350 2 0 {name=l14 lab=vdd}
T {0.34 V at 110 uA, degenerates
the top sources for noise; two
units of twice the length in
parallel, for a quarter of the
mismatch power in the offset} 590 -525 0 0 0.25 0.25 {}
T {110 uA, above the whole 100 uA
NMOS tail, so fold_top never
collapses; 60 uA for the branch} 590 -375 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 -150 0 0 {name=M5a L=0.5 W=150 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 900 -180 2 0 {name=l15 lab=fold_top_a}
C {devices/lab_pin.sym} 860 -150 0 0 {name=l16 lab=vbp_cas}
C {devices/lab_pin.sym} 900 -120 2 0 {name=l17 lab=float_top}
C {devices/lab_pin.sym} 900 -150 2 0 {name=l18 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 -150 0 0 {name=M5b L=0.5 W=150 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -180 2 0 {name=l19 lab=fold_top_b}
C {devices/lab_pin.sym} 1300 -150 0 0 {name=l20 lab=vbp_cas}
C {devices/lab_pin.sym} 1340 -120 2 0 {name=l21 lab=gate_p}
C {devices/lab_pin.sym} 1340 -150 2 0 {name=l22 lab=vdd}
T {P cascodes, 60 uA branch} 1470 -175 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 150 0 0 {name=M6a L=0.5 W=120 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 900 120 2 0 {name=l23 lab=float_bot}
C {devices/lab_pin.sym} 860 150 0 0 {name=l24 lab=vbn_cas}
C {devices/lab_pin.sym} 900 180 2 0 {name=l25 lab=fold_bot_a}
C {devices/lab_pin.sym} 900 150 2 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 150 0 0 {name=M6b L=0.5 W=120 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1340 120 2 0 {name=l27 lab=gate_n}
C {devices/lab_pin.sym} 1300 150 0 0 {name=l28 lab=vbn_cas}
C {devices/lab_pin.sym} 1340 180 2 0 {name=l29 lab=fold_bot_b}
C {devices/lab_pin.sym} 1340 150 2 0 {name=l30 lab=vss}
T {N cascodes, gate_n can fall to
0.5 V} 1470 125 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 350 0 0 {name=M4a L=2.3 W=400 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 320 2 0 {name=l31 lab=fold_bot_a}
C {devices/lab_pin.sym} -20 350 0 0 {name=l32 lab=float_bot}
C {devices/lab_pin.sym} 20 380 2 0 {name=l33 lab=sb_a}
C {devices/lab_pin.sym} 20 350 2 0 {name=l34 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 20 500 2 1 {name=Rd4a1 W=2.85 L=35.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 470 2 0 {name=l35 lab=sb_a}
C {devices/lab_pin.sym} 20 530 2 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 0 500 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 350 0 0 {name=M4b L=2.3 W=400 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 460 320 2 0 {name=l38 lab=fold_bot_b}
C {devices/lab_pin.sym} 420 350 0 0 {name=l39 lab=float_bot}
C {devices/lab_pin.sym} 460 380 2 0 {name=l40 lab=sb_b}
C {devices/lab_pin.sym} 460 350 2 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 460 500 2 1 {name=Rd4b1 W=2.85 L=35.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 470 2 0 {name=l42 lab=sb_b}
C {devices/lab_pin.sym} 460 530 2 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 440 500 0 0 {name=l44 lab=vss}
T {bottom mirror, 920 um2 for flicker.
W/L 174 keeps it saturated at 120 uA
with the input at 0.5 V. With less, the
cascode and bias noise reached the
input and cold steps overshot} 590 325 0 0 0.25 0.25 {}
T {0.23 V at 110 uA, within the
0.45 V folding headroom; two units
in parallel, as Rd3} 590 475 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 240 -500 2 1 {name=Rd3a2 W=2.85 L=52.94 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -530 2 0 {name=l900 lab=vdd}
C {devices/lab_pin.sym} 240 -470 2 0 {name=l901 lab=st_a}
C {devices/lab_pin.sym} 220 -500 0 0 {name=l902 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 680 -500 2 1 {name=Rd3b2 W=2.85 L=52.94 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 -530 2 0 {name=l903 lab=vdd}
C {devices/lab_pin.sym} 680 -470 2 0 {name=l904 lab=st_b}
C {devices/lab_pin.sym} 660 -500 0 0 {name=l905 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 240 500 2 1 {name=Rd4a2 W=2.85 L=35.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 470 2 0 {name=l906 lab=sb_a}
C {devices/lab_pin.sym} 240 530 2 0 {name=l907 lab=vss}
C {devices/lab_pin.sym} 220 500 0 0 {name=l908 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 680 500 2 1 {name=Rd4b2 W=2.85 L=35.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 470 2 0 {name=l909 lab=sb_b}
C {devices/lab_pin.sym} 680 530 2 0 {name=l910 lab=vss}
C {devices/lab_pin.sym} 660 500 0 0 {name=l911 lab=vss}
