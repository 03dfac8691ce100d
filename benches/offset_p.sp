courail offset of one input pair, PMOS-only mode, input 1.5 V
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

* PMOS pair alone, n_off high, monitor output pulled up
rn_off n_off vdd_logic 1k
rp_off p_off 0 1k
rbias_monitor bias_monitor 0 1k
rbias_out ibias_out ref_supply 100k

vin in_source 0 1.5
rin in_source inp 50

xdut vdd 0 inp out out iref vdd_logic n_off p_off bias_monitor ibias_out courail

* ADC input
vmid mid 0 {vdd/2}
cload out mid 20p
rload out mid 10k

.control
save v(out) v(inp)

* A transient lets the level shifters settle into their mode, which an operating point alone may not.
tran 20n 20u 0 50n
linearize v(out) v(inp)

let late = time ge 18u
let offset_mv = mean((v(out) - v(inp))*late)/mean(late)*1000

* An output more than 100 mV off prints no figure. The row is a sigma over samples, and an output stuck at the
* same wrong level in every sample would pass it.
if abs(offset_mv) < 100
  echo "offset_mv = $&offset_mv"
end
.endc
.end
