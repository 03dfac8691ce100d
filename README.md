# courail

courail is a 5 V rail-to-rail input and output unity-gain buffer on SKY130 for the cell-voltage sensing path
of a battery-management chip. It follows any input from ground to the supply and drives the ADC's sample
capacitor (20 pF in parallel with 10 kOhm to mid-supply). Two complementary input pairs with poly
source-degeneration resistors set the transconductance, a folded-cascode stage adds their currents, and a
floating class-AB control drives a Miller-compensated common-source output. A 1.8 V test interface lets a
production tester turn off either pair and bring the bias current out to a pin.

```
            +--------------------- bias_tree <--- iref (10 uA)
            |     itail_n  itail_p  vbp vbp_cas vbn_cas  iab_p iab_n  imon
            v
  inp ---+--> input_n --fold_top_a/b--> summing_stage --gate_p--> class_ab --> output_stage ---> out
  inn ---+--> input_p --fold_bot_a/b-->               --gate_n-->              (Miller caps to
                                                                                fold_top_b/fold_bot_b)
  n_off, p_off, bias_monitor (1.8 V) --> level_shifter x3 --> mode_switches --> itail_n, itail_p, imon -> ibias_out
```

## Results

The figures below come from the whole `.ci/run` on a clean clone of commit e99523d, 2026-12-24 (run 12), where
every configuration ended SIGNOFF PASS. In `signoff/courail.toml` every leaf is simulated from its extracted layout
(capacitance only), and the estimated wiring between the blocks (`cells/wire_loads.spice`) is added to the top. In
`signoff/macro.toml` the loop, the noise at 10 kHz and the middle normal-mode step are run again on the whole
extracted macro, wiring included. The worst case is over the typical, slow and fast corners at -40 C and 125 C, as
the rows define them. The datasheet (`doc/datasheet.md`) has every row with its typical value, margin and source.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Unity-gain bandwidth | at least 2 MHz | 2.40 MHz (2.40 on the macro) | slow, input 0.5 V above vss, 125 C |
| Phase margin | at least 55 deg | 65.9 deg (65.9 on the macro) | fast, mid-supply, -40 C |
| DC error span, 0.2 V to vdd - 0.2 V | at most 3 mV | 0.22 mV | typical, -40 C |
| Settling, 1 V step, normal mode | at most 2 us | 0.27 us (0.27 on the macro) | slow, 125 C |
| Settling, NMOS-only mode (mode loaded through the register) | at most 2 us | 0.45 us | slow, 125 C |
| Settling, PMOS-only mode (mode loaded through the register) | at most 2 us | 0.49 us | slow, 125 C |
| Input noise at 10 kHz | at most 30 nV/rtHz | 20.5 nV/rtHz (20.5 on the macro) | slow, input 0.5 V below vdd, 125 C |
| Offset sigma, NMOS pair (30 samples) | at most 2.5 mV | 0.68 mV | typical |
| Offset sigma, PMOS pair (30 samples) | at most 2.5 mV | 0.76 mV | typical |
| Quiescent supply current | at most 800 uA | 540 uA | typical, 5 V, 27 C |
| Tracking error over a rail-to-rail ramp | at most 10 mV | 3.2 mV | slow, 125 C |
| Start-up in every supply order | at most 20 us | 11.1 us | fast, input 0.5 V below vdd, 125 C |
| Model unity-gain bandwidth against the transistors | at most 10 % | 5.6 % | fast, -40 C |
| Register bench, failed checks | 0 | 0 | RTL in Icarus |
| Register reset test, unknown outputs | 0 | 0 | RTL in Icarus, test_clk held at 0 and at 1 |
| Register setup and hold slack after routing | at least 0 ns | 14.36 and 0.20 ns | slow and fast Liberty, 5 % derate |
| Register detailed-route violations | 0 | 0 | OpenROAD, sky130_fd_sc_hd |
| Recovery 5 us after the input leaves a rail, every one of 10 mismatch samples (project row) | at most 1 mV | 0.001 mV | every corner, both rails |
| Start-up at vdd - 0.5 V, every one of 10 mismatch samples (project row) | at most 20 us | 11.2 us | fast, -40 C |
| Gain margin (project row) | at least 10 dB | 12.7 dB (12.9 on the macro) | fast, input 0.5 V below vdd, 125 C |
| Overshoot of the normal-mode steps 2 to 3 V, 0.5 to 1.5 V and 3.5 to 4.5 V (project rows) | at most 10 % | 7.0 (7.0 on the macro), 6.6 and 5.2 % | typical, -40 C (the first two); fast, 125 C |
| Settling of the low and high normal-mode steps (project rows) | at most 2 us | 0.39 and 0.74 us | slow, 125 C |
| Overshoot of the test-mode steps (project rows) | at most 10 % | 3.2 and 0.02 % | NMOS-only mode, fast, 125 C; PMOS-only mode, fast, -40 C |
| Normal-mode offset sigma at 0.5 V and vdd - 0.5 V, 30 samples (project rows) | at most 2.5 mV | 0.94 and 0.67 mV | typical |
| Vds of the output-branch PMOS and NMOS cascodes (project rows) | at least 172.5 and 140.1 mV | 273 and 193 mV | slow, 125 C |
| Loop-gain phase at 1 Hz (project row) | within 90 deg of zero | -0.55 deg | slow, input 0.5 V below vdd, -40 C |
| Output distance from the rails (stretch) | at most 50 mV | 24.4 mV | fast, 125 C |
| Input noise at 10 Hz (stretch) | at most 300 nV/rtHz | 281.5 nV/rtHz | slow, input 0.5 V below vdd, 125 C |

