v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=inn}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=itail_n}
C {devices/opin.sym} 2200 -400 0 0 {name=p5 lab=fold_top_a}
C {devices/opin.sym} 2200 -370 0 0 {name=p6 lab=fold_top_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MT0 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 2 0 {name=l4 lab=tgate}
C {devices/lab_pin.sym} -20 200 0 0 {name=l5 lab=tgate}
C {devices/lab_pin.sym} 20 230 2 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 20 200 2 0 {name=l7 lab=vss}
T {local tail diode, 10 uA} 150 175 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 -150 0 0 {name=MDa L=4 W=200 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 460 -180 2 0 {name=l8 lab=fold_top_a}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l9 lab=itail_n}
C {devices/lab_pin.sym} 460 -120 2 0 {name=l10 lab=da}
C {devices/lab_pin.sym} 460 -150 2 0 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 0 0 0 {name=MDb L=4 W=200 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 460 -30 2 0 {name=l12 lab=fold_top_b}
C {devices/lab_pin.sym} 420 0 0 0 {name=l13 lab=itail_n}
C {devices/lab_pin.sym} 460 30 2 0 {name=l14 lab=db}
C {devices/lab_pin.sym} 460 0 2 0 {name=l15 lab=vss}
T {steer the tail into the
folding nodes when the pair
runs out of headroom, so the
summing branch current stays
constant} 590 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 300 0 0 {name=MT L=1 W=10 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 460 270 2 0 {name=l16 lab=tail}
C {devices/lab_pin.sym} 420 300 0 0 {name=l17 lab=tgate}
C {devices/lab_pin.sym} 460 330 2 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 460 300 2 0 {name=l19 lab=vss}
T {tail 100 uA, ratio 10} 590 275 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 -150 0 0 {name=M1a L=2.5 W=1200 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 900 -180 2 0 {name=l20 lab=fold_top_a}
C {devices/lab_pin.sym} 860 -150 0 0 {name=l21 lab=inn}
C {devices/lab_pin.sym} 900 -120 2 0 {name=l22 lab=sa}
C {devices/lab_pin.sym} 900 -150 2 0 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 0 0 0 {name=M1b L=2.5 W=1200 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 2 0 {name=l24 lab=fold_top_b}
C {devices/lab_pin.sym} 860 0 0 0 {name=l25 lab=inp}
C {devices/lab_pin.sym} 900 30 2 0 {name=l26 lab=sb}
C {devices/lab_pin.sym} 900 0 2 0 {name=l27 lab=vss}
T {24 fingers of 50 um, since the model
bins end at 100 um a finger,
3000 um2 for flicker} 1030 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1340 100 2 1 {name=Rsa W=2.85 L=6.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1340 70 2 0 {name=l28 lab=sa}
C {devices/lab_pin.sym} 1340 130 2 0 {name=l29 lab=tail}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1340 220 2 1 {name=Rsb W=2.85 L=6.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1340 190 2 0 {name=l31 lab=sb}
C {devices/lab_pin.sym} 1340 250 2 0 {name=l32 lab=tail}
C {devices/lab_pin.sym} 1320 220 0 0 {name=l33 lab=vss}
T {0.88 kOhm, 2.85 um wide for
matching, sets Gm. Lower than the
pair needs, so the folding devices
reach the input through more Gm} 1470 135 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1340 360 2 1 {name=Rda W=1.41 L=29.27 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1340 330 2 0 {name=l34 lab=da}
C {devices/lab_pin.sym} 1340 390 2 0 {name=l35 lab=tail}
C {devices/lab_pin.sym} 1320 360 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1340 480 2 1 {name=Rdb W=1.41 L=29.27 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1340 450 2 0 {name=l37 lab=db}
C {devices/lab_pin.sym} 1340 510 2 0 {name=l38 lab=tail}
C {devices/lab_pin.sym} 1320 480 0 0 {name=l39 lab=vss}
T {7 kOhm degenerates the
steering pair, so its noise
reaches the input divided by 3} 1470 395 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 20 -100 2 1 {name=Rst1 W=0.69 L=33.57 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -130 2 0 {name=l50 lab=itail_n}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l51 lab=rst1}
C {devices/lab_pin.sym} 0 -100 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 180 -100 2 1 {name=Rst2 W=0.69 L=33.57 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 180 -130 2 0 {name=l53 lab=rst1}
C {devices/lab_pin.sym} 180 -70 2 0 {name=l54 lab=rst2}
C {devices/lab_pin.sym} 160 -100 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 340 -100 2 1 {name=Rst3 W=0.69 L=33.57 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 340 -130 2 0 {name=l56 lab=rst2}
C {devices/lab_pin.sym} 340 -70 2 0 {name=l57 lab=rst3}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 -100 2 1 {name=Rst4 W=0.69 L=33.57 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -130 2 0 {name=l59 lab=rst3}
C {devices/lab_pin.sym} 500 -70 2 0 {name=l60 lab=tgate}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l61 lab=vss}
T {65 kOhm in four units lifts the
steering gate 0.6 V above the tail gate} 630 -125 0 0 0.25 0.25 {}
