* courail operating point: cascode headroom and output quiescent current
.include build/netlist/courail_output_sense.spice

.csparam vddc = {vdd}

* supplies
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vrefsup refsup 0 {vdd}

* Input shared by the three copies, with no source resistance. A test-mode copy cannot follow near its dead rail,
* and its load current through a resistance would move the input of the other two.
vin inp 0 {vdd/2}

* normal mode
iref0 refsup iref0 10u
xdut vdd 0 inp out0 out0 iref0 vdd_logic n0 p0 m0 ibias0 vdd_out0 vss_out0
+ courail_output_sense
vsense_p0 vdd vdd_out0 0
vsense_n0 vss_out0 0 0
rn0 n0 0 1k
rp0 p0 0 1k
rm0 m0 0 1k
* the load returns to the input, so both output currents are quiescent
rl0 out0 inp 10k
cl0 out0 0 20p

* PMOS-only mode
iref1 refsup iref1 10u
xpmos vdd 0 inp out1 out1 iref1 vdd_logic n1 p1 m1 ibias1 vdd_out1 vss_out1
+ courail_output_sense
vsense_p1 vdd vdd_out1 0
vsense_n1 vss_out1 0 0
rn1 n1 vdd_logic 1k
rp1 p1 0 1k
rm1 m1 0 1k
rl1 out1 inp 10k
cl1 out1 0 20p

* NMOS-only mode
iref2 refsup iref2 10u
xnmos vdd 0 inp out2 out2 iref2 vdd_logic n2 p2 m2 ibias2 vdd_out2 vss_out2
+ courail_output_sense
vsense_p2 vdd vdd_out2 0
vsense_n2 vss_out2 0 0
rn2 n2 0 1k
rp2 p2 vdd_logic 1k
rm2 m2 0 1k
rl2 out2 inp 10k
cl2 out2 0 20p

.control
save all

* mid-supply
let vmid = vddc / 2
alter vin dc = vmid
op
* Vds of the output-branch cascodes from the summing stage's port nets, which stay readable once it is drawn
let vds_p_mid = v(xdut.fold_top_b) - v(xdut.gate_p)
let vds_n_mid = v(xdut.gate_n) - v(xdut.fold_bot_b)
let ip_mid = abs(vsense_p0#branch)
let in_mid = abs(vsense_n0#branch)
let iq_mid = (ip_mid + in_mid) / 2
set iq_mid = "$&iq_mid"
set ip_mid = "$&ip_mid"
set in_mid = "$&in_mid"
set vds_p_mid = "$&vds_p_mid"
set vds_n_mid = "$&vds_n_mid"

* vdd - 0.5 V
let vhigh = vddc - 0.5
alter vin dc = vhigh
op
let vds_p_high = v(xdut.fold_top_b) - v(xdut.gate_p)
let vds_n_high = v(xdut.gate_n) - v(xdut.fold_bot_b)
let ip_high = abs(vsense_p0#branch)
let in_high = abs(vsense_n0#branch)
set ip_high = "$&ip_high"
set in_high = "$&in_high"
set vds_p_high = "$&vds_p_high"
set vds_n_high = "$&vds_n_high"

* quiescent current over the input range and in the test modes, on a slow ramp for the reason in dc_sweep.sp
let vtop = vddc - 0.2
alter @vin[pwl] = [ 0 0.2 40m $&vtop ]
tran 20u 40m 0 20u
let iq0 = (abs(vsense_p0#branch) + abs(vsense_n0#branch)) / 2
let iq1 = (abs(vsense_p1#branch) + abs(vsense_n1#branch)) / 2
let iq2 = (abs(vsense_p2#branch) + abs(vsense_n2#branch)) / 2
let dev0 = 100 * abs(iq0 - $iq_mid) / $iq_mid
meas tran dev_normal max dev0
* each test mode where its pair works: PMOS-only at 1.5 V, NMOS-only at 3.5 V
meas tran iq_pmos_only find iq1 when v(inp)=1.5
meas tran iq_nmos_only find iq2 when v(inp)=3.5
let dev_pmos = 100 * abs(iq_pmos_only - $iq_mid) / $iq_mid
let dev_nmos = 100 * abs(iq_nmos_only - $iq_mid) / $iq_mid
* max() and min() leave a figure unset when either input is missing, where an if would keep the other
let dev_test = max(dev_pmos, dev_nmos)
let cas_p = 1000 * min($vds_p_mid, $vds_p_high)
let cas_n = 1000 * min($vds_n_mid, $vds_n_high)
let ip_mid_ua = 1e6 * $ip_mid
let in_mid_ua = 1e6 * $in_mid
let ip_high_ua = 1e6 * $ip_high
let in_high_ua = 1e6 * $in_high
echo "cascode_p_vds_mv = $&cas_p"
echo "cascode_n_vds_mv = $&cas_n"
echo "iout_p_mid_ua = $&ip_mid_ua"
echo "iout_n_mid_ua = $&in_mid_ua"
echo "iout_p_high_ua = $&ip_high_ua"
echo "iout_n_high_ua = $&in_high_ua"
echo "iq_deviation_pct = $&dev_normal"
echo "iq_test_mode_deviation_pct = $&dev_test"
.endc
.end