The folding stage is meant to keep every folding node out of collapse: the top summing sources carry 110 uA
against the 100 uA NMOS tail, and the bottom mirror 110 uA at rest, so the output recovers from either rail in
every mismatch sample (`doc/notes/folding-current-redesign.md`). A check with every leaf drawn, outside CI, found
that this margin does not hold with mismatch: at 0.5 V below vdd the tail exceeds a top source in 4 to 21 of 30
samples at every corner, and already without mismatch at fast, 125 C
(`doc/notes/fold-top-headroom-with-mismatch.md`). The recovery and start-up rows still pass in every sample, but
the requirement stands in `signoff/pending` until the tail mirror is redesigned. The cascode biases are replicas
of the top sources and the bottom mirror, so the output-branch cascodes keep their headroom when the passives and
transistors move apart (`doc/notes/cascode-headroom-at-fast-high-passives.md`). The flicker noise was taken down
where it is made (`doc/attempts/`, three attempts): both pairs' source resistors at 0.88 kOhm so that their Gm
divides the summing stage's noise, the NMOS pair at twice its gate area in fingers of 50 um, the bottom mirror at a
W/L that keeps it saturated at the bottom of the range (`doc/notes/bottom-mirror-headroom-at-low-input.md`), and
six Miller units in place of four to hold the bandwidth. The summing stage's degeneration resistors are each two
units of twice the length in parallel, at the same resistance, since they made two thirds of the normal-mode offset
at 0.5 V (`make offset-breakdown`, `doc/notes/offset-by-device.md`). Over 200 samples (`make offsets-200` on commit
bacce5a, core extracted) the offset sigmas are 0.74 mV (NMOS pair), 0.90 mV (PMOS pair), and 0.99 and 0.73 mV in
normal mode at 0.5 V and vdd - 0.5 V.

Every leaf is drawn and passes its own configuration (zero DRC errors in KLayout's deck and Magic's full rules, an
LVS match, and one row on the block alone on its extracted netlist), each SIGNOFF PASS in run 12.

| Block | Area | Own row | Worst, extracted |
|---|---|---|---|
| input_n | 19496 um2 | Gm of the pair at least 302 uS | 382.7 uS (slow, 125 C) |
| input_p | 8059 um2 | Gm of the pair at least 306 uS | 381.4 uS (slow, 125 C) |
| summing_stage | 16586 um2 | output-branch current 45.1 to 78.7 uA | 56.3 to 57.3 uA (fast, -40 and 125 C) |
| output_stage | 15916 um2 | each Miller capacitor 9.64 to 15.2 pF | 10.15 to 12.74 pF (fast and slow) |
| class_ab | 2611 um2 | output quiescent current it sets, 50 to 365 uA | 74.7 to 172.2 uA (slow, -40 C and fast, 125 C) |
| bias_tree | 12046 um2 | itail_n into input_n's tail reference, 6.4 to 10.18 uA | 9.44 to 9.94 uA (slow, -40 C and fast, 125 C) |
| level_shifter | 748 um2 | rise delay at most 100 ns | 12.8 ns (slow, 125 C) |
| mode_switches | 863 um2 | disabled tail at most 1 % of normal | 0.0009 % (fast, 125 C) |
| courail (macro) | 144672 um2 | loop, noise at 10 kHz and middle step on the whole extracted macro | as in the table above |

The macro (`layout/courail.tcl`) places the eight leaves and joins them with named straight straps, with no
router. It is 548 by 264 um. The core sits in the middle, the output stage with its Miller capacitors on the out
side, class_ab and bias_tree beside the summing stage, and the three level shifters with mode_switches along the
top edge under the 1.8 V pins. vss and vdd enter as metal5 straps along the bottom and top edges, and the output
stage takes its own straps from the pins. The macro's configuration matches its layout against the top and every
leaf, checks its LEF abstract (`lef/courail.lef`, which `make layout` writes, held equal to the one just built)
and meets the specification's loop, noise and step limits on the whole extracted macro. The datasheet has its pin
table.

![courail](doc/layout/courail.png)

![input_n](doc/layout/input_n.png) ![input_p](doc/layout/input_p.png) ![summing_stage](doc/layout/summing_stage.png)
![output_stage](doc/layout/output_stage.png) ![class_ab](doc/layout/class_ab.png) ![bias_tree](doc/layout/bias_tree.png)
![level_shifter](doc/layout/level_shifter.png) ![mode_switches](doc/layout/mode_switches.png)

