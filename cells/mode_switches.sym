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
T {@symname} -60 -120 0 0 0.3 0.3 {}
T {@name} -60 95 0 0 0.2 0.2 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=vdd dir=inout}
L 4 -140 -70 -120 -70 {}
T {vdd} -115 -74 0 0 0.2 0.2 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=vss dir=inout}
L 4 -140 -50 -120 -50 {}
T {vss} -115 -54 0 0 0.2 0.2 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=n_off_h dir=in}
L 4 -140 -30 -120 -30 {}
T {n_off_h} -115 -34 0 0 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=n_off_hb dir=in}
L 4 -140 -10 -120 -10 {}
T {n_off_hb} -115 -14 0 0 0.2 0.2 {}
B 5 -142.5 7.5 -137.5 12.5 {name=p_off_h dir=in}
L 4 -140 10 -120 10 {}
T {p_off_h} -115 6 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=p_off_hb dir=in}
L 4 -140 30 -120 30 {}
T {p_off_hb} -115 26 0 0 0.2 0.2 {}
B 5 -142.5 47.5 -137.5 52.5 {name=monitor_h dir=in}
L 4 -140 50 -120 50 {}
T {monitor_h} -115 46 0 0 0.2 0.2 {}
B 5 -142.5 67.5 -137.5 72.5 {name=monitor_hb dir=in}
L 4 -140 70 -120 70 {}
T {monitor_hb} -115 66 0 0 0.2 0.2 {}
B 5 137.5 -72.5 142.5 -67.5 {name=itail_n dir=inout}
L 4 140 -70 120 -70 {}
T {itail_n} 115 -74 0 1 0.2 0.2 {}
B 5 137.5 -52.5 142.5 -47.5 {name=itail_p dir=inout}
L 4 140 -50 120 -50 {}
T {itail_p} 115 -54 0 1 0.2 0.2 {}
B 5 137.5 -32.5 142.5 -27.5 {name=imon dir=inout}
L 4 140 -30 120 -30 {}
T {imon} 115 -34 0 1 0.2 0.2 {}
B 5 137.5 -12.5 142.5 -7.5 {name=ibias_out dir=inout}
L 4 140 -10 120 -10 {}
T {ibias_out} 115 -14 0 1 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=n_kill dir=out}
L 4 140 10 120 10 {}
T {n_kill} 115 5 0 1 0.2 0.2 {}
