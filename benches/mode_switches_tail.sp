courail mode_switches disabled tail current, block alone

vdd vdd 0 {vdd}

* n_off asserted on the first copy, no test mode on the second, every control through 10 kOhm
vhigh high 0 {vdd}
rn_off_h_off high n_off_h_off 10k
rn_off_hb_off 0 n_off_hb_off 10k
rn_off_h_on 0 n_off_h_on 10k
rn_off_hb_on high n_off_hb_on 10k
rp_off_h 0 p_off_h 10k
rp_off_hb high p_off_hb 10k
rmonitor_h 0 monitor_h 10k
rmonitor_hb high monitor_hb 10k

* tail references: 10 uA into a diode at the size of input_n's MT0
iref_off vdd itail_n_off 10u
vsense_off itail_n_off diode_off 0
xdiode_off diode_off diode_off 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
iref_on vdd itail_n_on 10u
vsense_on itail_n_on diode_on 0
xdiode_on diode_on diode_on 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1

* PMOS tail node and monitor path at fixed levels
vitail_p_off itail_p_off 0 {vdd - 1}
vitail_p_on itail_p_on 0 {vdd - 1}
vimon_off imon_off 0 1.5
vimon_on imon_on 0 1.5
vibias_off ibias_off 0 1
vibias_on ibias_on 0 1

xoff vdd 0 n_off_h_off n_off_hb_off p_off_h p_off_hb monitor_h monitor_hb itail_n_off itail_p_off imon_off
+ ibias_off n_kill_off mode_switches
xon vdd 0 n_off_h_on n_off_hb_on p_off_h p_off_hb monitor_h monitor_hb itail_n_on itail_p_on imon_on
+ ibias_on n_kill_on mode_switches

.control
save vsense_off#branch vsense_on#branch
op
let diode_off_na = vsense_off#branch*1e9
let diode_on_ua = vsense_on#branch*1e6
let disabled_tail_pct = 100*vsense_off#branch/vsense_on#branch
echo "diode_off_na = $&diode_off_na"
echo "diode_on_ua = $&diode_on_ua"
echo "disabled_tail_pct = $&disabled_tail_pct"
.endc
.end
