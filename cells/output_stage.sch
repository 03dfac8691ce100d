v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=gate_p}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=gate_n}
C {devices/opin.sym} 1320 -400 0 0 {name=p5 lab=out}
C {devices/iopin.sym} 1320 -370 0 0 {name=p6 lab=fold_top_b}
C {devices/iopin.sym} 1320 -340 0 0 {name=p7 lab=fold_bot_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -150 0 0 {name=MOp L=0.5 W=300 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l2 lab=gate_p}
C {devices/lab_pin.sym} 20 -120 2 0 {name=l3 lab=out}
C {devices/lab_pin.sym} 20 -150 2 0 {name=l4 lab=vdd}
T {about 110 uA quiescent at typical, W/L 600
keeps gate_p clear of the PMOS
cascode at fast, 125 C with high
passives} 150 -175 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 150 0 0 {name=MOn L=0.5 W=50 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 2 0 {name=l5 lab=out}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=gate_n}
C {devices/lab_pin.sym} 20 180 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 150 2 0 {name=l8 lab=vss}
T {about 110 uA quiescent at typical, W/L 100
lifts gate_n clear of the NMOS
cascode at fast, 125 C with high
passives} 150 125 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -120 0 0 {name=CCp model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 460 -150 0 0 {name=l9 lab=fold_top_b}
C {devices/lab_pin.sym} 460 -90 0 0 {name=l10 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 120 0 0 {name=CCn model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 460 90 0 0 {name=l11 lab=fold_bot_b}
C {devices/lab_pin.sym} 460 150 0 0 {name=l12 lab=out}
T {11 pF each, six 30 um MIM units,
cascode Miller
compensation} 610 -25 0 0 0.25 0.25 {}
