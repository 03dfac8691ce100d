level_shifter testbench
.include build/netlist/level_shifter.spice

* supplies
* vdd ramps up with in low, so out_rest_v is the state the latch powers up in.
vdd vdd 0 pwl(0 0 1u {vdd})
vlogic vdd_logic 0 {vdd_logic}

* mode input, high from 2 us to 4 us
vdrive drive 0 pulse(0 {vdd_logic} 2u 1n 1n 2u 100u)
rdrive drive in 1k

x1 vdd 0 vdd_logic in out out_b level_shifter

* mode_switches gate inputs and wiring
cout out 0 10f
coutb out_b 0 10f

.control
save v(vdd) v(in) v(out) v(out_b) i(vdd) i(vlogic)
tran 0.1n 6u 0 2n
linearize v(vdd) v(in) v(out) v(out_b) i(vdd) i(vlogic)
let step = time[1] - time[0]
let rise_start = floor(2u / step)
let fall_start = floor(4u / step)
let phase_end = floor(6u / step) - 1
let in_window = floor(20n / step)

* states and supply current at the end of each phase
let half_vdd = v(vdd)[rise_start - 100] / 2
let half_logic = vecmax(v(in)) / 2
let out_rest_v = v(out)[rise_start - 100]
let out_high_v = v(out)[fall_start - 100]
let outb_low_v = v(out_b)[fall_start - 100]
let out_low_v = v(out)[phase_end - 100]
let outb_high_v = v(out_b)[phase_end - 100]
let settle = floor(1u / step)
let idd_test_ua = -mean(i(vdd)[fall_start - settle, fall_start - 1]) * 1e6
let idd_normal_ua = -mean(i(vdd)[phase_end - settle, phase_end]) * 1e6
let ilogic_test_ua = -mean(i(vlogic)[fall_start - settle, fall_start - 1]) * 1e6
let ilogic_normal_ua = -mean(i(vlogic)[phase_end - settle, phase_end]) * 1e6

* Each delay is the time out spends on the wrong side of vdd/2 within its 2 us phase, less the
* input's own crossing, so a flip that never happens reads as the whole phase, not as a failed measure.
let out_low = v(out) lt half_vdd
let out_high = v(out) gt half_vdd
let in_low = v(in) lt half_logic
let in_high = v(in) gt half_logic
let span = out_low[rise_start, fall_start - 1]
let lag = in_low[rise_start, rise_start + in_window - 1]
let rise_delay_ns = (mean(span) * length(span) - mean(lag) * length(lag)) * step * 1e9
let span = out_high[fall_start, phase_end]
let lag = in_high[fall_start, fall_start + in_window - 1]
let fall_delay_ns = (mean(span) * length(span) - mean(lag) * length(lag)) * step * 1e9
if out_high_v < half_vdd
  let rise_delay_ns = 2000
  let fall_delay_ns = 2000
end

echo "rise_delay_ns = $&rise_delay_ns"
echo "fall_delay_ns = $&fall_delay_ns"
echo "out_rest_v = $&out_rest_v"
echo "out_high_v = $&out_high_v"
echo "outb_low_v = $&outb_low_v"
echo "out_low_v = $&out_low_v"
echo "outb_high_v = $&outb_high_v"
echo "idd_test_ua = $&idd_test_ua"
echo "idd_normal_ua = $&idd_normal_ua"
echo "ilogic_test_ua = $&ilogic_test_ua"
echo "ilogic_normal_ua = $&ilogic_normal_ua"
.endc
.end
