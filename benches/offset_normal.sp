courail offset in normal mode, input 0.5 V and vdd - 0.5 V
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

* normal mode, both test-mode inputs low, monitor output pulled up
rn_off n_off 0 1k
rp_off p_off 0 1k
rbias_monitor bias_monitor 0 1k
rbias_out ibias_out ref_supply 100k

* 0.5 V for 20 us, where only the PMOS pair works, then a 4 us ramp to vdd - 0.5 V, where only the NMOS pair
* works, held for 20 us
vin in_source 0 pwl(0 0.5 20u 0.5 24u {vdd - 0.5} 44u {vdd - 0.5})
rin in_source inp 50

xdut vdd 0 inp out out iref vdd_logic n_off p_off bias_monitor ibias_out courail

* ADC input
vmid mid 0 {vdd/2}
cload out mid 20p
rload out mid 10k

.control
save v(out) v(inp)

* A transient lets the level shifters settle into their mode, which an operating point alone may not.
tran 20n 44u 0 50n
linearize v(out) v(inp)

* the last 2 us of each level
let low_late = time ge 18u & time le 20u
let high_late = time ge 42u
let offset_low_mv = mean((v(out) - v(inp))*low_late)/mean(low_late)*1000
let offset_high_mv = mean((v(out) - v(inp))*high_late)/mean(high_late)*1000

* An output more than 100 mV off prints no figure. The rows are sigmas over samples, and an output stuck at the
* same wrong level in every sample would pass them.
if abs(offset_low_mv) < 100
  echo "offset_low_mv = $&offset_low_mv"
end
if abs(offset_high_mv) < 100
  echo "offset_high_mv = $&offset_high_mv"
end
.endc
.end
