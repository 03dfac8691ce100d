courail loop gain, double injection between out and inn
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

* input at 0.5 V, mid-supply or vdd - 0.5 V
vin in_source 0 {vdd/2 + input_side*(vdd/2 - 0.5)}
rin in_source inp 50

xdut vdd 0 inp inn out iref vdd_logic n_off p_off bias_monitor ibias_out courail

* loop probe
* The series source keeps the loop closed at DC and leaves the input pairs' gate load on out. The first AC run
* injects through it, the second through the shunt current source.
vprobe out inn dc 0 ac 1
iprobe 0 out dc 0 ac 0

* ADC input
vmid mid 0 {vdd/2}
cload out mid 20p
rload out mid 10k

.control
save v(out) i(vprobe)

* voltage injection
ac dec 50 1 1g
set voltage_run = $curplot

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1 1g

* Loop gain from both runs, after Tian et al., "Striving for small-signal stability". It counts the loading
* on both sides of the break, and is near 0 degrees at low frequency for negative feedback.
let v1 = {$voltage_run}.v(out)
let i1 = {$voltage_run}.i(vprobe)
let v2 = v(out)
let i2 = i(vprobe)
let injection = 2*(i1*v2 - v1*i2) + v1 + i2
let loop_gain = injection/(1 - injection)
* The floor keeps db() defined where the loop gain is exactly zero, as behind an output clipped at a rail.
let gain_db = db(abs(loop_gain) + 1e-30)
let phase_deg = cph(loop_gain)*180/pi
let points = length(gain_db)

* sign of the loop at DC
let phase_1hz_deg = ph(loop_gain[0])*180/pi

* first fall through 0 dB gives the UGBW, worst margin over every fall
let ugbw = 0
let margin = 1000
let k = 0
while k < points - 1
  if gain_db[k] >= 0 & gain_db[k+1] < 0
    let share = gain_db[k]/(gain_db[k] - gain_db[k+1])
    let crossing = frequency[k]*(frequency[k+1]/frequency[k])^share
    let crossing_phase = phase_deg[k] + share*(phase_deg[k+1] - phase_deg[k])
    let crossing_phase = crossing_phase - 360*floor(crossing_phase/360) - 360
    if ugbw = 0
      let ugbw = crossing
    end
    if 180 + crossing_phase < margin
      let margin = 180 + crossing_phase
    end
  end
  let k = k + 1
end

* Gain margin at every crossing of -180 degrees above the UGBW, either way, the smallest kept. Without any
* crossing up to 1 GHz it is read at 1 GHz, which is less than the true margin once the gain falls.
let gain_margin = -gain_db[points - 1]
let k = 0
while k < points - 1
  let wrapped_low = phase_deg[k] - 360*floor(phase_deg[k]/360) - 360
  let wrapped_high = phase_deg[k+1] - 360*floor(phase_deg[k+1]/360) - 360
  let through = ((wrapped_low + 180)*(wrapped_high + 180) le 0) & (abs(wrapped_high - wrapped_low) lt 180)
  let above = (real(frequency[k]) ge real(ugbw)) & (real(ugbw) gt 0)
  if through & above
    let share = (wrapped_low + 180)/(wrapped_low - wrapped_high + 1e-30)
    let crossing_gain = gain_db[k] + share*(gain_db[k+1] - gain_db[k])
    if -crossing_gain < gain_margin
      let gain_margin = -crossing_gain
    end
  end
  let k = k + 1
end

* The crossing phase is wrapped into (-360, 0], so a wrong-sign loop (-270) still fails while a
* loop whose open-loop gain has a low-frequency right-half-plane pole (phase from -180 up to -90,
* stable once closed) is judged at its crossing like any other. phase_1hz_deg flags that sign.
if ugbw = 0
  let ugbw = 0
  let margin = 0
  let gain_margin = 0
end

let ugbw_mhz = real(ugbw)/1e6
let phase_margin_deg = real(margin)
let phase_1hz_deg = real(phase_1hz_deg)
let gain_margin_db = real(gain_margin)
echo "ugbw_mhz = $&ugbw_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
echo "phase_1hz_deg = $&phase_1hz_deg"
echo "gain_margin_db = $&gain_margin_db"
.endc
.end
