* input_p stand-in for the Gm bench tests: an ideal transconductor with a known Gm
.param dut_gm=300u
.param dut_idle=50u
.param dut_rin=1T

.subckt input_p vdd inp inn itail_p fold_bot_a fold_bot_b vss
rtail vdd itail_p 100k
rin inp inn {dut_rin}
bfold_a vdd fold_bot_a i={dut_idle + dut_gm/2*(v(inp) - v(inn))}
bfold_b vdd fold_bot_b i={dut_idle - dut_gm/2*(v(inp) - v(inn))}
.ends input_p
