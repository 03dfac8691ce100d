v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -70 120 -70 {}
L 4 -120 70 120 70 {}
L 4 -120 -70 -120 70 {}
L 4 120 -70 120 70 {}
T {@symname} 0 -100 0 0 0.3 0.3 {hcenter=true}
T {@name} 130 75 0 0 0.2 0.2 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=vdd dir=inout}
L 4 -140 -50 -120 -50 {}
T {vdd} -115 -55 0 0 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=vss dir=inout}
L 4 -140 -30 -120 -30 {}
T {vss} -115 -35 0 0 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=iab_p dir=in}
L 4 -140 -10 -120 -10 {}
T {iab_p} -115 -15 0 0 0.2 0.2 {}
B 5 -142.5 7.5 -137.5 12.5 {name=iab_n dir=in}
L 4 -140 10 -120 10 {}
T {iab_n} -115 5 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=float_top dir=inout}
L 4 -140 30 -120 30 {}
T {float_top} -115 25 0 0 0.2 0.2 {}
B 5 -142.5 47.5 -137.5 52.5 {name=float_bot dir=inout}
L 4 -140 50 -120 50 {}
T {float_bot} -115 45 0 0 0.2 0.2 {}
B 5 137.5 -52.5 142.5 -47.5 {name=gate_p dir=inout}
L 4 140 -50 120 -50 {}
T {gate_p} 115 -55 0 1 0.2 0.2 {}
B 5 137.5 -32.5 142.5 -27.5 {name=gate_n dir=inout}
L 4 140 -30 120 -30 {}
T {gate_n} 115 -35 0 1 0.2 0.2 {}
