* courail stand-in for the bench tests: behavioural buffer with known figures, labelled nets and output devices
* at the real paths

* probe devices
* The PMOS probe holds an n-type level-1 element on purpose, so a gate drive above vss sets either probe's current.
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b
msky130_fd_pr__nfet_g5v0d10v5 d g s b probe_mos l=1u w=10u
.ends sky130_fd_pr__nfet_g5v0d10v5

.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b
msky130_fd_pr__pfet_g5v0d10v5 d g s b probe_mos l=1u w=10u
.ends sky130_fd_pr__pfet_g5v0d10v5

.model probe_mos nmos level=1 vto=0.8 kp=100u lambda=0

* input pairs, as drops across their source resistors for a tail current given in volts (1 V for 1 A)
* The tail sits at vss, so each drop is exact however small.
.subckt pair_n current vss rs=2k rd=7k steer=0
vtail tail vss 0
bsa sa tail v = v(current,vss)*(1 - steer)/2*rs
bsb sb tail v = v(current,vss)*(1 - steer)/2*rs
bda da tail v = v(current,vss)*steer/2*rd
bdb db tail v = v(current,vss)*steer/2*rd
.ends pair_n

.subckt pair_p current vss rs=2k
vtail tail vss 0
bsa tail sa v = v(current,vss)/2*rs
bsb tail sb v = v(current,vss)/2*rs
.ends pair_p

* output devices
.subckt probe_output gate_p_drive gate_n_drive vss
egate_p gate_p vss gate_p_drive vss 1
egate_n gate_n vss gate_n_drive vss 1
vdrain drain vss 2.5
xmop drain gate_p vss vss sky130_fd_pr__pfet_g5v0d10v5
xmon drain gate_n vss vss sky130_fd_pr__nfet_g5v0d10v5
.ends probe_output

* the same output devices seen at their own supply pins, for a bench that reads them in ammeters
.subckt sense_output gate_p_drive gate_n_drive vdd_out vss_out vss
bmop vdd_out drain i = 500u*max(v(gate_p_drive, vss) - 0.8, 0)^2
bmon drain vss_out i = 500u*max(v(gate_n_drive, vss) - 0.8, 0)^2
rdrain drain vss 1k
.ends sense_output

.subckt courail vdd vss inp inn out iref vdd_logic n_off p_off bias_monitor ibias_out

* amplifier: sign, integrator gm for rising and falling error, DC gain, second pole and its value after
* dut_late_after, third pole, corner of three all-pass sections (a stand-in for a delay), gain bump, pair offsets
* and ranges, clip distance from each rail, output resistance (1T for an open output), capacitance on inn
.param dut_polarity=1
.param dut_gm_rise=1m
.param dut_gm_fall=1m
.param dut_cint=20p
.param dut_gain=1e6
.param dut_pole2=1e12
.param dut_pole2_late=1e12
.param dut_late_after=1
.param dut_pole3=1e12
.param dut_allpass=1e12
.param dut_bump=0
.param dut_bump_freq=20Meg
.param dut_bump_q=2
.param dut_vos_n=0
.param dut_vos_p=0
.param dut_pair_n_min=1.3
.param dut_pair_p_headroom=1.3
.param dut_gap_low=10m
.param dut_gap_high=10m
.param dut_rout=1m
.param dut_cin=0

* input ranges: below dut_low_below and above dut_high_above the integrator's gm is scaled and the second pole
* replaced, as a pair that works alone near a rail would (by default no input is in either range)
.param dut_low_below=-1
.param dut_high_above=10
.param dut_gm_scale_low=1
.param dut_gm_scale_high=1
.param dut_pole2_low=1e12
.param dut_pole2_high=1e12

* overload latch: once the input has been within 0.1 V of vdd (or of vss), an input offset of this many volts
* toward that rail, which decays with the time constant dut_latch_tau once the input is back inside
.param dut_latch_top=0
.param dut_latch_bottom=0
.param dut_latch_tau=1

* input noise: white from a series resistor, and a low-frequency part from a resistor behind a pole
.param dut_rnoise=10k
.param dut_rlow=1
.param dut_low_corner=100

* start-up
.param dut_start_delay=1u
.param dut_vdd_min=3
.param dut_iref_min=5u
.param dut_needs_logic=0
.param dut_mode_hold=0

* supplies and the monitor pin
.param dut_idd=300u
.param dut_ilogic=0
.param dut_imon=10u
.param dut_leak_low=0
.param dut_leak_absent=0

* operating point
.param dut_tail=100u
.param dut_off_share_n=0
.param dut_off_share_p=0
.param dut_tail_change_n=0
.param dut_tail_change_p=0
.param dut_steer_n=0
.param dut_iq=200u
.param dut_iq_slope_p=0
.param dut_iq_slope_n=0
.param dut_iq_curve=0
.param dut_iq_change_pmos_only=0
.param dut_iq_change_nmos_only=0
.param dut_cas_p_mid=300m
.param dut_cas_p_high=300m
.param dut_cas_n_mid=300m
.param dut_cas_n_high=300m

