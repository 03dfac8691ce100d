level_shifter rest state with vdd_logic absent
.include build/netlist/level_shifter.spice

* supplies
* vdd powers up while vdd_logic stays at 0, as on a chip whose logic supply is not up yet.
vdd vdd 0 pwl(0 0 1u {vdd})
vlogic vdd_logic 0 0

* mode input held low
vdrive drive 0 0
rdrive drive in 1k

x1 vdd 0 vdd_logic in out out_b level_shifter

* mode_switches gate inputs and wiring
cout out 0 10f
coutb out_b 0 10f

* 10 nA into out once vdd is up, so out must be held low. An undriven out would charge its 10 fF by 3 V.
itest 0 out pwl(0 0 2u 0 2.01u 10n)

.control
save v(out) v(out_b)
tran 2n 5u 0 10n
linearize v(out) v(out_b)

* states over the last microsecond, 3 us after vdd is up
let late = (time ge 4u)/mean(time ge 4u)
let out_rest_v = mean(v(out)*late)
let outb_rest_v = mean(v(out_b)*late)
echo "out_rest_v = $&out_rest_v"
echo "outb_rest_v = $&outb_rest_v"
.endc
.end
