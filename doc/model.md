# Verilog-A model

`model/courail.va` is a behavioural model of courail for system simulation. It is a two-stage Miller
amplifier with the same eleven ports as the top cell, so a testbench can swap `cells/courail.spice` for the
model without other changes. `make model` compiles it with OpenVAF into `build/model/courail.osdi`, which
ngspice loads with `osdi` (or `pre_osdi`) and instantiates as an N device inside a `courail` subcircuit.

The model is continuous-time only. It uses no cross, timer, transition, idtmod or absdelay, because OpenVAF
compiles them wrongly, and the 1.8 V test inputs act through tanh functions instead of events.

## Equations

Each input pair is a transconductor whose share follows the input level (inp against vss):

```
share_n = 0.5*(1 + tanh((v_inp - on_n)/width_n))          NMOS pair, on above on_n
share_p = 0.5*(1 - tanh((v_inp - off_p)/width_p))         PMOS pair, off above off_p
i_n = share_n*isat_n*tanh(gm_n*(v_inp - v_inn + offset_n)/isat_n)
i_p = share_p*isat_p*tanh(gm_p*(v_inp - v_inn + offset_p)/isat_p)
```

So each pair's small-signal Gm is `gm*share`, and its largest output current is `isat*share`, which sets the
slew rate `isat/c_miller`. The sum drives an internal gate node with `r_first` and `c_first` to vss and
`c_miller` to out. The output stage sinks `i_out_max*tanh(gm_out*v_gate/i_out_max)` from out, has the
conductance `g_out` to mid-supply and `c_out` to vss, and is held off the rails by a soft clamp of slope
`g_rail` that starts `rail_gap` from each rail. The dominant pole is `1/(2*pi*r_first*gm_out*R_load*c_miller)`
and the second lies near `gm_out/(2*pi*(C_load + c_out))`, as in any Miller amplifier.

A test mode is asserted only while vdd_logic is above `logic_supply_min` and its input is above half of
vdd_logic. n_off removes the NMOS share and p_off the PMOS share, and a request for both removes neither, as
mode_switches does. bias_monitor sinks `i_monitor` at ibias_out. Noise is input-referred per pair
(`white_n`, `flicker_n`, `white_p`, `flicker_p`) and enters as a current at the gate node scaled by each
pair's Gm, so where both pairs conduct their noise is weighted by their Gm.

## Parameters and where they come from

The model bench (`python3 model/bench.py`, bench `model` in `signoff/courail.toml`) sets every parameter below
from block simulations at the corner it runs at. The core blocks are the extracted layouts and the others
their schematics, as in the rest of the sign-off.

| Parameter | Unit | Block simulation |
|---|---|---|
| gm_n, gm_p | S | input_n and input_p alone, folding nodes held at the amplifier's operating point, 10 uA tail reference. AC Gm at vdd/2, divided by the share there |
| on_n, width_n, off_p, width_p | V | the same blocks, Gm from +-0.5 mV of differential input over a DC sweep of the input level (0 to vdd, 50 mV steps). The 50 % point gives on_n or off_p, and the 10 to 90 % span gives the width |
| offset_n, offset_p | V | the same blocks, zero crossing of the output current at 3.5 V (NMOS) and 1.5 V (PMOS), the levels of the offset benches |
| isat_n, isat_p | A | the same blocks, output current at +-1 V of differential input |
| white_n, flicker_n, white_p, flicker_p | V^2/Hz, V^2 | `.noise` of the same blocks at vdd/2, 1 Hz to 1 MHz, fitted as white + flicker/f |
| c_miller | F | output_stage alone, gates and folding nodes held at the operating point, out driven: the current into both folding nodes |
| gm_out, g_out, c_out, c_first | S, S, F, F | the same block: out current with both gates driven together, and out and gate admittances |
| r_first | Ohm | the amplifier with out held at its operating point (loop open, bias unchanged): gate swing per volt of input at 0.1 Hz, divided by the pairs' Gm |