Each block's shortest bench was run at the crossings of the specification's ranges outside CI (`make
crossings`, commit bacce5a, with the core drawn and the other leaves from their schematics, `doc/crossings.rst`),
and every figure met its row there. The thinnest margins were the NMOS cascode's Vds at fast transistors with high
passives, 125 C (152.3 mV against 140.1), the output quiescent current's spread at the same crossing, -40 C
(26.8 % against 30), and the normal-mode overshoot there (8.7 % against 10). The crossings were not run again with
every leaf drawn.

Run 12 caught every planted fault. In the amplifier's configuration (152 s of its 1450 s): the reference diode
left open (bias monitor current), one Miller capacitor built from a single MIM unit (high step overshoot), the top
summing sources drawn with a quarter of their fingers (low step overshoot) and a register that takes the keys in
either order (register bench). The circuit faults in drawn blocks patch the schematic and the layout alike. The
open reference diode also fails bias_tree's own row, input_n's shorted resistors and a CCn unit tabbed to
fold_top_b fail LVS in those blocks' configurations, and a strap left out of the macro's assembly fails the
macro's LVS. The whole of `.ci/run` of run 12 took 1496 s on a clean clone with an empty HOME, with every
configuration and the bench tests running at once (`make test`'s wall time 1450 s). On a machine about 1.6 times
slower, the same commit's `make test` took 2468 s, over 30 minutes (note on CI time with every leaf drawn).
`signoff/pending` lists what is not met or not built: the bias tree's NMOS mirror, drawn at its schematic widths
instead of in unit devices (`doc/notes/bias-mirror-unit-width.md`), the folding nodes' margin with mismatch, a CI
deck on the compiled model for each mode's step, offset and noise, and the chopped mode.

The Verilog-A model `model/courail.va` is set at each corner from block simulations by the model bench, and
its unity-gain bandwidth at mid-supply is within 5.6 % of the transistors' at every corner and temperature
(run 12, every leaf extracted). `doc/model.md` has its equations, parameters, long records and known differences. The test-mode
register `logic/test_mode_register.sv` has a self-checking Icarus bench, a reset test and one OpenROAD flow
script (`logic/flow/run.sh`). `doc/tester.md` describes the production tester's procedure, and the datasheet
gives the register map.

## Use

```
make              # netlists the leaves, draws the layouts and runs the main benches at typical
make test         # what CI runs: every configuration in signoff/ through signoff run, and the bench tests, at once
make views        # the macro's GDS, LEF, extracted netlist and compiled model in build/views
make layout-png   # pictures of the drawn blocks and the macro in doc/layout, with $PYTHON_EXE (it needs the klayout module)
make offsets-200  # offset sigma of each pair over 200 mismatch samples at typical, outside CI
make offset-breakdown  # the normal-mode offset's sigma by device at typical on the schematic, outside CI
make crossings    # each block's shortest bench at the crossings of the specification's ranges, outside CI
make model        # the Verilog-A model, compiled with OpenVAF into build/model/courail.osdi
make model-records  # long records of the model at typical into build/model/records, outside CI
make datasheet-curves  # the datasheet's curves, outside CI, with $PYTHON_EXE (it needs matplotlib)
make datasheet-rows RUN="..."  # the datasheet's table of rows from the last signoff runs, outside CI
```

The project needs the `signoff` command, ngspice, OpenVAF, xschem, Magic, Netgen, KLayout, Icarus Verilog (`iverilog`
and `vvp`), Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, and the SKY130 PDK under `$PDK_ROOT` (`sky130A`),
plus the distribution's Python (`/usr/bin/python3`, 3.11 or later) with its pytest package (`python3-pytest`)
for the tests. Only a run whose last line is SIGNOFF PASS is signed off, and `make test` prints the pending list
after the runs. `.ci/run` installs what CI needs and then runs `make test`, which runs every configuration and the
bench tests at once, then prints each configuration's log with its wall time and the share of its planted faults,
and its own wall time (the rows, the faults and the tests, without the build).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one xschem schematic and symbol a leaf, the hand-written top `courail.spice` and the estimated wiring between the blocks |
| `layout/` | one Magic Tcl script a drawn leaf, the macro's assembly script `courail.tcl`, and the script that renders the pictures |
| `lef/` | the macro's LEF abstract, written by `make layout` (Magic's `lef write` in `layout/courail.tcl`) and checked equal to the built one by the macro configuration |
| `benches/` | one ngspice deck a bench |
| `model/` | the Verilog-A model, its command bench and readers, and the records script with its configuration |
| `signoff/` | the sign-off configurations (the amplifier, the macro and each leaf), the copy of the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, run outside CI |
| `logic/` | the test-mode register, its Icarus benches and its OpenROAD flow script |
| `tester/` | the production tester's procedure (Python, standard library only) |
| `tests/` | measurement tests, their stand-in circuits in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet with its curves and scripts, the design review, the crossings, the model and tester documents, notes on each design failure met, and the layout pictures |
