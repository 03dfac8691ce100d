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

The figures below come from the whole `signoff run signoff/courail.toml` of commit c6fdee7 on 2026-12-23
(run 5). In that run the core (input_n, input_p and summing_stage) is simulated from its extracted layout
(capacitance only) and the other five leaves from their schematics, so every transistor figure is "core
extracted, other blocks schematic". The worst case is over the typical, slow and fast corners at -40 C and
125 C, as the rows define them. The datasheet (`doc/datasheet.md`) has every row with its typical value,
margin and source.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Unity-gain bandwidth | at least 2 MHz | 2.71 MHz | slow, input 0.5 V below vdd, 125 C |
| Phase margin | at least 55 deg | 64.8 deg | fast, mid-supply, 125 C |
| DC error span, 0.2 V to vdd - 0.2 V | at most 3 mV | 0.86 mV | fast, 125 C |
| Settling, 1 V step, normal mode | at most 2 us | 0.20 us | slow, 125 C |
| Settling, NMOS-only mode (mode loaded through the register) | at most 2 us | 0.35 us | slow, -40 C |
| Settling, PMOS-only mode (mode loaded through the register) | at most 2 us | 0.38 us | slow, 125 C |
| Input noise at 10 kHz | at most 30 nV/rtHz | 28.4 nV/rtHz | slow, input 0.5 V below vdd, 125 C |
| Offset sigma, NMOS pair (30 samples) | at most 2.5 mV | 1.25 mV | typical |
| Offset sigma, PMOS pair (30 samples) | at most 2.5 mV | 1.62 mV | typical |
| Quiescent supply current | at most 800 uA | 511 uA | typical, 5 V, 27 C |
| Tracking error over a rail-to-rail ramp | at most 10 mV | 3.3 mV | typical, 125 C |
| Start-up in every supply order | at most 20 us | 10.9 us | slow, input 0.5 V above vss, -40 C |
| Model unity-gain bandwidth against the transistors | at most 10 % | 3.9 % | fast, -40 C |
| Register bench, failed checks | 0 | 0 | RTL in Icarus |
| Register reset test, unknown outputs | 0 | 0 | RTL in Icarus, test_clk held at 0 and at 1 |
| Register setup and hold slack after routing | at least 0 ns | 14.36 and 0.20 ns | slow and fast Liberty, 5 % derate |
| Register detailed-route violations | 0 | 0 | OpenROAD, sky130_fd_sc_hd |
| Recovery 5 us after the input leaves a rail, every one of 10 mismatch samples (project row) | at most 1 mV | 0.001 mV | every corner, both rails |
| Start-up at vdd - 0.5 V, every one of 10 mismatch samples (project row) | at most 20 us | 10.9 us | typical, -40 C |
| Gain margin (project row) | at least 10 dB | 15.2 dB | fast, input 0.5 V below vdd, 125 C |
| Overshoot of the normal-mode steps 2 to 3 V, 0.5 to 1.5 V and 3.5 to 4.5 V (project rows) | at most 10 % | 4.6, 4.1 and 3.4 % | fast, 125 C |
| Settling of the low and high normal-mode steps (project rows) | at most 2 us | 0.32 and 0.74 us | slow, 125 C |
| Overshoot of the test-mode steps (project rows) | at most 10 % | 2.3 and 0.02 % | NMOS-only and PMOS-only mode |
| Normal-mode offset sigma at 0.5 V and vdd - 0.5 V, 30 samples (project rows) | at most 2.5 mV | 2.02 and 1.22 mV | typical |
| Loop-gain phase at 1 Hz (project row) | within 90 deg of zero | -0.84 deg | slow, input 0.5 V below vdd, -40 C |
| Output distance from the rails (stretch) | at most 50 mV | 26.9 mV | fast, 125 C |
| Input noise at 10 Hz (stretch, not met) | at most 300 nV/rtHz | 421 nV/rtHz | slow, input 0.5 V below vdd, 125 C |

No folding node can collapse: the top summing sources carry 110 uA against the 100 uA NMOS tail, and the bottom
mirror 110 uA at rest, so the output recovers from either rail in every mismatch sample
(`doc/notes/folding-current-redesign.md`). The normal-mode offset at 0.5 V has the thinnest margin (2.02 mV
over 30 samples against 2.5). The 200-sample offsets of the README's earlier runs (1.15 and 1.05 mV on commit
7bbb189) belong to the circuit before this repair; `make offsets-200` has not been run on the new one.

