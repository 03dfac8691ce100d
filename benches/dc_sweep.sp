courail DC error across the input range
.include build/netlist/courail_estimated.spice

* supplies
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vref_supply ref_supply 0 {vdd}

* reference current, clamped in case the iref pin is open
iref ref_supply iref 10u
dref_clamp iref ref_supply clamp

* Is is held fixed over temperature, because with n this small it would grow by decades at 125 C
.model clamp d(n=0.05 xti=0 eg=0)

* test-mode inputs low, monitor output pulled up
rn_off n_off 0 1k
rp_off p_off 0 1k
rbias_monitor bias_monitor 0 1k
rbias_out ibias_out ref_supply 100k

* The input ramps slowly instead of stepping in .dc. signoff runs ngspice in HSPICE-compatibility mode, where
* .dc solves the whole operating point from scratch at every point, and with the core extracted a 10 mV
* sweep took 11 minutes. At 0.115 V/ms the lag of the slowest loop adds under 10 uV.
vin in_source 0 pwl(0 0.2 40m {vdd - 0.2})
rin in_source inp 50

xdut vdd 0 inp out out iref vdd_logic n_off p_off bias_monitor ibias_out courail

* ADC input
vmid mid 0 {vdd/2}
cload out mid 20p
rload out mid 10k

.control
save v(out) v(inp)
tran 20u 40m 0 20u

let error_mv = (v(out) - v(inp))*1000
let error_span_mv = vecmax(error_mv) - vecmin(error_mv)
echo "error_span_mv = $&error_span_mv"
.endc
.end
