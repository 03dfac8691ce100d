courail 1 V steps, normal mode, 2 V to 3 V, 0.5 V to 1.5 V and 3.5 V to 4.5 V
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

* Middle step rising at 10 us and falling at 20 us, low step at 40 and 50 us, high step at 70 and 80 us, 10 ns
* edges. The input moves between the steps on 2 us ramps, which the output follows without slewing.
vin in_source 0 pwl(0 2 10u 2 10.01u 3 20u 3 20.01u 2 30u 2 32u 0.5 40u 0.5 40.01u 1.5 50u 1.5 50.01u 0.5
+ 60u 0.5 62u 3.5 70u 3.5 70.01u 4.5 80u 4.5 80.01u 3.5 90u 3.5)
rin in_source inp 50

xdut vdd 0 inp out out iref vdd_logic n_off p_off bias_monitor ibias_out courail

* ADC input
vmid mid 0 {vdd/2}
cload out mid 20p
rload out mid 10k

.control
save v(out) v(inp)
tran 5n 90u 0 10n
linearize v(out) v(inp)

* rising edge times of the middle, low and high steps; each falling edge follows 10 us later
compose edges values 10u 40u 70u
let settle = vector(3)
let overshoot = vector(3)
let k = 0
while k < 3
  let rise_edge = edges[k] + 5n
  let fall_edge = edges[k] + 10u + 5n

  * final values from the last microsecond before the next edge
  let rise_late = time ge (edges[k] + 9u) & time lt (edges[k] + 10u)
  let fall_late = time ge (edges[k] + 19u) & time lt (edges[k] + 20u)
  let rise_final = mean(v(out)*rise_late)/mean(rise_late)
  let fall_final = mean(v(out)*fall_late)/mean(fall_late)
  let rise_input = mean(v(inp)*rise_late)/mean(rise_late)
  let fall_input = mean(v(inp)*fall_late)/mean(fall_late)

  * last exit from 1 mV, timed from each edge's midpoint
  let rise_window = time ge rise_edge & time lt (edges[k] + 10u)
  let fall_window = time ge fall_edge & time lt (edges[k] + 20u)
  let rise_out = rise_window & (abs(v(out) - rise_final) gt 1m)
  let fall_out = fall_window & (abs(v(out) - fall_final) gt 1m)
  let settle_rise_us = (vecmax(time*rise_out) - rise_edge)*1e6
  let settle_fall_us = (vecmax(time*fall_out) - fall_edge)*1e6

  * An output that never reached its input has no settling point, so it takes the whole hold time.
  if abs(rise_final - rise_input) > 20m | settle_rise_us < 0
    let settle_rise_us = 10
  end
  if abs(fall_final - fall_input) > 20m | settle_fall_us < 0
    let settle_fall_us = 10
  end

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

  let settle[k] = max(settle_rise_us, settle_fall_us)
  let overshoot[k] = max(overshoot_rise_pct, overshoot_fall_pct)
  if k = 0
    echo "settle_rise_us = $&settle_rise_us"
    echo "settle_fall_us = $&settle_fall_us"
    echo "overshoot_rise_pct = $&overshoot_rise_pct"
    echo "overshoot_fall_pct = $&overshoot_fall_pct"
  end
  let k = k + 1
end

let settle_us = settle[0]
let overshoot_pct = overshoot[0]
let settle_low_us = settle[1]
let overshoot_low_pct = overshoot[1]
let settle_high_us = settle[2]
let overshoot_high_pct = overshoot[2]
echo "settle_us = $&settle_us"
echo "overshoot_pct = $&overshoot_pct"
echo "settle_low_us = $&settle_low_us"
echo "overshoot_low_pct = $&overshoot_low_pct"
echo "settle_high_us = $&settle_high_us"
echo "overshoot_high_pct = $&overshoot_high_pct"
.endc
.end