* test interface
* With dut_mode_hold = 1 each pair's mode is latched and kept once vdd_logic is lost.
blogic logic_ok vss v = 1/(1 + exp(-(v(vdd_logic,vss) - 1)/0.02))
bn_set n_set vss v = 1/(1 + exp(-(v(n_off,vss) - v(vdd_logic,vss)/2)/0.02))
bp_set p_set vss v = 1/(1 + exp(-(v(p_off,vss) - v(vdd_logic,vss)/2)/0.02))
bn_track vss n_held i = v(logic_ok,vss)*1m*(v(n_set,vss) - v(n_held,vss))
bp_track vss p_held i = v(logic_ok,vss)*1m*(v(p_set,vss) - v(p_held,vss))
cn_held n_held vss 1p
cp_held p_held vss 1p
rn_held n_held vss 1T noisy=0
rp_held p_held vss 1T noisy=0
bn_dis n_dis vss v = v(logic_ok,vss)*v(n_set,vss) + (1 - v(logic_ok,vss))*dut_mode_hold*v(n_held,vss)
bp_dis p_dis vss v = v(logic_ok,vss)*v(p_set,vss) + (1 - v(logic_ok,vss))*dut_mode_hold*v(p_held,vss)
bmon_on mon_on vss v = v(logic_ok,vss)/(1 + exp(-(v(bias_monitor,vss) - v(vdd_logic,vss)/2)/0.02))

* reference current
riref iref iref_sense 100k noisy=0
viref iref_sense vss 0

* Start-up waits for vdd, the reference current and, if asked, vdd_logic. The RC reaches half way
* dut_start_delay after the last of them.
bsupply_ok supply_ok vss v = 1/(1 + exp(-(v(vdd,vss) - dut_vdd_min)/0.01))
biref_ok iref_ok vss v = 1/(1 + exp(-(i(viref) - dut_iref_min)/0.05u))
bready ready vss v = v(supply_ok,vss)*v(iref_ok,vss)*(1 - dut_needs_logic + dut_needs_logic*v(logic_ok,vss))
rstart ready enable {dut_start_delay/(1n*0.693147)} noisy=0
cstart enable vss 1n
bon on vss v = 1/(1 + exp(-(v(enable,vss) - 0.5)/0.0001))

* input noise
rnoise inp inp_noisy {dut_rnoise}
rlow low vss {dut_rlow}
clow low vss {1/(6.283185307*dut_rlow*dut_low_corner)}
eadd inp_sum inp_noisy low vss 1

* pairs share the common-mode range, and a test mode removes one
bweight_n weight_n vss v = (1 - v(n_dis,vss))/(1 + exp(-(v(inp,vss) - dut_pair_n_min)/0.05))
bweight_p weight_p vss v = (1 - v(p_dis,vss))/(1 + exp(-(v(vdd,vss) - dut_pair_p_headroom - v(inp,vss))/0.05))
berror error vss v = dut_polarity*(v(weight_n,vss)*(v(inp_sum,inn) + dut_vos_n + v(latch_offset,vss))
+ + v(weight_p,vss)*(v(inp_sum,inn) + dut_vos_p + v(latch_offset,vss)))/max(v(weight_n,vss) + v(weight_p,vss), 1)

* overload latch: each state charges within about 1 ns while the input is past its threshold, and decays over
* dut_latch_tau after; the offset adds to each pair's
bover_top vss latch_top i = 1m*(1 - v(latch_top,vss))*(0.5 + 0.5*tanh((v(inp,vss) - v(vdd,vss) + 0.1)/0.01))
bover_bottom vss latch_bottom i = 1m*(1 - v(latch_bottom,vss))*(0.5 - 0.5*tanh((v(inp,vss) - 0.1)/0.01))
clatch_top latch_top vss 1p
clatch_bottom latch_bottom vss 1p
rlatch_top latch_top vss {dut_latch_tau/1p} noisy=0
rlatch_bottom latch_bottom vss {dut_latch_tau/1p} noisy=0
blatch_offset latch_offset vss v = dut_latch_top*v(latch_top,vss) - dut_latch_bottom*v(latch_bottom,vss)

* input ranges, as weights from 0 to 1
brange_low range_low vss v = 0.5 - 0.5*tanh((v(inp,vss) - dut_low_below)/0.04)
brange_high range_high vss v = 0.5 + 0.5*tanh((v(inp,vss) - dut_high_above)/0.04)
brange_gm range_gm vss v = 1 + v(range_low,vss)*(dut_gm_scale_low - 1) + v(range_high,vss)*(dut_gm_scale_high - 1)

* integrator, its gm set apart for rising and falling error and scaled in the input ranges
bgm vss x i = v(on,vss)*(v(error,vss) > 0 ? dut_gm_rise : dut_gm_fall)*v(range_gm,vss)*v(error,vss)
rint x vss {dut_gain/dut_gm_rise} noisy=0
cint x vss {dut_cint}
boff x vss i = (1 - v(on,vss))*1m*v(x,vss)
dclamp_high x vdd clamp
dclamp_low vss x clamp
.model clamp d(is=1e-14 n=1)

