v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -50 120 -50 {}
L 4 -120 50 120 50 {}
L 4 -120 -50 -120 50 {}
L 4 120 -50 120 50 {}
T {@symname} -60 -80 0 0 0.3 0.3 {}
T {@name} -60 55 0 0 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=vdd dir=inout}
L 4 -140 -30 -120 -30 {}
T {vdd} -115 -34 0 0 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=vss dir=inout}
L 4 -140 -10 -120 -10 {}
T {vss} -115 -14 0 0 0.2 0.2 {}
B 5 -142.5 7.5 -137.5 12.5 {name=vdd_logic dir=inout}
L 4 -140 10 -120 10 {}
T {vdd_logic} -115 6 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=in dir=in}
L 4 -140 30 -120 30 {}
T {in} -115 26 0 0 0.2 0.2 {}
B 5 137.5 -32.5 142.5 -27.5 {name=out dir=out}
L 4 140 -30 120 -30 {}
T {out} 115 -34 0 1 0.2 0.2 {}
B 5 137.5 -12.5 142.5 -7.5 {name=out_b dir=out}
L 4 140 -10 120 -10 {}
T {out_b} 115 -14 0 1 0.2 0.2 {}
