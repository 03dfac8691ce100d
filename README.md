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

Every figure below is from the schematic (transistor level, estimated wire loads, no layout yet), from the
whole `signoff run signoff/courail.toml` that `.ci/run` made in a clean clone of commit 5c6e165 on 2026-12-22, which ended SIGNOFF OPEN. The
worst case is over the typical, slow and fast corners at -40 C and 125 C, as the rows define them.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Unity-gain bandwidth | at least 2 MHz | 2.85 MHz | slow, input 0.5 V below vdd, 125 C |
| Phase margin | at least 55 deg | 60.5 deg | fast, mid-supply, 125 C |
| DC error span, 0.2 V to vdd - 0.2 V | at most 3 mV | 0.88 mV | fast, 125 C |
| Settling, 1 V step, normal mode | at most 2 us | 0.38 us | typical, -40 C |
| Settling, NMOS-only mode | at most 2 us | 0.55 us | slow, 125 C |
| Settling, PMOS-only mode | at most 2 us | 0.63 us | slow, -40 C |
| Input noise at 10 kHz | at most 30 nV/rtHz | 29.5 nV/rtHz | slow, input 0.5 V below vdd, 125 C |
| Offset sigma, NMOS pair (30 samples) | at most 2.5 mV | 1.86 mV | typical |
| Offset sigma, PMOS pair (30 samples) | at most 2.5 mV | 1.84 mV | typical |
| Quiescent supply current | at most 800 uA | 507 uA | typical, 5 V, 27 C |
| Tracking error over a rail-to-rail ramp | at most 10 mV | 2.5 mV | typical, 125 C |
| Start-up in every supply order | at most 20 us | 11.0 us | fast, input 0.5 V below vdd, -40 C |
| Output distance from the rails (stretch) | at most 50 mV | 16.5 mV | fast, 125 C |
| Input noise at 10 Hz (stretch, not met) | at most 300 nV/rtHz | 421 nV/rtHz | fast, input 0.5 V below vdd, 125 C |

The Verilog-A model, the test-mode register, the tester procedure and the layouts are not built yet, so their
rows are open. `signoff/pending` lists every open row and part with its reason, and the datasheet will follow.

## Use

```
make              # netlists the leaves, draws the layouts and runs the main benches at typical
make test         # what CI runs: every configuration in signoff/ through signoff run, then the bench tests
make layout-png   # pictures of the drawn blocks in doc/layout, with $PYTHON_EXE (it needs the klayout module)
make offsets-200  # offset sigma of each pair over 200 mismatch samples at typical, outside CI
```

The project needs the `signoff` command, ngspice, xschem, Magic and the SKY130 PDK under `$PDK_ROOT`
(`sky130A`), plus Python with pytest for the bench tests. Only a run whose last line is SIGNOFF PASS is
signed off. Until every part is built the verdict is SIGNOFF OPEN, and `make test` prints the pending list.
`.ci/run` installs what CI needs and then runs `make test`, which prints its own wall time. That clean-clone run took 222 s on 8 cores.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one xschem schematic and symbol a leaf, and the hand-written top `courail.spice` |
| `benches/` | one ngspice deck a bench |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `tests/` | measurement tests, their stand-in circuits in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review, and notes on each design failure met |
