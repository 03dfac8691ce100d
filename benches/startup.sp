courail start-up in four supply and reference orders, and after vdd_logic is lost in a test mode
.include build/netlist/courail_estimated.spice

* KLU solves the five amplifiers' matrix about 30 % faster than the default solver, with the same figures to the
* last printed digit (one run at typical, 125 C, every leaf extracted)
.options klu

* reference supply, present from the start
vref_supply ref_supply 0 {vdd}

* Is is held fixed over temperature, because with n this small it would grow by decades at 125 C
.model clamp d(n=0.05 xti=0 eg=0)

* Each case has its own amplifier, supplies, input and load. The load returns to half of that case's own vdd,
* so it does not drive an unpowered output.

* case a: vdd first, vdd_logic at 5 us
vdd_a vdd_a 0 pwl(0 0 1u {vdd})
vlogic_a vdd_logic_a 0 pwl(0 0 5u 0 6u {vdd_logic})
iref_a ref_supply iref_a 10u
dref_clamp_a iref_a ref_supply clamp
rn_off_a n_off_a 0 1k
rp_off_a p_off_a 0 1k
rbias_monitor_a bias_monitor_a 0 1k
rbias_out_a ibias_out_a vdd_a 100k
vin_a in_source_a 0 {vdd/2 + input_side*(vdd/2 - 0.5)}
rin_a in_source_a inp_a 50
xa vdd_a 0 inp_a out_a out_a iref_a vdd_logic_a n_off_a p_off_a bias_monitor_a
+ ibias_out_a courail
emid_a mid_a 0 vdd_a 0 0.5
cload_a out_a mid_a 20p
rload_a out_a mid_a 10k

* case b: vdd_logic first, vdd at 5 us
vdd_b vdd_b 0 pwl(0 0 5u 0 6u {vdd})
vlogic_b vdd_logic_b 0 pwl(0 0 1u {vdd_logic})
iref_b ref_supply iref_b 10u
dref_clamp_b iref_b ref_supply clamp
rn_off_b n_off_b 0 1k
rp_off_b p_off_b 0 1k
rbias_monitor_b bias_monitor_b 0 1k
rbias_out_b ibias_out_b vdd_b 100k
vin_b in_source_b 0 {vdd/2 + input_side*(vdd/2 - 0.5)}
rin_b in_source_b inp_b 50
xb vdd_b 0 inp_b out_b out_b iref_b vdd_logic_b n_off_b p_off_b bias_monitor_b
+ ibias_out_b courail
emid_b mid_b 0 vdd_b 0 0.5
cload_b out_b mid_b 20p
rload_b out_b mid_b 10k

* case c: vdd_logic never applied
vdd_c vdd_c 0 pwl(0 0 1u {vdd})
vlogic_c vdd_logic_c 0 0
iref_c ref_supply iref_c 10u
dref_clamp_c iref_c ref_supply clamp
rn_off_c n_off_c 0 1k
rp_off_c p_off_c 0 1k
rbias_monitor_c bias_monitor_c 0 1k
rbias_out_c ibias_out_c vdd_c 100k
vin_c in_source_c 0 {vdd/2 + input_side*(vdd/2 - 0.5)}
rin_c in_source_c inp_c 50
xc vdd_c 0 inp_c out_c out_c iref_c vdd_logic_c n_off_c p_off_c bias_monitor_c
+ ibias_out_c courail
emid_c mid_c 0 vdd_c 0 0.5
cload_c out_c mid_c 20p
rload_c out_c mid_c 10k

