* courail test modes at mid-supply, where both pairs conduct
.include cells/courail.spice

.csparam vddc = {vdd}

* supplies ramp from zero, so the latches power up as on the chip
vdd vdd 0 pwl(0 0 1u {vdd})
vlogic vdd_logic 0 pwl(0 0 1u {vdd_logic})
vrefsup refsup 0 pwl(0 0 1u {vdd})

vin in 0 {vdd/2}
rin in inp 50

* normal mode
iref0 refsup iref0 10u
xdut vdd 0 inp out0 out0 iref0 vdd_logic n0 p0 m0 ibias0 courail
rn0 n0 0 1k
rp0 p0 0 1k
rm0 m0 0 1k
rl0 out0 mid 10k
cl0 out0 0 20p

* PMOS-only mode (n_off high)
iref1 refsup iref1 10u
xpmos vdd 0 inp out1 out1 iref1 vdd_logic n1 p1 m1 ibias1 courail
rn1 n1 vdd_logic 1k
rp1 p1 0 1k
rm1 m1 0 1k
rl1 out1 mid 10k
cl1 out1 0 20p

* NMOS-only mode (p_off high)
iref2 refsup iref2 10u
xnmos vdd 0 inp out2 out2 iref2 vdd_logic n2 p2 m2 ibias2 courail
rn2 n2 0 1k
rp2 p2 vdd_logic 1k
rm2 m2 0 1k
rl2 out2 mid 10k
cl2 out2 0 20p

vmid mid 0 {vdd/2}

.control
save v(inp) v(out0) v(out1) v(out2)
+ @m.xdut.xin_n.xmt.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xin_p.xmt.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xpmos.xin_n.xmt.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xpmos.xin_p.xmt.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xnmos.xin_n.xmt.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xnmos.xin_p.xmt.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 20n 40u uic

* tail currents and errors over the last 5 us
let tn0 = abs(@m.xdut.xin_n.xmt.msky130_fd_pr__nfet_g5v0d10v5[id])
let tp0 = abs(@m.xdut.xin_p.xmt.msky130_fd_pr__pfet_g5v0d10v5[id])
let tn1 = abs(@m.xpmos.xin_n.xmt.msky130_fd_pr__nfet_g5v0d10v5[id])
let tp1 = abs(@m.xpmos.xin_p.xmt.msky130_fd_pr__pfet_g5v0d10v5[id])
let tn2 = abs(@m.xnmos.xin_n.xmt.msky130_fd_pr__nfet_g5v0d10v5[id])
let tp2 = abs(@m.xnmos.xin_p.xmt.msky130_fd_pr__pfet_g5v0d10v5[id])
meas tran tail_n_normal avg tn0 from=35u to=40u
meas tran tail_p_normal avg tp0 from=35u to=40u
meas tran tail_n_pmos_only avg tn1 from=35u to=40u
meas tran tail_p_pmos_only avg tp1 from=35u to=40u
meas tran tail_n_nmos_only avg tn2 from=35u to=40u
meas tran tail_p_nmos_only avg tp2 from=35u to=40u
let err1 = abs(v(out1) - v(inp))
let err2 = abs(v(out2) - v(inp))
meas tran err_pmos_only max err1 from=35u to=40u
meas tran err_nmos_only max err2 from=35u to=40u

* disabled tail as a share of normal, working tail change, worst of both modes
* max() leaves the figure unset when either mode's device is missing, where an if would quietly keep the other.
let off_n = 100 * tail_n_pmos_only / tail_n_normal
let off_p = 100 * tail_p_nmos_only / tail_p_normal
let off_worst = max(off_n, off_p)
let keep_p = 100 * abs(tail_p_pmos_only - tail_p_normal) / tail_p_normal
let keep_n = 100 * abs(tail_n_nmos_only - tail_n_normal) / tail_n_normal
let keep_worst = max(keep_p, keep_n)
let err_worst = 1000 * max(err_pmos_only, err_nmos_only)
echo "disabled_tail_pct = $&off_worst"
echo "working_tail_change_pct = $&keep_worst"
echo "mode_error_mv = $&err_worst"
.endc
.end
