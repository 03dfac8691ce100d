courail quiescent current of the vdd pin, output at mid-supply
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

vin in_source 0 {vdd/2}
rin in_source inp 50

xdut vdd 0 inp out out iref vdd_logic n_off p_off bias_monitor ibias_out courail

* ADC input
vmid mid 0 {vdd/2}
cload out mid 20p
rload out mid 10k

.control
save i(vdd)
tran 20n 20u 0 50n
linearize i(vdd)

let quiet = time ge 15u
let idd_ua = -mean(i(vdd)*quiet)/mean(quiet)*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