* second pole, replaced in the input ranges, and third pole
bpole vss y i = 1p*6.283185307*((time < dut_late_after ? dut_pole2 : dut_pole2_late)
+ *(1 - v(range_low,vss) - v(range_high,vss)) + v(range_low,vss)*dut_pole2_low + v(range_high,vss)*dut_pole2_high)
+ *(v(x,vss) - v(y,vss))
cpole y vss 1p
bpole3 vss y3 i = 1p*6.283185307*dut_pole3*(v(y,vss) - v(y3,vss))
cpole3 y3 vss 1p

* three all-pass sections, (1 - s/wa)/(1 + s/wa) each: twice a low-pass less the input
bap_low1 vss ap_low1 i = 1p*6.283185307*dut_allpass*(v(y3,vss) - v(ap_low1,vss))
cap_low1 ap_low1 vss 1p
bap1 ap1 vss v = 2*v(ap_low1,vss) - v(y3,vss)
bap_low2 vss ap_low2 i = 1p*6.283185307*dut_allpass*(v(ap1,vss) - v(ap_low2,vss))
cap_low2 ap_low2 vss 1p
bap2 ap2 vss v = 2*v(ap_low2,vss) - v(ap1,vss)
bap_low3 vss ap_low3 i = 1p*6.283185307*dut_allpass*(v(ap2,vss) - v(ap_low3,vss))
cap_low3 ap_low3 vss 1p
bap3 lagged vss v = 2*v(ap_low3,vss) - v(ap2,vss)

* gain bump: series RLC band-pass, peak gain 1 at dut_bump_freq
ebump bump_drive vss lagged vss 1
lbump bump_drive bump_l {1k*dut_bump_q/(6.283185307*dut_bump_freq)}
cbump bump_l bump {1/(1k*dut_bump_q*6.283185307*dut_bump_freq)}
rbump bump vss 1k noisy=0

* output, clipped short of each rail
bout out_drive vss v = min(max(v(lagged,vss) + dut_bump*v(bump,vss), v(vss) + dut_gap_low), v(vdd,vss) - dut_gap_high)
rout out_drive out {dut_rout} noisy=0
cin inn vss {dut_cin}

* supply currents
iidd vdd vss {dut_idd}
ilogic vdd_logic vss {dut_ilogic}

* monitor pin sinks dut_imon when asserted
bmonitor ibias_out vss i = (v(mon_on,vss)*dut_imon + (1 - v(mon_on,vss))*(v(logic_ok,vss)*dut_leak_low
+ + (1 - v(logic_ok,vss))*dut_leak_absent))*tanh(max(v(ibias_out,vss), 0)/0.1)
* The benches may leave the pin open, and 1 TOhm keeps its node defined at 1.5 pA.
rmonitor_floor ibias_out vss 1T noisy=0

* tail currents in each mode, with dut_steer_n of the NMOS tail in the steering pair
btail_n tail_n vss v = max(dut_tail*(v(n_dis,vss)*dut_off_share_n
+ + (1 - v(n_dis,vss))*(1 + v(p_dis,vss)*dut_tail_change_n)), 1e-18)
btail_p tail_p vss v = max(dut_tail*(v(p_dis,vss)*dut_off_share_p
+ + (1 - v(p_dis,vss))*(1 + v(n_dis,vss)*dut_tail_change_p)), 1e-18)
xin_n tail_n vss pair_n steer={dut_steer_n}
xin_p tail_p vss pair_p

* output-branch cascodes on the summing stage's port nets, Vds interpolated between mid-supply and vdd - 0.5 V
bside side vss v = (v(inp,vss) - v(vdd,vss)/2)/(v(vdd,vss)/2 - 0.5)
bfold_top fold_top_b vss v = v(vdd,vss) - 0.3
bcas_p gate_p fold_top_b v = -(dut_cas_p_mid + (dut_cas_p_high - dut_cas_p_mid)*v(side,vss))
bfold_bot fold_bot_b vss v = 0.3
bcas_n gate_n fold_bot_b v = dut_cas_n_mid + (dut_cas_n_high - dut_cas_n_mid)*v(side,vss)

* output quiescent currents over the input range and in the test modes
bshift shift vss v = v(inp,vss) - v(vdd,vss)/2
bmode_scale mode_scale vss v = 1 + v(n_dis,vss)*dut_iq_change_pmos_only + v(p_dis,vss)*dut_iq_change_nmos_only
bout_p out_p_gate vss v = 0.8 + sqrt(2000*max(dut_iq*v(mode_scale,vss)
+ *(1 + dut_iq_slope_p*v(shift,vss) + dut_iq_curve*v(shift,vss)^2), 1e-18))
bout_n out_n_gate vss v = 0.8 + sqrt(2000*max(dut_iq*v(mode_scale,vss)
+ *(1 + dut_iq_slope_n*v(shift,vss) + dut_iq_curve*v(shift,vss)^2), 1e-18))
xout out_p_gate out_n_gate vss probe_output

.ends courail
