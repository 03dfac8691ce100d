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

The figures below come from the whole `signoff run signoff/courail.toml` of commit 12f48dc on 2026-12-23
(run 4). In that run the core (input_n, input_p and summing_stage) is simulated from its extracted layout
(capacitance only) and the other five leaves from their schematics, so every transistor figure is "core
extracted, other blocks schematic". The worst case is over the typical, slow and fast corners at -40 C and
125 C, as the rows define them. The datasheet (`doc/datasheet.md`) has every row with its typical value,
margin and source.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Unity-gain bandwidth | at least 2 MHz | 2.55 MHz | slow, input 0.5 V below vdd, 125 C |
| Phase margin | at least 55 deg | 62.5 deg | fast, mid-supply, 125 C |
| DC error span, 0.2 V to vdd - 0.2 V | at most 3 mV | 0.88 mV | fast, 125 C |
| Settling, 1 V step, normal mode | at most 2 us | 0.26 us | slow, 125 C |
| Settling, NMOS-only mode (mode loaded through the register) | at most 2 us | 0.68 us | slow, 125 C |
| Settling, PMOS-only mode (mode loaded through the register) | at most 2 us | 0.70 us | slow, 125 C |
| Input noise at 10 kHz | at most 30 nV/rtHz | 26.4 nV/rtHz | slow, input 0.5 V below vdd, 125 C |
| Offset sigma, NMOS pair (30 samples) | at most 2.5 mV | 1.08 mV | typical |
| Offset sigma, PMOS pair (30 samples) | at most 2.5 mV | 1.09 mV | typical |
| Quiescent supply current | at most 800 uA | 484 uA | typical, 5 V, 27 C |
| Tracking error over a rail-to-rail ramp | at most 10 mV | 2.9 mV | fast, 125 C |
| Start-up in every supply order | at most 20 us | 14.7 us | fast, input 0.5 V below vdd, -40 C |
| Model unity-gain bandwidth against the transistors | at most 10 % | 6.0 % | fast, 125 C |
| Register bench, failed checks | 0 | 0 | RTL in Icarus |
| Register reset test, unknown outputs | 0 | 0 | RTL in Icarus, test_clk held at 0 and at 1 |
| Register setup and hold slack after routing | at least 0 ns | 14.36 and 0.20 ns | slow and fast Liberty, 5 % derate |
| Register detailed-route violations | 0 | 0 | OpenROAD, sky130_fd_sc_hd |
| Overshoot of the 1 V steps (project rows) | at most 10 % | 6.3, 5.4 and 6.7 % | normal, NMOS-only and PMOS-only mode |
| Loop-gain phase at 1 Hz (project row) | within 90 deg of zero | -1.05 deg | slow, input 0.5 V below vdd, -40 C |
| Output distance from the rails (stretch) | at most 50 mV | 28.3 mV | fast, 125 C |
| Input noise at 10 Hz (stretch, not met) | at most 300 nV/rtHz | 391 nV/rtHz | slow, input 0.5 V below vdd, 125 C |

Over 200 mismatch samples at typical (`make offsets-200` on commit 7bbb189, whose circuit equals that of
54b2ced) the offset sigma is 1.15 mV for the NMOS pair and 1.05 mV for the PMOS pair with the core extracted,
and 1.11 mV and 1.10 mV with every block from its schematic.

The drawn blocks each pass their own configuration (zero DRC errors in KLayout's deck and Magic's full rules,
an LVS match, and one row on the block alone on its extracted netlist), each SIGNOFF PASS on the circuits
of commit 12f48dc.

| Block | Area | Own row | Worst, extracted |
|---|---|---|---|
| input_n | 9940 um2 | Gm of the pair at least 212 uS | 272.6 uS (slow, 125 C) |
| input_p | 8059 um2 | Gm of the pair at least 206 uS | 291.3 uS (slow, 125 C) |
| summing_stage | 7193 um2 | output-branch current 13.5 to 26.4 uA | 17.8 to 18.5 uA |

![input_n](doc/layout/input_n.png) ![input_p](doc/layout/input_p.png)
![summing_stage](doc/layout/summing_stage.png)

Each block's shortest bench was also run at the crossings of the specification's ranges outside CI, and every
figure meets its row there; `doc/crossings.rst` has the figures.

Run 4 ended SIGNOFF PASS. Its three planted faults were each caught: the reference diode left open (startup),
one Miller capacitor built from a single MIM unit (phase margin) and a register that takes the keys in either
order (register bench). The layout fault of input_n is caught in that block's own configuration.
`signoff/pending` holds only the 10 Hz stretch row, which a chopped input stage would be needed to meet.

The Verilog-A model `model/courail.va` is set at each corner from block simulations by the model bench, and
its unity-gain bandwidth at mid-supply is within 6.0 % of the transistors' at every corner and temperature
(run 4). `doc/model.md` has its equations, parameters, long records and known differences. The test-mode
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
plus Python with pytest for the tests. Only a run whose last line is SIGNOFF PASS is signed off, and `make test`
prints the pending list after the runs.
`.ci/run` installs what CI needs and then runs `make test`, which prints its own wall time (the rows, the faults and the tests, without the build).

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
