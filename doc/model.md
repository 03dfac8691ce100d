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
59bf7cc, for typical, slow and fast (the row's own conditions, -40 C and 125 C). One corner's two runs took
14 s of wall time.

| Figure | typical, -40 C | typical, 125 C | slow, -40 C | slow, 125 C | fast, -40 C | fast, 125 C |
|---|---|---|---|---|---|---|
| NMOS pair Gm at vdd/2 (uS) | 375.8 | 299.8 | 337.2 | 272.6 | 426.0 | 334.2 |
| PMOS pair Gm at vdd/2 (uS) | 370.6 | 313.7 | 342.9 | 291.1 | 407.7 | 342.6 |
| NMOS pair half on (V) | 1.19 | 1.03 | 1.25 | 1.10 | 1.12 | 0.95 |
| PMOS pair half off (V) | 3.86 | 4.14 | 3.33 | 3.61 | 4.40 | 4.68 |
| Miller capacitance (pF) | 14.83 | 14.83 | 16.62 | 16.62 | 13.12 | 13.12 |
| Output stage gm (mS) | 5.50 | 3.82 | 3.83 | 2.89 | 7.62 | 4.97 |
| Second pole, gm_out over 20 pF (MHz) | 43.4 | 30.1 | 30.1 | 22.8 | 60.0 | 39.2 |
| DC gain (dB) | 96.2 | 85.4 | 94.9 | 85.0 | 95.2 | 84.0 |
| Slew rate (V/us) | 13.8 | 14.2 | 12.1 | 12.4 | 15.9 | 16.3 |
| NMOS pair input noise at 10 kHz (nV/rtHz) | 14.9 | 20.2 | 15.3 | 20.6 | 14.4 | 19.6 |
| PMOS pair input noise at 10 kHz (nV/rtHz) | 8.4 | 11.4 | 8.4 | 11.6 | 8.0 | 10.9 |
| UGBW, transistors (MHz) | 7.515 | 6.054 | 6.266 | 5.128 | 9.249 | 7.315 |
| UGBW, model (MHz) | 7.654 | 6.205 | 6.183 | 5.061 | 9.686 | 7.755 |
| UGBW error (%), limit 10 | 1.85 | 2.49 | 1.33 | 1.31 | 4.73 | 6.01 |
| Phase margin, transistors (deg) | 69.2 | 66.3 | 72.9 | 70.0 | 65.4 | 62.5 |
| Phase margin, model (deg) | 72.5 | 69.7 | 68.8 | 67.2 | 74.6 | 71.3 |

The pairs' systematic offsets are below 0.02 mV. The bench was not run with mismatch samples, because the row
has none.

The error is largest at fast, where the crossing is highest. We expect the poles that the model leaves out
(the folding nodes and the class-AB control) to matter most there, but no run has separated them. The model's phase margin is not judged, and it
differs from the transistors' by up to 9 degrees.

Note that the pairs' turning points from the block sweeps lie further apart than the first-cut estimate of
the architecture (NMOS on near 1.7 V and PMOS off near 2.8 V at slow, cold). At slow, -40 C the NMOS pair
reaches half its Gm at 1.25 V and the PMOS pair falls to half at 3.33 V, so the model takes these values.

## Records

`make model-records` runs `model/records.py` through `model/records.toml` at typical (5 V, 27 C). It sets the
model with the same block simulations as the bench and writes its results into `build/model/records/`. The
figures below come from that command on commit 59bf7cc, which took 38 s.

| Record | File | Result |
|---|---|---|
| DC error, input 0 to 5 V in 1 mV steps (5001 points) | dc_error.csv | span 0.255 mV from 0.2 V to 4.8 V, +1.69 mV at 0 V and -1.69 mV at 5 V |
| Input noise, 1 Hz to 1 MHz, input at mid-supply | noise.csv | 500 nV/rtHz at 1 Hz, 158 at 10 Hz, 8.85 at 10 kHz |
| Step sequence through the three modes, 100 us | steps.csv, steps_settling.csv | every 1 V and 2 V step settles to 1 mV within 0.14 us (normal), 0.34 us (NMOS-only) and 0.48 us (PMOS-only, the 2 V step), overshoot below 0.01 % |

The sequence holds each level for 10 us: 2, 3, 2 V in normal mode, 3, 4, 3 V in NMOS-only mode, 1, 2, 1 V in
PMOS-only mode (entered with a 2 V fall from 3 V), then 2.5 V in normal mode. The mode inputs switch with the
input edge through 1 kOhm.

The same command runs the project's own benches at typical on the model and on the transistors side by side
(`benches.csv`):

| Bench and figure | Model | Transistors |
|---|---|---|
| step_normal, rising settle (us) | 0.130 | 0.195 |
| step_normal, falling settle (us) | 0.130 | 0.230 |
| step_normal, overshoot (%) | 0.0002 | 2.89 |
| step_n_only, rising settle (us) | 0.330 | 0.230 |
| step_n_only, falling settle (us) | 0.330 | 0.535 |
| step_n_only, overshoot (%) | 0.0000 | 4.96 |
| step_p_only, rising settle (us) | 0.325 | 0.305 |
| step_p_only, falling settle (us) | 0.325 | 0.480 |
| step_p_only, overshoot (%) | 0.0000 | 0.70 |
| dc_sweep, error span (mV) | 0.260 | 0.274 |
| noise at mid-supply, 10 kHz (nV/rtHz) | 8.85 | 13.06 |
| noise at mid-supply, 10 Hz (nV/rtHz) | 158 | 196 |

## Known differences

These are misses of the model against the transistors, measured in the records above and not met:

- The model settles at a different pace. In normal mode both steps take 50 to 80 % longer on the
  transistors (0.195 and 0.230 us against 0.130 us). In the test modes the falling steps take 50 to 60 %
  longer on the transistors, while the NMOS-only rising step is 43 % slower on the model. The model's slew
  comes from the pairs' tail currents alone and is the same both ways. These records were made on the circuit
  whose top summing sources gave 70 uA (20 uA in PMOS-only mode), which limited a falling step there; the
  sources now give 110 uA (60 uA), and the records have not been remade since.
- The model's steps do not overshoot, since it has only two poles. Its phase margin is 3.3 deg above the
  transistors' at typical, up to 9 deg above at fast and up to 4 deg below at slow.
- The model's input noise is 32 % low at 10 kHz and 19 % low at 10 Hz, because it carries only the noise of
  the input blocks. The summing stage's sources and mirror, which the noise budget puts at 14 nV/rtHz, are not
  in it.
- The DC error near the rails (1.7 mV at 0 V and at vdd) comes from the model's default rail clamp, which no
  block simulation sets.

## Planted fault

`tests/faults/single_unit_miller_cap.patch` builds CCn in output_stage from one MIM unit instead of three. Its
`[[fault]]` entry fails `spec:phase_margin`. In signoff's own fault run (`signoff run -j 2 --out
build/signoff/faults-only signoff/courail.toml --only faults` on commit ab1c002) the patched copy gave
51.50 deg at fast, mid-supply, 125 C against the row's 55, the only case of 18 below it. The clean netlist
gives 62.5 deg at the same place (the model bench's transistor loop on commit 59bf7cc). That run was stopped before its clean pass of the whole specification ended, so
the faults check printed no verdict.

The model bench run once on a patched copy of commit ab1c002 (`signoff sim ... model --corner fast`) read the
smaller capacitor:

| Figure, fast | Clean | CCn from one unit |
|---|---|---|
| miller_pf, -40 C and 125 C | 13.12 | 8.75 |
| UGBW, transistors (MHz), 125 C | 7.32 | 13.14 |
| UGBW, model (MHz), 125 C | 7.75 | 11.36 |
| ugbw_error_pct, 125 C | 6.01 | 13.57 |

With the capacitors unequal the model's summed Miller capacitance no longer predicts the crossing, so the
model bench fails its own row on the patched copy as well. That run shows the model's limit, and the fault's
entry names the phase margin row, which fails for the circuit itself.
