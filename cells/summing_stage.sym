v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 -120 100 120 100 {}
L 4 -120 -100 -120 100 {}
L 4 120 -100 120 100 {}
T {@symname} 0 -130 0 0 0.3 0.3 {hcenter=true}
T {@name} 130 105 0 0 0.2 0.2 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=vdd dir=inout}
L 4 -140 -80 -120 -80 {}
T {vdd} -115 -85 0 0 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=vss dir=inout}
L 4 -140 -60 -120 -60 {}
T {vss} -115 -65 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=vbp dir=in}
L 4 -140 -40 -120 -40 {}
T {vbp} -115 -45 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=vbp_cas dir=in}
L 4 -140 -20 -120 -20 {}
T {vbp_cas} -115 -25 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=vbn_cas dir=in}
L 4 -140 0 -120 0 {}
T {vbn_cas} -115 -5 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=fold_top_a dir=inout}
L 4 -140 20 -120 20 {}
T {fold_top_a} -115 15 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=fold_top_b dir=inout}
L 4 -140 40 -120 40 {}
T {fold_top_b} -115 35 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=fold_bot_a dir=inout}
L 4 -140 60 -120 60 {}
T {fold_bot_a} -115 55 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=fold_bot_b dir=inout}
L 4 -140 80 -120 80 {}
T {fold_bot_b} -115 75 0 0 0.2 0.2 {}
B 5 137.5 -82.5 142.5 -77.5 {name=float_top dir=inout}
L 4 140 -80 120 -80 {}
T {float_top} 115 -85 0 1 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=float_bot dir=inout}
L 4 140 -60 120 -60 {}
T {float_bot} 115 -65 0 1 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=gate_p dir=out}
L 4 140 -40 120 -40 {}
T {gate_p} 115 -45 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=gate_n dir=out}
L 4 140 -20 120 -20 {}
T {gate_n} 115 -25 0 1 0.2 0.2 {}
