courail recovery from an input held at each rail, normal mode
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

* normal mode, monitor output pulled up
rn_off n_off 0 1k
rp_off p_off 0 1k
rbias_monitor bias_monitor 0 1k
rbias_out ibias_out ref_supply 100k

* Each level 0.5 V inside a rail is first reached on a slow ramp, so the output's value there before the
* overload carries the sample's own offset. Then the input steps to the rail for 5 us and back (100 ns edges).
vin in_source 0 pwl(0 {vdd/2} 2u {vdd/2} 4u {vdd - 0.5} 7u {vdd - 0.5} 7.1u {vdd} 12u {vdd}
+ 12.1u {vdd - 0.5} 17.2u {vdd - 0.5} 21.2u 0.5 24u 0.5 24.1u 0 29u 0 29.1u 0.5 34.1u 0.5)
rin in_source inp 50

xdut vdd 0 inp out out iref vdd_logic n_off p_off bias_monitor ibias_out courail

* ADC input
vmid mid 0 {vdd/2}
cload out mid 20p
rload out mid 10k

.control
save v(out) v(inp)
tran 10n 34.2u 0 20n

* output 5 us after each overload ends, against its value at the same input before
meas tran top_before find v(out) at=7u
meas tran top_after find v(out) at=17.1u
meas tran bottom_before find v(out) at=24u
meas tran bottom_after find v(out) at=34.1u
meas tran top_input find v(inp) at=7u
meas tran bottom_input find v(inp) at=24u
let top_error_mv = abs(top_after - top_before)*1000
let bottom_error_mv = abs(bottom_after - bottom_before)*1000

* An output that had not reached its input before the overload, open or already stuck, counts as the whole
* 0.5 V back from the rail.
if abs(top_before - top_input) > 20m
  let top_error_mv = 500
end
if abs(bottom_before - bottom_input) > 20m
  let bottom_error_mv = 500
end
let error_mv = max(top_error_mv, bottom_error_mv)

echo "top_error_mv = $&top_error_mv"
echo "bottom_error_mv = $&bottom_error_mv"
echo "error_mv = $&error_mv"
.endc
.end
