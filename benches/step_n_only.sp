courail 1 V step settling, NMOS-only mode, 3 V to 4 V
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

* NMOS pair alone, p_off set through the register
* The register and its tester run in Icarus. Its 1.8 V outputs drive the mode pins through 1 kOhm, as a logic
* gate would, and the power-on reset is pulsed, because a reset held low from time 0 gives Icarus no edge.
vreset reset_source 0 pwl(0 {vdd_logic} 100n {vdd_logic} 101n 0 300n 0 301n {vdd_logic})
vtest_clk test_clk_source 0 pulse(0 {vdd_logic} 500n 5n 5n 45n 100n 60)
.model logic_in adc_bridge(in_low={vdd_logic/2} in_high={vdd_logic/2})
.model logic_out dac_bridge(out_low=0 out_high={vdd_logic} t_rise=1n t_fall=1n)
.model mode_register d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/step_n_only.vvp"]
ainputs [reset_source test_clk_source] [reset_n test_clk] logic_in
aregister [reset_n test_clk] [n_off_d p_off_d monitor_d test_sdo_d readback_ok_d] mode_register
aoutputs [n_off_d p_off_d monitor_d readback_ok_d] [n_off_drive p_off_drive monitor_drive readback_ok] logic_out
rn_off n_off_drive n_off 1k
rp_off p_off_drive p_off 1k
rbias_monitor monitor_drive bias_monitor 1k
rreadback_ok readback_ok 0 100k
rbias_out ibias_out ref_supply 100k

* rising edge at 20 us, falling at 30 us, 10 ns each
vin in_source 0 pwl(0 3 20u 3 20.01u 4 30u 4 30.01u 3 40u 3)
rin in_source inp 50

xdut vdd 0 inp out out iref vdd_logic n_off p_off bias_monitor ibias_out courail

* ADC input
vmid mid 0 {vdd/2}
cload out mid 20p
rload out mid 10k

.control
save v(out) v(inp) v(vdd_logic) v(n_off) v(p_off) v(bias_monitor) v(readback_ok)
tran 5n 40u 0 10n
linearize v(out) v(inp) v(vdd_logic) v(n_off) v(p_off) v(bias_monitor) v(readback_ok)

* final values from the last microsecond before the next edge
let rise_late = time ge 29u & time lt 30u
let fall_late = time ge 39u
let rise_final = mean(v(out)*rise_late)/mean(rise_late)
let fall_final = mean(v(out)*fall_late)/mean(fall_late)
let rise_input = mean(v(inp)*rise_late)/mean(rise_late)
let fall_input = mean(v(inp)*fall_late)/mean(fall_late)

* last exit from 1 mV, timed from each edge's midpoint
let rise_window = time ge 20.005u & time lt 30u
let fall_window = time ge 30.005u
let rise_out = rise_window & (abs(v(out) - rise_final) gt 1m)
let fall_out = fall_window & (abs(v(out) - fall_final) gt 1m)
let settle_rise_us = (vecmax(time*rise_out) - 20.005u)*1e6
let settle_fall_us = (vecmax(time*fall_out) - 30.005u)*1e6

* An output that never reached its input has no settling point, so it takes the whole hold time.
if abs(rise_final - rise_input) > 20m | settle_rise_us < 0
  let settle_rise_us = 10
end
if abs(fall_final - fall_input) > 20m | settle_fall_us < 0
  let settle_fall_us = 10
end

let settle_us = max(settle_rise_us, settle_fall_us)

* overshoot past each final value, in percent of the input step
let step = rise_input - fall_input
let rise_peak = vecmax(v(out) - 100*(1 - rise_window))
let fall_dip = vecmin(v(out) + 100*(1 - fall_window))
let overshoot_rise_pct = 100*(rise_peak - rise_final)/step
let overshoot_fall_pct = 100*(fall_final - fall_dip)/step

* An output that never reached its input would read about zero here, and pass, so it counts as the whole step.
if abs(rise_final - rise_input) > 20m
  let overshoot_rise_pct = 100
end
if abs(fall_final - fall_input) > 20m
  let overshoot_fall_pct = 100
end

let overshoot_pct = max(overshoot_rise_pct, overshoot_fall_pct)

* A mode that never loaded leaves both pairs on, and the step would still settle, so it fails both figures.
let before_step = time ge 19u & time lt 20u
let mode_set_v = mean(v(p_off)*before_step)/mean(before_step)
let mode_clear_v = mean(v(n_off)*before_step)/mean(before_step)
let monitor_v = mean(v(bias_monitor)*before_step)/mean(before_step)
let readback_v = mean(v(readback_ok)*before_step)/mean(before_step)
let logic_v = mean(v(vdd_logic)*before_step)/mean(before_step)
let mode_loaded = 0
if mode_set_v > 0.9*logic_v & mode_clear_v < 0.1*logic_v & monitor_v < 0.1*logic_v & readback_v > 0.9*logic_v
  let mode_loaded = 1
end
if mode_loaded = 0
  let settle_us = 10
  let overshoot_pct = 100
end

echo "mode_loaded = $&mode_loaded"
echo "settle_rise_us = $&settle_rise_us"
echo "settle_fall_us = $&settle_fall_us"
echo "settle_us = $&settle_us"
echo "overshoot_rise_pct = $&overshoot_rise_pct"
echo "overshoot_fall_pct = $&overshoot_fall_pct"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
