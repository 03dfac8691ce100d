* courail test modes at mid-supply, where both pairs conduct
.include build/netlist/courail_estimated.spice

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
+ v(xdut.xin_n.sa) v(xdut.xin_n.sb) v(xdut.xin_n.da) v(xdut.xin_n.db) v(xdut.xin_n.tail)
+ v(xdut.xin_p.sa) v(xdut.xin_p.sb) v(xdut.xin_p.tail)
+ v(xpmos.xin_n.sa) v(xpmos.xin_n.sb) v(xpmos.xin_n.da) v(xpmos.xin_n.db) v(xpmos.xin_n.tail)
+ v(xpmos.xin_p.sa) v(xpmos.xin_p.sb) v(xpmos.xin_p.tail)
+ v(xnmos.xin_n.sa) v(xnmos.xin_n.sb) v(xnmos.xin_n.da) v(xnmos.xin_n.db) v(xnmos.xin_n.tail)
+ v(xnmos.xin_p.sa) v(xnmos.xin_p.sb) v(xnmos.xin_p.tail)
tran 20n 40u uic
linearize

* averages over the last 5 us
let late = (time ge 35u)/mean(time ge 35u)

* Pair currents from the drops across the source resistors, each as a ratio to the signal pair's drop in
* normal mode, so the resistor's value cancels. The NMOS steering pair's resistors are the longer ones (Rd
* above Rs), so adding their drops at Rs's scale overstates its current and both figures are upper bounds.
let n_normal = mean((v(xdut.xin_n.sa) + v(xdut.xin_n.sb) - 2*v(xdut.xin_n.tail))*late)
let p_normal = mean((2*v(xdut.xin_p.tail) - v(xdut.xin_p.sa) - v(xdut.xin_p.sb))*late)

* disabled pair, all drops in its own test mode
let n_off = mean((abs(v(xpmos.xin_n.sa) - v(xpmos.xin_n.tail)) + abs(v(xpmos.xin_n.sb) - v(xpmos.xin_n.tail))
+ + abs(v(xpmos.xin_n.da) - v(xpmos.xin_n.tail)) + abs(v(xpmos.xin_n.db) - v(xpmos.xin_n.tail)))*late)
let p_off = mean((abs(v(xnmos.xin_p.tail) - v(xnmos.xin_p.sa)) + abs(v(xnmos.xin_p.tail) - v(xnmos.xin_p.sb)))*late)

* working pair, change of each drop from normal mode
let n_keep = mean((abs(v(xnmos.xin_n.sa) - v(xnmos.xin_n.tail) - v(xdut.xin_n.sa) + v(xdut.xin_n.tail))
+ + abs(v(xnmos.xin_n.sb) - v(xnmos.xin_n.tail) - v(xdut.xin_n.sb) + v(xdut.xin_n.tail))
+ + abs(v(xnmos.xin_n.da) - v(xnmos.xin_n.tail) - v(xdut.xin_n.da) + v(xdut.xin_n.tail))
+ + abs(v(xnmos.xin_n.db) - v(xnmos.xin_n.tail) - v(xdut.xin_n.db) + v(xdut.xin_n.tail)))*late)
let p_keep = mean((abs(v(xpmos.xin_p.sa) - v(xpmos.xin_p.tail) - v(xdut.xin_p.sa) + v(xdut.xin_p.tail))
+ + abs(v(xpmos.xin_p.sb) - v(xpmos.xin_p.tail) - v(xdut.xin_p.sb) + v(xdut.xin_p.tail)))*late)

* output errors
let err_pmos_only = vecmax(abs(v(out1) - v(inp))*(time ge 35u))
let err_nmos_only = vecmax(abs(v(out2) - v(inp))*(time ge 35u))

* disabled tail as a share of normal, working tail change, worst of both modes
* max() leaves the figure unset when either pair's nets are missing, where an if would quietly keep the other.
let off_worst = 100*max(n_off/n_normal, p_off/p_normal)
let keep_worst = 100*max(n_keep/n_normal, p_keep/p_normal)
let err_worst = 1000*max(err_pmos_only, err_nmos_only)
echo "disabled_tail_pct = $&off_worst"
echo "working_tail_change_pct = $&keep_worst"
echo "mode_error_mv = $&err_worst"
.endc
.end
