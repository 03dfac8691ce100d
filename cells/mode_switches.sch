v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -1300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 -1280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -900 -1260 0 0 {name=p3 lab=n_off_h}
C {devices/ipin.sym} -900 -1240 0 0 {name=p4 lab=n_off_hb}
C {devices/ipin.sym} -900 -1220 0 0 {name=p5 lab=p_off_h}
C {devices/ipin.sym} -900 -1200 0 0 {name=p6 lab=p_off_hb}
C {devices/ipin.sym} -900 -1180 0 0 {name=p7 lab=monitor_h}
C {devices/ipin.sym} -900 -1160 0 0 {name=p8 lab=monitor_hb}
C {devices/iopin.sym} -900 -1140 0 0 {name=p9 lab=itail_n}
C {devices/iopin.sym} -900 -1120 0 0 {name=p10 lab=itail_p}
C {devices/iopin.sym} -900 -1100 0 0 {name=p11 lab=imon}
C {devices/iopin.sym} -900 -1080 0 0 {name=p12 lab=ibias_out}
C {devices/opin.sym} -900 -1060 0 0 {name=p13 lab=n_kill}
T {Test-mode decode and switches, every switch off in normal mode} -900 -1400 0 0 0.3 0.3 {}
T {n_req_b = NOT (n_off_h AND NOT n_off_hb)} -300 -1150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 -1020 0 0 {name=M1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -280 -1050 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -280 -990 2 0 {name=l2 lab=n_off_hb_inv}
C {devices/lab_pin.sym} -280 -1020 2 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -320 -1020 0 0 {name=l4 lab=n_off_hb}
T {twice the NMOS width} -330 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 -840 0 0 {name=M2 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -280 -870 2 0 {name=l5 lab=n_off_hb_inv}
C {devices/lab_pin.sym} -280 -810 2 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -280 -840 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -320 -840 0 0 {name=l8 lab=n_off_hb}
T {static decode, near minimum} -330 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -1020 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1050 2 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 -990 2 0 {name=l10 lab=n_req_b}
C {devices/lab_pin.sym} 20 -1020 2 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -20 -1020 0 0 {name=l12 lab=n_off_h}
T {twice the NMOS width} -30 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -1020 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -1050 2 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 220 -990 2 0 {name=l14 lab=n_req_b}
C {devices/lab_pin.sym} 220 -1020 2 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 180 -1020 0 0 {name=l16 lab=n_off_hb_inv}
T {twice the NMOS width} 170 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -840 0 0 {name=M5 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -870 2 0 {name=l17 lab=n_req_b}
C {devices/lab_pin.sym} 20 -810 2 0 {name=l18 lab=n_req_stack}
C {devices/lab_pin.sym} 20 -840 2 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} -20 -840 0 0 {name=l20 lab=n_off_h}
T {static decode, near minimum} -30 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -720 0 0 {name=M6 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -750 2 0 {name=l21 lab=n_req_stack}
C {devices/lab_pin.sym} 20 -690 2 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 20 -720 2 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} -20 -720 0 0 {name=l24 lab=n_off_hb_inv}
T {static decode, near minimum} -30 -680 0 0 0.2 0.2 {}
T {p_req = p_off_h AND NOT p_off_hb} -300 -550 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 -420 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -280 -450 2 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -280 -390 2 0 {name=l26 lab=p_off_h_inv}
C {devices/lab_pin.sym} -280 -420 2 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} -320 -420 0 0 {name=l28 lab=p_off_h}
T {twice the NMOS width} -330 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 -240 0 0 {name=M8 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -280 -270 2 0 {name=l29 lab=p_off_h_inv}
C {devices/lab_pin.sym} -280 -210 2 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} -280 -240 2 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} -320 -240 0 0 {name=l32 lab=p_off_h}
T {static decode, near minimum} -330 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -540 0 0 {name=M9 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -570 2 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 20 -510 2 0 {name=l34 lab=p_req_stack}
C {devices/lab_pin.sym} 20 -540 2 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} -20 -540 0 0 {name=l36 lab=p_off_h_inv}
T {twice the NMOS width} -30 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -420 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -450 2 0 {name=l37 lab=p_req_stack}
C {devices/lab_pin.sym} 20 -390 2 0 {name=l38 lab=p_req}
C {devices/lab_pin.sym} 20 -420 2 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l40 lab=p_off_hb}
T {twice the NMOS width} -30 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -240 0 0 {name=M11 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 2 0 {name=l41 lab=p_req}
C {devices/lab_pin.sym} 20 -210 2 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 20 -240 2 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l44 lab=p_off_h_inv}
T {static decode, near minimum} -30 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -240 0 0 {name=M12 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -270 2 0 {name=l45 lab=p_req}
C {devices/lab_pin.sym} 220 -210 2 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 220 -240 2 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 180 -240 0 0 {name=l48 lab=p_off_hb}
T {static decode, near minimum} 170 -200 0 0 0.2 0.2 {}
T {n_kill = n_req AND NOT p_req} 500 -1150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -1140 0 0 {name=M13 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 -1170 2 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 520 -1110 2 0 {name=l50 lab=n_kill_stack}
C {devices/lab_pin.sym} 520 -1140 2 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 480 -1140 0 0 {name=l52 lab=n_req_b}
T {twice the NMOS width} 470 -1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -1020 0 0 {name=M14 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 -1050 2 0 {name=l53 lab=n_kill_stack}
C {devices/lab_pin.sym} 520 -990 2 0 {name=l54 lab=n_kill}
C {devices/lab_pin.sym} 520 -1020 2 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 480 -1020 0 0 {name=l56 lab=p_req}
T {twice the NMOS width} 470 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -840 0 0 {name=M15 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 -870 2 0 {name=l57 lab=n_kill}
C {devices/lab_pin.sym} 520 -810 2 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 520 -840 2 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 480 -840 0 0 {name=l60 lab=n_req_b}
T {static decode, near minimum} 470 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -840 0 0 {name=M16 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -870 2 0 {name=l61 lab=n_kill}
C {devices/lab_pin.sym} 720 -810 2 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 720 -840 2 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 680 -840 0 0 {name=l64 lab=p_req}
T {static decode, near minimum} 670 -800 0 0 0.2 0.2 {}
T {p_kill_b = NOT (p_req AND NOT n_req)} 500 -550 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -420 0 0 {name=M17 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 -450 2 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 520 -390 2 0 {name=l66 lab=p_kill_b}
C {devices/lab_pin.sym} 520 -420 2 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 480 -420 0 0 {name=l68 lab=p_req}
T {twice the NMOS width} 470 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -420 0 0 {name=M18 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 720 -450 2 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 720 -390 2 0 {name=l70 lab=p_kill_b}
C {devices/lab_pin.sym} 720 -420 2 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 680 -420 0 0 {name=l72 lab=n_req_b}
T {twice the NMOS width} 670 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -240 0 0 {name=M19 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 -270 2 0 {name=l73 lab=p_kill_b}
C {devices/lab_pin.sym} 520 -210 2 0 {name=l74 lab=p_kill_stack}
C {devices/lab_pin.sym} 520 -240 2 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 480 -240 0 0 {name=l76 lab=p_req}
T {static decode, near minimum} 470 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -120 0 0 {name=M20 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 -150 2 0 {name=l77 lab=p_kill_stack}
C {devices/lab_pin.sym} 520 -90 2 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 520 -120 2 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 480 -120 0 0 {name=l80 lab=n_req_b}
T {static decode, near minimum} 470 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -900 0 0 {name=M21 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -930 2 0 {name=l81 lab=itail_n}
C {devices/lab_pin.sym} 1120 -870 2 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1120 -900 2 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1080 -900 0 0 {name=l84 lab=n_kill}
T {27 mV at 20 uA, ss 125 C} 1070 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -300 0 0 {name=M22 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -330 2 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1120 -270 2 0 {name=l86 lab=itail_p}
C {devices/lab_pin.sym} 1120 -300 2 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l88 lab=p_kill_b}
T {25 mV at 20 uA, ss 125 C} 1070 -260 0 0 0.2 0.2 {}
T {mon = monitor_h AND NOT monitor_hb} -300 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 280 0 0 {name=M23 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -280 250 2 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} -280 310 2 0 {name=l90 lab=monitor_hb_inv}
C {devices/lab_pin.sym} -280 280 2 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} -320 280 0 0 {name=l92 lab=monitor_hb}
T {twice the NMOS width} -330 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 460 0 0 {name=M24 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -280 430 2 0 {name=l93 lab=monitor_hb_inv}
C {devices/lab_pin.sym} -280 490 2 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} -280 460 2 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} -320 460 0 0 {name=l96 lab=monitor_hb}
T {static decode, near minimum} -330 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 280 0 0 {name=M25 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 250 2 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 20 310 2 0 {name=l98 lab=mon_b}
C {devices/lab_pin.sym} 20 280 2 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} -20 280 0 0 {name=l100 lab=monitor_h}
T {twice the NMOS width} -30 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 280 0 0 {name=M26 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 250 2 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 220 310 2 0 {name=l102 lab=mon_b}
C {devices/lab_pin.sym} 220 280 2 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 180 280 0 0 {name=l104 lab=monitor_hb_inv}
T {twice the NMOS width} 170 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 460 0 0 {name=M27 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 2 0 {name=l105 lab=mon_b}
C {devices/lab_pin.sym} 20 490 2 0 {name=l106 lab=mon_stack}
C {devices/lab_pin.sym} 20 460 2 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} -20 460 0 0 {name=l108 lab=monitor_h}
T {static decode, near minimum} -30 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 580 0 0 {name=M28 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 550 2 0 {name=l109 lab=mon_stack}
C {devices/lab_pin.sym} 20 610 2 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 20 580 2 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} -20 580 0 0 {name=l112 lab=monitor_hb_inv}
T {static decode, near minimum} -30 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 280 0 0 {name=M29 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 250 2 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 520 310 2 0 {name=l114 lab=mon}
C {devices/lab_pin.sym} 520 280 2 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 480 280 0 0 {name=l116 lab=mon_b}
T {twice the NMOS width} 470 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 460 0 0 {name=M30 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 430 2 0 {name=l117 lab=mon}
C {devices/lab_pin.sym} 520 490 2 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 520 460 2 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 480 460 0 0 {name=l120 lab=mon_b}
T {static decode, near minimum} 470 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 460 0 0 {name=M31 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 430 2 0 {name=l121 lab=imon}
C {devices/lab_pin.sym} 1120 490 2 0 {name=l122 lab=ibias_out}
C {devices/lab_pin.sym} 1120 460 2 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1080 460 0 0 {name=l124 lab=mon}
T {5 mV at 10 uA, 1 to 2.5 V} 1070 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 280 0 0 {name=M32 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 250 2 0 {name=l125 lab=ibias_out}
C {devices/lab_pin.sym} 1120 310 2 0 {name=l126 lab=imon}
C {devices/lab_pin.sym} 1120 280 2 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1080 280 0 0 {name=l128 lab=mon_b}
T {helps the NMOS near 2.5 V} 1070 320 0 0 0.2 0.2 {}
