* input_n stand-in for the Gm bench tests: an ideal transconductor with a known Gm
.param dut_gm=300u
.param dut_idle=50u
.param dut_rin=1T

.subckt input_n vss inp inn itail_n fold_top_a fold_top_b
rtail itail_n vss 100k
rin inp inn {dut_rin}
bfold_a fold_top_a vss i={dut_idle - dut_gm/2*(v(inp) - v(inn))}
bfold_b fold_top_b vss i={dut_idle + dut_gm/2*(v(inp) - v(inn))}
.ends input_n
