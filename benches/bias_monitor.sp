* courail bias monitor pin: sinks 10 uA only while bias_monitor is high
.include build/netlist/courail_estimated.spice

* supplies ramp from zero, so the latches power up as on the chip
vdd vdd 0 pwl(0 0 1u {vdd})
vlogic vdd_logic 0 pwl(0 0 1u {vdd_logic})
vrefsup refsup 0 pwl(0 0 1u {vdd})

vin in 0 {vdd/2}
rin in inp 50
vmid mid 0 {vdd/2}

* the tester holds ibias_out at 1.5 V through 1 kOhm
vtest tester 0 1.5

* bias_monitor high
iref0 refsup iref0 10u
xon vdd 0 inp out0 out0 iref0 vdd_logic n0 p0 m0 pin0 courail
rn0 n0 0 1k
rp0 p0 0 1k
rm0 m0 vdd_logic 1k
rl0 out0 mid 10k
cl0 out0 0 20p
vsense0 tester sense0 0
rpin0 sense0 pin0 1k

* bias_monitor low
iref1 refsup iref1 10u
xoff vdd 0 inp out1 out1 iref1 vdd_logic n1 p1 m1 pin1 courail
rn1 n1 0 1k
rp1 p1 0 1k
rm1 m1 0 1k
rl1 out1 mid 10k
cl1 out1 0 20p
vsense1 tester sense1 0
rpin1 sense1 pin1 1k

* vdd_logic never applied, so every mode input sits at 0 V
iref2 refsup iref2 10u
xnolog vdd 0 inp out2 out2 iref2 nolog n2 p2 m2 pin2 courail
vnolog nolog 0 0
rn2 n2 nolog 1k
rp2 p2 nolog 1k
rm2 m2 nolog 1k
rl2 out2 mid 10k
cl2 out2 0 20p
vsense2 tester sense2 0
rpin2 sense2 pin2 1k

.control
save i(vsense0) i(vsense1) i(vsense2)
tran 20n 40u uic
meas tran i_on avg i(vsense0) from=35u to=40u
meas tran i_low avg i(vsense1) from=35u to=40u
meas tran i_absent avg i(vsense2) from=35u to=40u
let on_ua = 1e6 * i_on
let leak_na = 1e9 * max(abs(i_low), abs(i_absent))
echo "ibias_on_ua = $&on_ua"
echo "ibias_off_na = $&leak_na"
.endc
.end
