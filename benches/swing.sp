courail output swing into 10 kOhm to mid-supply
.include build/netlist/courail_estimated.spice

* supplies
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vref_supply ref_supply 0 {vdd}

* Is is held fixed over temperature, because with n this small it would grow by decades at 125 C
.model clamp d(n=0.05 xti=0 eg=0)

* input at ground, output pulled to the low rail
iref_low ref_supply iref_low 10u
dref_clamp_low iref_low ref_supply clamp
rn_off_low n_off_low 0 1k
rp_off_low p_off_low 0 1k
rbias_monitor_low bias_monitor_low 0 1k
rbias_out_low ibias_out_low ref_supply 100k
vin_low in_low 0 0
rin_low in_low inp_low 50
xlow vdd 0 inp_low out_low out_low iref_low vdd_logic n_off_low p_off_low bias_monitor_low ibias_out_low
+ courail

* input at vdd, output pulled to the high rail
iref_high ref_supply iref_high 10u
dref_clamp_high iref_high ref_supply clamp
rn_off_high n_off_high 0 1k
rp_off_high p_off_high 0 1k
rbias_monitor_high bias_monitor_high 0 1k
rbias_out_high ibias_out_high ref_supply 100k
vin_high in_high 0 {vdd}
rin_high in_high inp_high 50
xhigh vdd 0 inp_high out_high out_high iref_high vdd_logic n_off_high p_off_high bias_monitor_high
+ ibias_out_high courail

* ADC inputs
vmid mid 0 {vdd/2}
cload_low out_low mid 20p
rload_low out_low mid 10k
cload_high out_high mid 20p
rload_high out_high mid 10k

.control
save v(out_low) v(out_high) v(vdd)
tran 20n 20u 0 50n
linearize v(out_low) v(out_high) v(vdd)

let late = time ge 18u
let low_gap = mean(v(out_low)*late)/mean(late)
let high_gap = mean((v(vdd) - v(out_high))*late)/mean(late)
let rail_gap_mv = low_gap*1000
if high_gap > low_gap
  let rail_gap_mv = high_gap*1000
end
echo "rail_gap_mv = $&rail_gap_mv"
.endc
.end
