# Test-mode register: benches and flow

The register (`logic/test_mode_register.sv`) is judged by two Icarus benches and one run of the stock ORFS
flow on sky130hd. All three are command benches of `signoff/courail.toml` with no corners, and their figures
feed the rows register_bench, register_reset, register_setup_slack, register_hold_slack and
register_route_violations.

## Self-checking bench

`logic/bench/register_tb.sv` drives the register the way the tester does. test_clk runs at 10 MHz, test_select
and test_sdi move 25 ns after a falling edge, and test_sdo is sampled on the rising edges. Beside the register
we keep a behavioural model of the protocol (lock state, refused flag and mode). Every frame's readback is
compared with the model's status byte at the frame's start, and the mode outputs with the model after every
rising edge. A monitor also fails the run if test_sdo moves away from a falling edge.

| Case | What it sends |
|---|---|
| Reset | reset_n pulse, then a 0x00 frame that must read 0xB0 |
| Legal modes | 0xA5, 0x5A, mode frame, 0x00 for each of the six modes, readback 0xB0 or the mode |
| Both pairs off | 0xC3 and 0xC7 after the keys, mode kept, readback 0xB8 or the old mode |
| Reversed keys | 0x5A, 0xA5, 0xC1 |
| Reads between the keys | 0x00 after the first key, and 0x00 after the second (readback 0xA0 or the mode) |
| Wrong lengths | 7, 9 and 16 clocks as first key, second key and mode frame |
| Reset in a frame | reset_n low inside the mode frame, the first key and a 16-clock frame |
| Random | 3000 frames from seed 20240611, mostly 8 clocks, biased to keys and mode prefixes |

The 7-clock first key follows a 0xFF frame, so the register's shift register then holds 0xA5 and only the
clock count can refuse it. Readback bits after the eighth clock of a long frame are not defined by the
protocol and are not judged.

The refused flag is cleared only by an applied mode frame, and the keys leave it alone. A read between the
second key and the mode frame therefore gives 0xA0 or the mode only when the flag was clear before the keys,
and 0xA8 or the mode after an earlier refusal. The first version of the bench sent that read straight after a
refused sequence and expected 0xA0. That sequence stays in with 0xA8, and a second one applies a mode first
and reads 0xA0.

## Reset test

`logic/bench/register_reset_tb.sv` holds test_clk at 0 or at 1, asserts reset_n without any clock edge and
counts the outputs (test_sdo, n_off, p_off, bias_monitor) that are X, Z or not at their reset value, both with
reset_n low and after its release. It then reads the status byte with one 0x00 frame, which must be 0xB0. The
run starts from Icarus's power-up X in every flip-flop, and `logic/bench/run.sh` runs it twice so that this
start is seen with test_clk at 0 and at 1. After that, 66 cases start from X or random flip-flop levels.
Icarus refuses X in the enum of the lock state, so in those cases the lock state takes one of its three values
and the unused code 2'd3 is never set.

## Flow

`logic/flow/run.sh` runs `make finish` of ORFS with `logic/flow/config.mk` as DESIGN_CONFIG and its own work
folder, then `logic/flow/flow_figures.py` reads the per-corner slack that `logic/flow/corner_slack.tcl` writes
in the final report step and the route step's violation count. Both corners share the platform's one RCX
extraction.

| Setting | Value |
|---|---|
| Slow corner | sky130_fd_sc_hd__ss_100C_1v60 |
| Fast corner | sky130_fd_sc_hd__ff_n40C_1v95 |
| test_clk | 100 ns, 0.5 ns uncertainty |
| Inputs (reset_n, test_select, test_sdi) | 5 to 30 ns after the falling edge |
| Outputs | 20 ns setup and 2 ns hold at the rising edge, 50 fF |
| Derate | 0.95 early, 1.05 late |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.2 ns, 0.5 ns |
| Die, core | 90 x 90 um, 70 x 70 um |

Results of `logic/flow/run.sh` on commit c882623, 110 s wall time on one core:

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow | 14.36 ns (test_select to refused) | 1.62 ns |
| fast | 17.71 ns | 0.198 ns (sdo_shift[5] to sdo_shift[6], falling edge) |

The routed design has 243 standard cells and no detailed-route violations. The setup figure is set by the
tester's 30 ns input delay from the falling edge, which leaves 20 ns to the rising edge.
