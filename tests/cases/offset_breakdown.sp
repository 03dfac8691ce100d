offset breakdown stand-in: one threshold and one resistance whose sensitivities are known exactly
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1
.temp 27
.param ir=100u

* The drain is held at 2.5 V with a fixed current, so the gate moves with the threshold one to one.
idrain 0 d 10u
vref ref 0 2.5
eamp g 0 d ref 1e7
xm1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 mult=1 m=1

* A fixed current through the resistor, so its voltage moves with its resistance.
ir 0 r {ir}
xr1 r 0 0 sky130_fd_pr__res_high_po w=2.85 l=12.33 mult=1 m=1

.control
op
let gate_mv = v(g)*1000
let resistor_mv = v(r)*1000
let sum_mv = gate_mv + resistor_mv
print gate_mv resistor_mv sum_mv
print @r.xr1.rbody[resistance] @r.xr1.rhead[resistance]
.endc
.end
