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
T {@symname} 0 -80 0 0 0.3 0.3 {hcenter=true}
T {@name} 130 55 0 0 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=vdd dir=inout}
L 4 -140 -30 -120 -30 {}
T {vdd} -115 -35 0 0 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=inp dir=in}
L 4 -140 -10 -120 -10 {}
T {inp} -115 -15 0 0 0.2 0.2 {}
B 5 -142.5 7.5 -137.5 12.5 {name=inn dir=in}
L 4 -140 10 -120 10 {}
T {inn} -115 5 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=itail_p dir=in}
L 4 -140 30 -120 30 {}
T {itail_p} -115 25 0 0 0.2 0.2 {}
B 5 137.5 -32.5 142.5 -27.5 {name=fold_bot_a dir=out}
L 4 140 -30 120 -30 {}
T {fold_bot_a} 115 -35 0 1 0.2 0.2 {}
B 5 137.5 -12.5 142.5 -7.5 {name=fold_bot_b dir=out}
L 4 140 -10 120 -10 {}
T {fold_bot_b} 115 -15 0 1 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=vss dir=inout}
L 4 140 10 120 10 {}
T {vss} 115 5 0 1 0.2 0.2 {}
