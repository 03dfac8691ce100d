v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -500 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} -300 -470 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} -300 -440 0 0 {name=p3 lab=inn}
C {devices/ipin.sym} -300 -410 0 0 {name=p4 lab=itail_p}
C {devices/opin.sym} 1760 -500 0 0 {name=p5 lab=fold_bot_a}
C {devices/opin.sym} 1760 -470 0 0 {name=p6 lab=fold_bot_b}
C {devices/iopin.sym} -300 -380 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=MT0 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=itail_p}
C {devices/lab_pin.sym} 20 -270 2 0 {name=l3 lab=itail_p}
C {devices/lab_pin.sym} 20 -300 2 0 {name=l4 lab=vdd}
T {local tail diode, 10 uA} 150 -325 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 -300 0 0 {name=MT L=1 W=20 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 460 -330 2 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l6 lab=itail_p}
C {devices/lab_pin.sym} 460 -270 2 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 460 -300 2 0 {name=l8 lab=vdd}
T {tail 100 uA, ratio 10} 590 -325 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 460 -120 0 0 {name=Rsa W=2.85 L=6.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 -150 2 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 460 -90 2 0 {name=l10 lab=sa}
C {devices/lab_pin.sym} 440 -120 0 0 {name=l11 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 460 0 0 0 {name=Rsb W=2.85 L=6.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 -30 2 0 {name=l12 lab=tail}
C {devices/lab_pin.sym} 460 30 2 0 {name=l13 lab=sb}
C {devices/lab_pin.sym} 440 0 0 0 {name=l14 lab=vdd}
T {0.88 kOhm, 2.85 um wide for
matching, sets Gm. Lower than the
pair needs, so the folding devices
reach the input through more Gm} 590 -85 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 150 0 0 {name=M2a L=2 W=600 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 900 120 2 0 {name=l15 lab=sa}
C {devices/lab_pin.sym} 860 150 0 0 {name=l16 lab=inn}
C {devices/lab_pin.sym} 900 180 2 0 {name=l17 lab=fold_bot_a}
C {devices/lab_pin.sym} 900 150 2 0 {name=l18 lab=sa}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 300 0 0 {name=M2b L=2 W=600 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 2 0 {name=l19 lab=sb}
C {devices/lab_pin.sym} 860 300 0 0 {name=l20 lab=inp}
C {devices/lab_pin.sym} 900 330 2 0 {name=l21 lab=fold_bot_b}
C {devices/lab_pin.sym} 900 300 2 0 {name=l22 lab=sb}
T {own n-well tied to own source,
no body effect, 1200 um2 for
flicker} 1030 200 0 0 0.25 0.25 {}
T {vss ties the substrate ring only} -250 -385 0 0 0.25 0.25 {}