The drawn blocks each pass their own configuration (zero DRC errors in KLayout's deck and Magic's full rules,
an LVS match, and one row on the block alone on its extracted netlist), each SIGNOFF PASS on the circuits
of commit 9e68bb1.

| Block | Area | Own row | Worst, extracted |
|---|---|---|---|
| input_n | 9940 um2 | Gm of the pair at least 202 uS | 272.6 uS (slow, 125 C) |
| input_p | 8059 um2 | Gm of the pair at least 206 uS | 291.3 uS (slow, 125 C) |
| summing_stage | 12634 um2 | output-branch current 45.1 to 78.7 uA | 56.6 to 58.0 uA |

![input_n](doc/layout/input_n.png) ![input_p](doc/layout/input_p.png)
![summing_stage](doc/layout/summing_stage.png)

Each block's shortest bench was run at the crossings of the specification's ranges outside CI (`make
crossings`, commit 9e68bb1, `doc/crossings.rst`). At fast transistors with high passives, 125 C, both
output-branch cascodes miss their headroom rows (120 and 103 mV against 172.5 and 140.1), because the cascode
biases come from fixed resistors; that miss is not mended yet and stands in `signoff/pending`. Every other
figure meets its row there.

Run 5 ended SIGNOFF FAIL on one item only: the planted single-unit Miller capacitor no longer moved the
middle step's overshoot with the core extracted (7.96 % at worst). The fault now aims at the high step's
overshoot, which it takes to 14.2 %, and a `signoff run --only faults` of commit 9e68bb1 caught all four
planted faults: the reference diode left open (bias monitor current), one Miller capacitor built from a
single MIM unit (high step overshoot), the top summing sources drawn with a quarter of their fingers
(middle step overshoot) and a register that takes the keys in either order (register bench). The layout
fault of input_n is caught in that block's own configuration. `signoff/pending` holds the 10 Hz stretch row,
which a chopped input stage would be needed to meet, and the cascode headroom miss at the crossing above.

The Verilog-A model `model/courail.va` is set at each corner from block simulations by the model bench, and
its unity-gain bandwidth at mid-supply is within 3.9 % of the transistors' at every corner and temperature
(run 5). `doc/model.md` has its equations, parameters, long records and known differences. The test-mode
register `logic/test_mode_register.sv` has a self-checking Icarus bench, a reset test and one OpenROAD flow
script (`logic/flow/run.sh`). `doc/tester.md` describes the production tester's procedure, and the datasheet
gives the register map.

## Use

```
make              # netlists the leaves, draws the layouts and runs the main benches at typical
make test         # what CI runs: every configuration in signoff/ through signoff run, then the bench tests
make layout-png   # pictures of the drawn blocks in doc/layout, with $PYTHON_EXE (it needs the klayout module)
make offsets-200  # offset sigma of each pair over 200 mismatch samples at typical, outside CI
make crossings    # each block's shortest bench at the crossings of the specification's ranges, outside CI
make model        # the Verilog-A model, compiled with OpenVAF into build/model/courail.osdi
make model-records  # long records of the model at typical into build/model/records, outside CI
make datasheet-curves  # the datasheet's curves at typical, outside CI (it needs matplotlib)
make datasheet-rows RUN="..."  # the datasheet's table of rows from the last signoff runs, outside CI
```

The project needs the `signoff` command, ngspice, OpenVAF, xschem, Magic, Netgen, KLayout, Icarus Verilog (`iverilog`
and `vvp`), Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, and the SKY130 PDK under `$PDK_ROOT` (`sky130A`),
plus the distribution's Python (`/usr/bin/python3`, 3.11 or later) with its pytest package (`python3-pytest`)
for the tests. Only a run whose last line is SIGNOFF PASS is signed off, and `make test` prints the pending list
after the runs. `.ci/run` installs what CI needs and then runs `make test`, which prints each configuration's
wall time with the share of its planted faults, and its own wall time (the rows, the faults and the tests,
without the build).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one xschem schematic and symbol a leaf, and the hand-written top `courail.spice` |
| `layout/` | one Magic Tcl script a drawn block, and the script that renders the pictures |
| `benches/` | one ngspice deck a bench |
| `model/` | the Verilog-A model, its command bench and readers, and the records script with its configuration |
| `signoff/` | the sign-off configurations (the amplifier and each drawn block), the copy of the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, run outside CI |
| `logic/` | the test-mode register, its Icarus benches and its OpenROAD flow script |
| `tester/` | the production tester's procedure (Python, standard library only) |
| `tests/` | measurement tests, their stand-in circuits in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet with its curves and scripts, the design review, the crossings, the model and tester documents, notes on each design failure met, and the layout pictures |