The operating point itself (out, both gates and the four folding nodes) comes from a DC run of the
transistor amplifier as a buffer at mid-supply. The remaining parameters (i_out_max, rail_gap, g_rail,
i_quiescent, r_iref, the logic and monitor settings) are fixed defaults in the model file, and no bench sets
them.

The bench then runs `benches/loop.sp` at mid-supply twice, once on the transistors and once on the model,
reads both loop gains and prints `ugbw_error_pct`, the difference of the two unity-gain frequencies. No
parameter is taken from either loop.

## Agreement with the transistors

Figures of `signoff sim --out build/signoff/model-CORNER signoff/courail.toml model --corner CORNER` on commit
c297d2f (2026-12-24), for typical, slow and fast (the row's own conditions, -40 C and 125 C), with the core
extracted.

| Figure | typical, -40 C | typical, 125 C | slow, -40 C | slow, 125 C | fast, -40 C | fast, 125 C |
|---|---|---|---|---|---|---|
| NMOS pair Gm at vdd/2 (uS) | 546.7 | 414.4 | 497.3 | 382.6 | 609.0 | 453.1 |
| PMOS pair Gm at vdd/2 (uS) | 488.3 | 403.7 | 459.9 | 381.2 | 527.1 | 432.7 |
| NMOS pair half on (V) | 1.21 | 1.05 | 1.28 | 1.12 | 1.14 | 0.97 |
| PMOS pair half off (V) | 3.85 | 4.12 | 3.32 | 3.60 | 4.39 | 4.66 |
| Miller capacitance (pF) | 21.82 | 21.82 | 24.48 | 24.48 | 19.29 | 19.29 |
| Output stage gm (mS) | 3.83 | 2.85 | 2.68 | 2.16 | 5.38 | 3.79 |
| Second pole, gm_out over 20 pF (MHz) | 30.2 | 22.5 | 21.1 | 17.0 | 42.4 | 29.9 |
| DC gain (dB) | 88.8 | 80.9 | 88.9 | 80.2 | 89.3 | 82.2 |
| Slew rate (V/us) | 9.4 | 9.7 | 8.3 | 8.5 | 10.9 | 11.1 |
| NMOS pair input noise at 10 kHz (nV/rtHz) | 10.5 | 14.7 | 10.8 | 15.1 | 10.1 | 14.2 |
| PMOS pair input noise at 10 kHz (nV/rtHz) | 7.3 | 9.9 | 7.2 | 9.9 | 7.1 | 9.6 |
| UGBW, transistors (MHz) | 6.923 | 5.520 | 5.814 | 4.670 | 8.493 | 6.717 |
| UGBW, model (MHz) | 7.253 | 5.668 | 6.000 | 4.729 | 8.995 | 6.935 |
| UGBW error (%), limit 10 | 4.76 | 2.67 | 3.20 | 1.27 | 5.91 | 3.24 |
| Phase margin, transistors (deg) | 67.3 | 67.4 | 69.8 | 69.8 | 65.1 | 65.3 |
| Phase margin, model (deg) | 62.1 | 60.9 | 55.5 | 56.4 | 66.6 | 64.6 |

The pairs' systematic offsets are below 0.16 mV. The bench was not run with mismatch samples, because the row
has none.

The error is largest at fast, where the crossing is highest. We expect the poles that the model leaves out
(the folding nodes and the class-AB control) to matter most there, but no run has separated them. The model's
phase margin is not judged; it lies up to 14 degrees below the transistors' at slow and within 7 degrees at
typical and fast.

Note that the pairs' turning points from the block sweeps lie further apart than the first-cut estimate of
the architecture (NMOS on near 1.7 V and PMOS off near 2.8 V at slow, cold). At slow, -40 C the NMOS pair
reaches half its Gm at 1.25 V and the PMOS pair falls to half at 3.33 V, so the model takes these values.

## Records

`make model-records` runs `model/records.py` through `model/records.toml` at typical (5 V, 27 C). It sets the
model with the same block simulations as the bench and writes its results into `build/model/records/`. The
figures below come from that command on commit c297d2f (2026-12-24), with the core extracted.

| Record | File | Result |
|---|---|---|
| DC error, input 0 to 5 V in 1 mV steps (5001 points) | dc_error.csv | span 0.436 mV from 0.2 V to 4.8 V, +3.62 mV at 0 V and -3.43 mV at 5 V |
| Input noise, 1 Hz to 1 MHz, input at mid-supply | noise.csv | 348 nV/rtHz at 1 Hz, 110 at 10 Hz, 6.97 at 10 kHz |
| Step sequence through the three modes, 100 us | steps.csv, steps_settling.csv | every 1 V and 2 V step settles to 1 mV within 0.24 us (normal), 0.40 us (NMOS-only) and 0.62 us (PMOS-only, the 2 V step), overshoot at most 0.45 % |

The sequence holds each level for 10 us: 2, 3, 2 V in normal mode, 3, 4, 3 V in NMOS-only mode, 1, 2, 1 V in
PMOS-only mode (entered with a 2 V fall from 3 V), then 2.5 V in normal mode. The mode inputs switch with the
input edge through 1 kOhm.

The same command runs the project's own benches at typical on the model and on the transistors side by side
(`benches.csv`):

| Bench and figure | Model | Transistors |
|---|---|---|
| step_normal, rising settle (us) | 0.180 | 0.225 |
| step_normal, falling settle (us) | 0.180 | 0.205 |
| step_normal, overshoot (%) | 0.53 | 5.18 |
| step_n_only, rising settle (us) | 0.370 | 0.285 |
| step_n_only, falling settle (us) | 0.370 | 0.355 |
| step_n_only, overshoot (%) | 0.0000 | 0.49 |
| step_p_only, rising settle (us) | 0.390 | 0.370 |
| step_p_only, falling settle (us) | 0.390 | 0.330 |
| step_p_only, overshoot (%) | 0.0000 | 0.003 |
| dc_sweep, error span (mV) | 0.442 | 0.212 |
| noise at mid-supply, 10 kHz (nV/rtHz) | 6.97 | 10.06 |
| noise at mid-supply, 10 Hz (nV/rtHz) | 110 | 142 |

The test-mode benches load their mode through the register in Icarus, and the records fail if a mode never
loads.

## Known differences

These are misses of the model against the transistors, measured in the records above and not met:

- The model settles at a different pace. In normal mode both steps take 14 to 25 % longer on the transistors
  (0.205 and 0.225 us against 0.180 us). In the test modes the model is 4 to 30 % slower, and its rising and
  falling steps take the same time, since its slew comes from the pairs' tail currents alone and is the same
  both ways.
- The model's steps overshoot by 0.5 % at most, against 5.2 % on the transistors in normal mode, since it has
  only two poles. Its phase margin is 5 to 7 degrees below the transistors' at typical, up to 14 below at slow
  and within 2 at fast.
- The model's input noise is 31 % low at 10 kHz and 23 % low at 10 Hz, because it carries only the noise of
  the input blocks. The summing stage's mirror, sources and degeneration resistors, which give from two fifths
  to more than two thirds of the noise where one pair works alone (note "What the noise contributions
  showed"), are not in it.
- The model's DC error span is twice the transistors' (0.44 against 0.21 mV), and near the rails (3.6 mV at
  0 V and 3.4 mV at vdd) it comes from the model's default rail clamp, which no block simulation sets.

## Planted fault

`tests/faults/single_unit_miller_cap.patch` builds CCn in output_stage from one MIM unit instead of six. Its
`[[fault]]` entry fails `spec:overshoot_normal_high`: in run 9 (`signoff run signoff/courail.toml` on commit
c297d2f) the patched copy gave 29.6 % at fast, 125 C against the row's 10 (5.6 % on the clean circuit). The
model bench has not been run on the patched copy of the present circuit. On an earlier circuit (commit
ab1c002, four units a capacitor and CCn from one) it read the smaller capacitor (8.75 against 13.12 pF at fast)
and its UGBW error rose from 6.0 to 13.6 %: with the capacitors unequal, the model's summed Miller capacitance no
longer predicts the crossing, so the model bench fails its own row on such a copy as well.
