* level_shifter stand-in for the bench tests: known delay each way, known supply currents

.subckt level_shifter vdd vss vdd_logic in out out_b
.param shift_rise_tau=30n
.param shift_fall_tau=12n
.param shift_stuck_low=0
.param shift_stuck_high=0
.param shift_idd_high=2u
.param shift_idd_low=0.5u
.param shift_ilogic=0.1u

* State follows the input through a first-order lag, slower one way than the other. Without vdd_logic it
* rests low, the normal-mode state.
btarget target vss v = shift_stuck_high
+ + (1 - shift_stuck_low - shift_stuck_high)/(1 + exp(-(v(in,vss) - v(vdd_logic,vss)/2)/0.01))
+ /(1 + exp(-(v(vdd_logic,vss) - 0.5)/0.02))
bcharge vss state i = (v(target,vss) - v(state,vss))
+ *(v(target,vss) > v(state,vss) ? 1p/shift_rise_tau : 1p/shift_fall_tau)
cstate state vss 1p
rstate state vss 1T noisy=0

* out crosses vdd/2 as the state crosses 0.5. Its edge spans several ns, because the bench interpolates
* between time points up to 2 ns apart.
bout out vss v = v(vdd,vss)/(1 + exp(-(v(state,vss) - 0.5)/0.04))
bout_b out_b vss v = v(vdd,vss) - v(out,vss)

* supply currents
bidd vdd vss i = shift_idd_low + (shift_idd_high - shift_idd_low)*v(state,vss)
ilogic vdd_logic vss {shift_ilogic}
.ends level_shifter
