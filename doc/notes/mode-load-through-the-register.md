# Mode load through the register in the step benches

## Symptom
The first run of step_n_only with the register in d_cosim kept n_off, p_off and bias_monitor unknown, although
the frames went out and test_sdo toggled. In the bench tests, a few runs whose register program sat in a folder
with capitals in its name stopped in the transient and never returned.

## Cause
The reset source was low from time 0, so Icarus saw no falling edge on reset_n and the register's
asynchronous reset never ran. Its state only became known at the first frame end, and the mode outputs stayed
unknown. The second case comes from ngspice, which lowers the case of the whole deck, the quoted sim_args path
of d_cosim too. The program then cannot be opened, the co-simulator reports no ports, and ngspice sometimes
waits forever in the transient instead of stopping.

## Fix
The benches pulse the power-on reset (high, low from 100 to 300 ns, then high), as the chip's reset does
after the 1.8 V supply comes up. The register programs live in build/logic with lower-case names, and the
bench tests keep their own programs in lower-case folders. The project must therefore sit in a path without
capitals. A program that cannot be opened either leaves the mode unset, which fails settle_us and
overshoot_pct because each step bench checks the mode pins and the readback before its steps, or makes the
run time out, which signoff counts as a failure.

Runs: `signoff sim signoff/courail.toml step_n_only --corner typical` on the working tree of 2026-12-23
(mode_loaded = 1, 0.505 and 0.585 us), and the same bench with the register compiled for the refused frame
0xC3 (mode_loaded = 0, settle_us = 10, both rows missed).
