v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -90 120 -90 {}
L 4 -120 90 120 90 {}
L 4 -120 -90 -120 90 {}
L 4 120 -90 120 90 {}
T {@symname} 0 -120 0 0 0.3 0.3 {hcenter=true}
T {@name} 130 95 0 0 0.2 0.2 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=vdd dir=inout}
L 4 -140 -70 -120 -70 {}
T {vdd} -115 -75 0 0 0.2 0.2 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=vss dir=inout}
L 4 -140 -50 -120 -50 {}
T {vss} -115 -55 0 0 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=iref dir=in}
L 4 -140 -30 -120 -30 {}
T {iref} -115 -35 0 0 0.2 0.2 {}
B 5 137.5 -72.5 142.5 -67.5 {name=itail_n dir=out}
L 4 140 -70 120 -70 {}
T {itail_n} 115 -75 0 1 0.2 0.2 {}
B 5 137.5 -52.5 142.5 -47.5 {name=itail_p dir=out}
L 4 140 -50 120 -50 {}
T {itail_p} 115 -55 0 1 0.2 0.2 {}
B 5 137.5 -32.5 142.5 -27.5 {name=vbp dir=out}
L 4 140 -30 120 -30 {}
T {vbp} 115 -35 0 1 0.2 0.2 {}
B 5 137.5 -12.5 142.5 -7.5 {name=vbp_cas dir=out}
L 4 140 -10 120 -10 {}
T {vbp_cas} 115 -15 0 1 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=vbn_cas dir=out}
L 4 140 10 120 10 {}
T {vbn_cas} 115 5 0 1 0.2 0.2 {}
B 5 137.5 27.5 142.5 32.5 {name=iab_p dir=out}
L 4 140 30 120 30 {}
T {iab_p} 115 25 0 1 0.2 0.2 {}
B 5 137.5 47.5 142.5 52.5 {name=iab_n dir=out}
L 4 140 50 120 50 {}
T {iab_n} 115 45 0 1 0.2 0.2 {}
B 5 137.5 67.5 142.5 72.5 {name=imon dir=out}
L 4 140 70 120 70 {}
T {imon} 115 65 0 1 0.2 0.2 {}