* case d: iref 10 us late
vdd_d vdd_d 0 pwl(0 0 1u {vdd})
vlogic_d vdd_logic_d 0 pwl(0 0 1u {vdd_logic})
iref_d ref_supply iref_d pwl(0 0 10u 0 10.1u 10u)
dref_clamp_d iref_d ref_supply clamp
rn_off_d n_off_d 0 1k
rp_off_d p_off_d 0 1k
rbias_monitor_d bias_monitor_d 0 1k
rbias_out_d ibias_out_d vdd_d 100k
vin_d in_source_d 0 {vdd/2 + input_side*(vdd/2 - 0.5)}
rin_d in_source_d inp_d 50
xd vdd_d 0 inp_d out_d out_d iref_d vdd_logic_d n_off_d p_off_d bias_monitor_d
+ ibias_out_d courail
emid_d mid_d 0 vdd_d 0 0.5
cload_d out_d mid_d 20p
rload_d out_d mid_d 10k

* case e: vdd and vdd_logic up, a test mode that cannot follow this input, vdd_logic lost at 30 us
* The mode input is tied to vdd_logic through 1 kOhm, as the register's output would be, so it is still high when
* vdd_logic starts to fall and goes down with it. NMOS-only near ground (input_side -1), PMOS-only near vdd (1).
vdd_e vdd_e 0 pwl(0 0 1u {vdd})
vlogic_e vdd_logic_e 0 pwl(0 0 1u {vdd_logic} 30u {vdd_logic} 31u 0)
iref_e ref_supply iref_e 10u
dref_clamp_e iref_e ref_supply clamp
en_mode_e n_mode_e 0 vdd_logic_e 0 {max(input_side, 0)}
ep_mode_e p_mode_e 0 vdd_logic_e 0 {max(-input_side, 0)}
rn_off_e n_off_e n_mode_e 1k
rp_off_e p_off_e p_mode_e 1k
rbias_monitor_e bias_monitor_e 0 1k
rbias_out_e ibias_out_e vdd_e 100k
vin_e in_source_e 0 {vdd/2 + input_side*(vdd/2 - 0.5)}
rin_e in_source_e inp_e 50
xe vdd_e 0 inp_e out_e out_e iref_e vdd_logic_e n_off_e p_off_e bias_monitor_e
+ ibias_out_e courail
emid_e mid_e 0 vdd_e 0 0.5
cload_e out_e mid_e 20p
rload_e out_e mid_e 10k

.control
save v(out_a) v(inp_a) v(out_b) v(inp_b) v(out_c) v(inp_c) v(out_d) v(inp_d) v(out_e) v(inp_e)
tran 20n 60u 0 20n

* last time |out - in| exceeded 10 mV, from the start of that case's vdd ramp
* An output still outside at the end of the run counts as the whole run.
let points = length(time)
let run_us = time[points - 1]*1e6

let miss_a = abs(v(out_a) - v(inp_a)) gt 10m
let settle_us = vecmax(time*miss_a)*1e6
if miss_a[points - 1] = 1
  let settle_us = run_us
end
echo "settle_us = $&settle_us"

let miss_b = abs(v(out_b) - v(inp_b)) gt 10m
let settle_us = (vecmax(time*miss_b) - 5u)*1e6
if miss_b[points - 1] = 1
  let settle_us = run_us
end
echo "settle_us = $&settle_us"

let miss_c = abs(v(out_c) - v(inp_c)) gt 10m
let settle_us = vecmax(time*miss_c)*1e6
if miss_c[points - 1] = 1
  let settle_us = run_us
end
echo "settle_us = $&settle_us"

let miss_d = abs(v(out_d) - v(inp_d)) gt 10m
let settle_us = vecmax(time*miss_d)*1e6
if miss_d[points - 1] = 1
  let settle_us = run_us
end
echo "settle_us = $&settle_us"

* Case e is timed from the start of the vdd_logic fall. An output already within 10 mV then reads 0.
let miss_e = abs(v(out_e) - v(inp_e)) gt 10m
let settle_us = max((vecmax(time*miss_e) - 30u)*1e6, 0)
if miss_e[points - 1] = 1
  let settle_us = run_us
end
echo "settle_us = $&settle_us"
.endc
.end
