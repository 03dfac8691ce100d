# courail datasheet

courail is a unity-gain buffer with rail-to-rail input and output for the cell-voltage sensing path of a
battery-management chip on SKY130. It runs from a 4.5 to 5.5 V supply, takes a 10 uA reference current and
drives the sample capacitor of the chip's ADC (20 pF in parallel with 10 kOhm to mid-supply) from any input
between ground and the supply. A 1.8 V test interface lets the production tester turn off either input pair,
measure the other pair's offset and bring the bias current out to a pin.

The input stage is two complementary pairs in parallel, each with poly resistors in its sources. The
resistors set each pair's transconductance (about 1/(1.2 Rs) for the NMOS pair, 1/Rs for the PMOS pair in its
own wells), so the loop gain holds over process and temperature and the pairs stay linear through a 1 V step.
The NMOS pair covers the upper part of the input range and the PMOS pair the lower part, and both conduct
through the middle. A folded-cascode stage adds the pair currents, a floating class-AB control sets the
quiescent current of the common-source output pair, and two Miller capacitors from the output to the
folding nodes compensate the loop.

```
            +--------------------- bias_tree <--- iref (10 uA)
            |     itail_n  itail_p  vbp vbp_cas vbn_cas  iab_p iab_n  imon
            v
  inp ---+--> input_n --fold_top_a/b--> summing_stage --gate_p--> class_ab --> output_stage ---> out
  inn ---+--> input_p --fold_bot_a/b-->               --gate_n-->              (Miller caps to
                                                                                fold_top_b/fold_bot_b)
  n_off, p_off, bias_monitor (1.8 V) --> level_shifter x3 --> mode_switches --> itail_n, itail_p, imon -> ibias_out
```

## Pins

| Pin | Domain | Direction | Use | Edge | Layer | Pin shape in the LEF (um) |
|---|---|---|---|---|---|---|
| vdd | 5 V | supply | 4.5 to 5.5 V | top | metal5 | x 375.22 to 541.13, y 258 to 264 |
| vss | 5 V | supply | ground | bottom | metal5 | x 0 to 541.13, y 0 to 6 |
| inp | 5 V | input | signal input, 0 V to vdd | left | metal4 | x 0 to 5.41, y 119.7 to 120.3 |
| inn | 5 V | input | tied to out for the buffer | left | metal4 | x 0 to 10.3, y 149.7 to 150.3 |
| out | 5 V | output | buffer output | right | metal3 | x 539.78 to 548, y 22.13 to 54.13 |
| iref | 5 V | input | 10 uA sunk into the bias tree's diode-connected NMOS | right | metal4 | x 391.88 to 548, y 89.95 to 90.45 |
| vdd_logic | 1.8 V | supply | test interface supply, 1.62 to 1.98 V, may be absent while n_off, p_off and bias_monitor are low | top | metal4 | x 239.7 to 240.3, y 256.19 to 264 |
| n_off | 1.8 V | input | turns off the NMOS pair (PMOS-only mode), from the test-mode register | top | metal4 | x 231.33 to 231.93, y 242.29 to 264 |
| p_off | 1.8 V | input | turns off the PMOS pair (NMOS-only mode), from the test-mode register | top | metal4 | x 273.33 to 273.93, y 242.29 to 264 |
| bias_monitor | 1.8 V | input | connects the bias monitor to ibias_out | top | metal4 | x 315.33 to 315.93, y 242.29 to 264 |
| ibias_out | 5 V | output | sinks a 10 uA copy of the bias current while bias_monitor is high, open otherwise | top | metal4 | x 407.53 to 408.13, y 249.29 to 264 |

The macro is 548 um wide and 264 um high (0.145 mm2), with its origin at the lower left corner. The pin shapes
are those of `lef/courail.lef`, which `make layout` writes from the layout (Magic's `lef write` with every other
shape as an obstruction). The metal4 pins on the top edge run under the metal5 vdd strap and reach the edge,
so a router takes them on metal4 from outside the macro.

## Operating conditions

| Quantity | Range |
|---|---|
| Supply vdd | 4.5 to 5.5 V |
| Test interface supply vdd_logic | 1.62 to 1.98 V, or absent, with n_off, p_off and bias_monitor low |
| Junction temperature | -40 to 125 C |
| Reference current | 10 uA into iref |
| Load | 20 pF in parallel with 10 kOhm to vdd/2 |
| Configuration | unity-gain buffer, inn tied to out |

The sign-off corners move process, supply and passives together: typical (tt, 5.0 V, vdd_logic 1.8 V,
nominal resistors and capacitors), slow (ss, 4.5 V, 1.62 V, high resistors and capacitors) and fast (ff,
5.5 V, 1.98 V, low resistors and capacitors), each at -40 C and 125 C where a row holds over temperature.

## Electrical characteristics

Every row of the specification and of the project's own sign-off is listed below with its limit, the value
at the typical corner (the range where the row runs at several conditions there), the worst value over the
typical, slow and fast corners and the conditions that gave it, and the margin to the limit in the row's unit
(negative where the row is not met). The source says what was simulated. "Every leaf extracted, wiring between
blocks estimated" means the amplifier with all eight leaves from their extracted layouts (capacitance only) and
the estimated capacitance of the nets between the blocks in the top. "Extracted macro" means the whole drawn macro,
wiring included. The register rows come from the RTL and from the routed register, and the model row compares the
model's unity-gain bandwidth with the transistors' at mid-supply. The values are from `.ci/run` on a clean clone of
commit e99523d (run 12, 2026-12-24): the whole sign-off of the amplifier, of the macro and of every leaf's own
configuration, each ending SIGNOFF PASS. Every row is met, the 10 Hz noise stretch row among them. The offset
rows are the sigma of 30 fixed-seed mismatch samples. Over 200 samples (`make offsets-200` on commit bacce5a,
core extracted) the sigmas are 0.74 mV for the NMOS pair, 0.90 mV for the PMOS pair, and 0.99 and 0.73 mV in
normal mode at 0.5 V and vdd - 0.5 V. No row reads the folding nodes' margin with mismatch, which a check outside
CI found short (`signoff/pending`).

<!-- rows: generated by doc/datasheet/rows.py from .ci/run on a clean clone of commit e99523d (run 12), 2026-12-24 -->
| Row | Limit | Unit | Typical | Worst | Where | Margin | Source |
|---|---|---|---|---|---|---|---|
| itail_n into input_n's tail reference, 10 uA into iref | at least 6.4, at most 10.18 | uA | 9.564 to 9.802 | 9.944 | fast temp=125 | 0.2356 | extracted layout |
| Current of the output PMOS and NMOS set by the class-AB control, 57 uA branches, out servoed to mid-supply | at least 50, at most 365 | uA | 110.4 to 124.7 | 74.66 | slow temp=-40 | 24.66 | extracted layout |
| Unity-gain bandwidth, 20 pF || 10 kOhm | at least 2 | MHz | 2.837 to 6.649 | 2.404 | slow input_side=-1 temp=125 | 0.404 | every leaf extracted, wiring between blocks estimated |
| Phase margin, 20 pF || 10 kOhm | at least 55 | deg | 67.96 to 79.77 | 65.86 | fast input_side=0 temp=-40 | 10.86 | every leaf extracted, wiring between blocks estimated |
| Systematic error variation, 0.2 V to vdd - 0.2 V, typical | at most 3 | mV | 0.2147 | 0.2147 | typical | 2.785 | every leaf extracted, wiring between blocks estimated |
| Systematic error variation, 0.2 V to vdd - 0.2 V | at most 3 | mV | 0.155 to 0.224 | 0.224 | typical temp=-40 | 2.776 | every leaf extracted, wiring between blocks estimated |
| Settling of a 2 V to 3 V step to 0.1 %, normal mode | at most 2 | us | 0.235 | 0.27 | slow temp=125 | 1.73 | every leaf extracted, wiring between blocks estimated |
| Settling of a 3 V to 4 V step to 0.1 %, NMOS-only test mode | at most 2 | us | 0.345 to 0.44 | 0.445 | slow temp=125 | 1.555 | every leaf extracted, wiring between blocks estimated |
| Settling of a 1 V to 2 V step to 0.1 %, PMOS-only test mode | at most 2 | us | 0.37 to 0.415 | 0.49 | slow temp=125 | 1.51 | every leaf extracted, wiring between blocks estimated |
| Input-referred noise at 10 kHz | at most 30 | nV/rtHz | 8.598 to 19.94 | 20.48 | slow input_side=1 temp=125 | 9.515 | every leaf extracted, wiring between blocks estimated |
| Input-referred noise at 10 Hz (stretch) | at most 300 | nV/rtHz | 125.1 to 281 | 281.5 | slow input_side=1 temp=125 | 18.47 | every leaf extracted, wiring between blocks estimated |
| Offset sigma of the NMOS pair, NMOS-only test mode, no trim | at most 2.5 | mV | 0.6842 | 0.6842 | typical, sigma of 30 samples | 1.816 | every leaf extracted, wiring between blocks estimated |
| Offset sigma of the PMOS pair, PMOS-only test mode, no trim | at most 2.5 | mV | 0.7612 | 0.7612 | typical, sigma of 30 samples | 1.739 | every leaf extracted, wiring between blocks estimated |
| Quiescent current of the 5 V rail, output at mid-supply | at most 800 | uA | 540.2 | 540.2 | typical | 259.8 | every leaf extracted, wiring between blocks estimated |
| Output distance from each rail into 10 kOhm to mid-supply (stretch) | at most 50 | mV | 12.24 to 21.34 | 24.38 | fast temp=125 | 25.62 | every leaf extracted, wiring between blocks estimated |
| Tracking error over a 0 V to vdd ramp, input 0.2 V to vdd - 0.2 V, typical | at most 10 | mV | 2.791 | 2.791 | typical | 7.209 | every leaf extracted, wiring between blocks estimated |
| Tracking error over a 0 V to vdd ramp, input 0.2 V to vdd - 0.2 V | at most 10 | mV | 2.573 to 3.067 | 3.152 | slow temp=125 | 6.848 | every leaf extracted, wiring between blocks estimated |
| Start-up in each supply order, vdd_logic absent, iref late: output within 10 mV of the input | at most 20 | us | 1.015 to 11.06 | 11.1 | fast input_side=1 temp=125 | 8.899 | every leaf extracted, wiring between blocks estimated |
| Model unity-gain bandwidth against transistors | at most 10 | % | 2.469 to 4.462 | 5.627 | fast temp=-40 | 4.373 | model against transistors, every leaf extracted |
| Self-checking bench of the test-mode register: failed checks | at most 0 |  | 0 | 0 | one RTL run | 0 | RTL in Icarus |
| Reset test in Icarus: outputs unknown after reset | at most 0 |  | 0 | 0 | one RTL run | 0 | RTL in Icarus |
| Setup slack after routing, slow and fast Liberty, 5 % derate | at least 0 | ns | 14.36 | 14.36 | worse of the slow and fast Liberty corners | 14.36 | routed register, OpenROAD |
| Hold slack after routing, slow and fast Liberty, 5 % derate | at least 0 | ns | 0.1985 | 0.1985 | worse of the slow and fast Liberty corners | 0.1985 | routed register, OpenROAD |
| Detailed-route violations of the register | at most 0 |  | 0 | 0 | worse of the slow and fast Liberty corners | 0 | routed register, OpenROAD |
| Loop-gain phase at 1 Hz, within 90 degrees of zero | at least -90, at most 90 | deg | -0.3668 to -0.08177 | -0.551 | slow input_side=1 temp=-40 | 89.45 | every leaf extracted, wiring between blocks estimated |
| Gain margin, 20 pF || 10 kOhm, smallest over every crossing of -180 degrees above the UGBW | at least 10 | dB | 13.4 to 19.19 | 12.66 | fast input_side=1 temp=125 | 2.656 | every leaf extracted, wiring between blocks estimated |
| Overshoot of the 1 V steps, worse edge, normal mode | at most 10 | % | 3.396 to 7.029 | 7.029 | typical temp=-40 | 2.971 | every leaf extracted, wiring between blocks estimated |
| Overshoot of the 0.5 V to 1.5 V step, worse edge, normal mode | at most 10 | % | 2.88 to 6.564 | 6.564 | typical temp=-40 | 3.436 | every leaf extracted, wiring between blocks estimated |
| Overshoot of the 3.5 V to 4.5 V step, worse edge, normal mode | at most 10 | % | 1.247 to 3.443 | 5.167 | fast temp=125 | 4.833 | every leaf extracted, wiring between blocks estimated |
| Settling of the 0.5 V to 1.5 V step to 0.1 %, normal mode | at most 2 | us | 0.275 to 0.285 | 0.385 | slow temp=125 | 1.615 | every leaf extracted, wiring between blocks estimated |
| Settling of the 3.5 V to 4.5 V step to 0.1 %, normal mode | at most 2 | us | 0.255 | 0.735 | slow temp=125 | 1.265 | every leaf extracted, wiring between blocks estimated |
| Overshoot of the 1 V steps, worse edge, NMOS-only test mode | at most 10 | % | 0.004535 to 1.716 | 3.238 | fast temp=125 | 6.762 | every leaf extracted, wiring between blocks estimated |
| Overshoot of the 1 V steps, worse edge, PMOS-only test mode | at most 10 | % | 0.002421 to 0.004032 | 0.02229 | fast temp=-40 | 9.978 | every leaf extracted, wiring between blocks estimated |
| Output 5 us after the input returns from a rail to 0.5 V inside it, against its value there before, worse rail, every mismatch sample | at most 1 | mV | 0 to 0.001 | 0.001 | typical temp=125 sample 7 | 0.999 | every leaf extracted, wiring between blocks estimated |
| Offset sigma in normal mode, input 0.5 V (PMOS pair alone), no trim | at most 2.5 | mV | 0.9409 | 0.9409 | typical, sigma of 30 samples | 1.559 | every leaf extracted, wiring between blocks estimated |
| Offset sigma in normal mode, input vdd - 0.5 V (NMOS pair alone), no trim | at most 2.5 | mV | 0.6714 | 0.6714 | typical, sigma of 30 samples | 1.829 | every leaf extracted, wiring between blocks estimated |
| Start-up in each supply order, input 0.5 V below vdd, every mismatch sample | at most 20 | us | 1.028 to 11.22 | 11.25 | fast input_side=1 temp=-40 sample 4 | 8.754 | every leaf extracted, wiring between blocks estimated |
| Vds of the output-branch PMOS cascode (fold_top_b - gate_p), worst of mid-supply and vdd - 0.5 V | at least 172.5 | mV | 288.6 to 641.6 | 273.2 | slow temp=125 | 100.7 | every leaf extracted, wiring between blocks estimated |
| Vds of the output-branch NMOS cascode (gate_n - fold_bot_b), worst of mid-supply and vdd - 0.5 V | at least 140.1 | mV | 231 to 497 | 193.3 | slow temp=125 | 53.18 | every leaf extracted, wiring between blocks estimated |
| Quiescent current of the output PMOS, input at mid-supply | at least 50, at most 400 | uA | 105.3 to 123.9 | 67.43 | slow temp=-40 | 17.43 | every leaf extracted, wiring between blocks estimated |
| Quiescent current of the output NMOS, input at mid-supply | at least 50, at most 400 | uA | 105.3 to 123.9 | 67.44 | slow temp=-40 | 17.44 | every leaf extracted, wiring between blocks estimated |
| Quiescent current of the output PMOS, input at vdd - 0.5 V | at least 50, at most 400 | uA | 111.5 to 126.2 | 68.23 | slow temp=-40 | 18.23 | every leaf extracted, wiring between blocks estimated |
| Quiescent current of the output NMOS, input at vdd - 0.5 V | at least 50, at most 400 | uA | 111.5 to 126.2 | 68.24 | slow temp=-40 | 18.24 | every leaf extracted, wiring between blocks estimated |
| Output quiescent current from 0.2 V to vdd - 0.2 V, against its mid-supply value | at most 30 | % | 2.778 to 9.441 | 25.23 | fast temp=-40 | 4.77 | every leaf extracted, wiring between blocks estimated |
| Output quiescent current in PMOS-only mode at 1.5 V and NMOS-only mode at 3.5 V, against normal mode at mid-supply | at most 30 | % | 0.3266 to 3.725 | 6.031 | fast temp=-40 | 23.97 | every leaf extracted, wiring between blocks estimated |
| Tail current of the disabled pair in its test mode, share of normal, input at mid-supply | at most 1 | % | 0.002092 to 0.02348 | 0.02427 | fast temp=125 | 0.9757 | every leaf extracted, wiring between blocks estimated |
| Change of the working pair's tail current in a test mode, input at mid-supply | at most 5 | % | 0.06396 to 0.08476 | 0.1081 | fast temp=125 | 4.892 | every leaf extracted, wiring between blocks estimated |
| Output error in either test mode, input at mid-supply | at most 10 | mV | 0.2619 to 0.4498 | 0.5121 | fast temp=125 | 9.488 | every leaf extracted, wiring between blocks estimated |
| Current sunk at ibias_out held at 1.5 V, bias_monitor high | at least 8, at most 12 | uA | 9.686 to 9.727 | 9.578 | fast temp=-40 | 1.578 | every leaf extracted, wiring between blocks estimated |
| Current at ibias_out with bias_monitor low, vdd_logic present or absent | at most 10 | nA | 0.001994 to 0.8401 | 1.68 | fast temp=125 | 8.32 | every leaf extracted, wiring between blocks estimated |
| Level shifter, in rising to out rising, 1 kOhm source from vdd_logic | at most 100 | ns | 6.6 to 10 | 12.8 | slow temp=125 | 87.2 | extracted layout |
| Level shifter, in falling to out falling | at most 100 | ns | 0.8 to 0.9 | 1.4 | slow temp=-40 | 98.6 | extracted layout |
| Level shifter out after vdd powers up with in low | at most 0.1 | V | 2.716e-09 to 5.34e-09 | 5.665e-09 | slow temp=125 | 0.1 | extracted layout |
| Level shifter out after vdd powers up with vdd_logic at 0 and in low, every mismatch sample | at most 0.1 | V | 5.363e-05 to 9.97e-05 | 0.0001203 | slow temp=125 sample 14 | 0.09988 | extracted layout |
| Level shifter out after in returns low | at most 0.1 | V | 2.832e-05 to 9.744e-05 | 9.744e-05 | typical temp=125 | 0.0999 | extracted layout |
| Level shifter out_b while in is high | at most 0.1 | V | 5.565e-06 to 1.282e-05 | 8.031e-05 | fast temp=125 | 0.09992 | extracted layout |
| Gm of the NMOS pair, input at vdd/2, folding nodes 0.41 V below vdd | at least 302 | uS | 414.6 to 546.8 | 382.7 | slow temp=125 | 80.68 | extracted layout |
| Gm of the PMOS pair, input at vdd/2, folding nodes 0.45 V above vss | at least 306 | uS | 403.6 to 488.4 | 381.4 | slow temp=125 | 75.42 | extracted layout |
| in rising to out rising, 1 kOhm source from vdd_logic | at most 100 | ns | 6.6 to 10 | 12.8 | slow temp=125 | 87.2 | extracted layout |
| Unity-gain bandwidth, 20 pF || 10 kOhm | at least 2 | MHz | 2.838 to 6.655 | 2.405 | slow input_side=-1 temp=125 | 0.4046 | extracted macro |
| Phase margin, 20 pF || 10 kOhm | at least 55 | deg | 67.97 to 79.76 | 65.86 | fast input_side=0 temp=-40 | 10.86 | extracted macro |
| Gain margin, 20 pF || 10 kOhm, smallest over every crossing of -180 degrees above the UGBW | at least 10 | dB | 13.67 to 19.33 | 12.91 | fast input_side=1 temp=125 | 2.91 | extracted macro |
| Input-referred noise at 10 kHz | at most 30 | nV/rtHz | 8.598 to 19.94 | 20.49 | slow input_side=1 temp=125 | 9.515 | extracted macro |
| Settling of a 2 V to 3 V step to 0.1 %, normal mode | at most 2 | us | 0.235 | 0.27 | slow temp=125 | 1.73 | extracted macro |
| Overshoot of the 1 V steps, worse edge, normal mode | at most 10 | % | 3.421 to 7.039 | 7.039 | typical temp=-40 | 2.961 | extracted macro |
| tail reference current with n_off asserted, share of normal, 10 uA into a diode of input_n's MT0 size | at most 1 | % | 7.763e-08 to 0.0007028 | 0.000937 | fast temp=125 | 0.9991 | extracted layout |
| each Miller capacitor from out to its folding node, read at 1 MHz | at least 9.64, at most 15.2 | pF | 11.41 | 10.14 | fast temp=-40 | 0.5047 | extracted layout |
| Current down the output branch (M5b to M6b), 50 uA per pair side, gate_n on the class-AB bias | at least 45.1, at most 78.7 | uA | 56.84 to 56.91 | 56.34 | fast temp=-40 | 11.24 | extracted layout |
<!-- end of rows -->

## Curves

The curves are at typical (tt, 5 V, 27 C) unless a worst corner is named with them, and every one has the core
from its extracted layout and the other blocks from their schematics. `make datasheet-curves` makes them with
`doc/datasheet/curves.py`, which copies each bench deck, adds the lines that write its curve and runs it through
`signoff sim doc/datasheet/curves.toml`, each run in its own folder under `build/datasheet/runs/`. The pictures
below come from that command on commit bacce5a (2026-12-24), and the figures quoted with them from its runs.

Loop gain and phase at three input levels. Near a rail only one pair conducts, and at mid-supply both pairs
add their transconductance, so the crossing moves from 3.6 MHz (phase margin 75 degrees) at vdd - 0.5 V and
3.3 MHz (79 degrees) at 0.5 V to 6.3 MHz (67 degrees) at mid-supply.

![Loop gain and phase](datasheet/loop_gain.png)

The three 1 V steps: normal mode from 2 to 3 V, NMOS-only mode from 3 to 4 V and PMOS-only mode from 1 to
2 V. In the test modes the mode is loaded through the test-mode register before the first edge. They settle
to 1 mV in 0.23, 0.36 and 0.37 us, with 5.2 % overshoot on the worse edge in normal mode, 0.49 % in NMOS-only
mode and less than 0.01 % in PMOS-only mode.

![Steps](datasheet/steps.png)

Input-referred noise from 1 Hz to 1 MHz at three input levels at typical, and at the worst corner of both noise
rows (slow, 125 C, input at vdd - 0.5 V, dashed). The triangles mark the limits of 300 nV/rtHz at 10 Hz and
30 nV/rtHz at 10 kHz. At typical and 10 kHz the noise is 10.1 nV/rtHz at mid-supply, 16.4 nV/rtHz at 0.5 V and
16.4 nV/rtHz at vdd - 0.5 V, where one pair's transconductance divides the noise of the summing stage. At 10 Hz
it is 142, 219 and 240 nV/rtHz.

![Input noise](datasheet/input_noise.png)

DC error (out - in) over a slow input ramp from 0.2 V to vdd - 0.2 V. Its span is 0.21 mV.

![DC error](datasheet/dc_error.png)

Quiescent current of the output stage (mean of the PMOS and NMOS drain currents) over the same ramp.

![Output quiescent current](datasheet/quiescent_current.png)

The worst-corner figures below come from the runs noise_worst, load_sweep and dc_mismatch of the same command,
which writes them to `build/datasheet/summary.txt`. The load sweep keeps the 10 kOhm and steps the capacitor from
10 pF to 1 nF in 21 points, and each largest load is interpolated on a log scale between the two points around
its crossing. The gain margin of the same runs is 10.05 dB at 100 pF and 8.76 dB at 126 pF, so the project's
10 dB row holds up to about 100 pF. The mismatch samples use fixed seeds. The DC error rows of the specification
are the systematic error and are simulated without mismatch (0.21 mV at typical). With mismatch the span is set
mostly by the step between the PMOS pair's offset near the bottom of the range and the NMOS pair's near the top,
so it fell with the offsets: on commit c297d2f, before the summing stage's resistors were split, 2 of 30 samples
were above 3 mV (the widest 3.30 mV, with the error at -3.88 mV below 1 V and -0.79 mV above 4 V).

| Figure | Value | Limit | Conditions | Run |
|---|---|---|---|---|
| Input noise at 10 Hz | 281 nV/rtHz | at most 300 (stretch) | slow, 125 C, input at vdd - 0.5 V | noise_worst |
| Input noise at 10 kHz | 20.5 nV/rtHz | at most 30 | slow, 125 C, input at vdd - 0.5 V | noise_worst |
| Largest load with a phase margin of 55 degrees | 124 pF | | fast, 125 C, mid-supply, 10 kOhm | load_sweep |
| Largest load with a phase margin of 45 degrees | 215 pF | | fast, 125 C, mid-supply, 10 kOhm | load_sweep |
| Gain margin at 100 pF | 10.05 dB | | fast, 125 C, mid-supply, 10 kOhm | load_sweep |
| DC error span, smallest and largest of 30 samples | 0.23 and 2.63 mV | | typical, 27 C | dc_mismatch |
| DC error span, mean and sigma of 30 samples | 1.06 and 0.68 mV | | typical, 27 C | dc_mismatch |
| Samples with a DC error span above 3 mV | 0 of 30 | | typical, 27 C | dc_mismatch |

Phase margin against load capacitance, with the 55 and 45 degree thresholds and their crossings.

![Phase margin against load capacitance](datasheet/load_margin.png)

DC error of the 30 mismatch samples over the input ramp, and their error spans against the 3 mV limit.

![DC error over mismatch](datasheet/dc_error_mismatch.png)

## Test modes

A test mode is asserted while its input is high. A high input asserts its mode even with vdd_logic absent, so
n_off, p_off and bias_monitor must be low whenever vdd_logic is absent. With vdd_logic absent and the inputs low,
each level shifter rests in the normal-mode state.

| Mode | n_off | p_off | bias_monitor | Effect |
|---|---|---|---|---|
| normal | 0 | 0 | 0 | both pairs on |
| NMOS-only | 0 | 1 | 0 | PMOS pair off, for the NMOS pair's offset at 3.5 V |
| PMOS-only | 1 | 0 | 0 | NMOS pair off, for the PMOS pair's offset at 1.5 V |
| bias monitor | any | any | 1 | 10 uA at ibias_out, held at 1.5 V by the tester |

A pair is turned off by pulling the gate of its local tail mirror to its rail, so no switch sits in the
signal path in normal mode. Both pairs off is refused by the register, and mode_switches refuses it too.

## Register map

The test-mode register (`logic/test_mode_register.sv`) sits in the chip's 1.8 V logic and drives n_off,
p_off and bias_monitor. Its reset_n is asynchronous and active low. Reset forces the locked state, normal mode
and a clear refused flag without any test_clk edge.

### Frames

The tester runs test_clk continuously at 10 MHz and shifts 8-bit frames in on test_sdi, MSB first, while
test_select is high. test_sdi is sampled on the rising edges of test_clk. A frame is judged on the first
rising edge with test_select low, so at least one rising edge with test_select low must separate two frames.
A frame counts only if it had exactly 8 rising edges.

| State | Frame | Next state | Effect |
|---|---|---|---|
| locked | 0xA5 | key seen | |
| locked | any other, or not 8 clocks | locked | none |
| key seen | 0x5A | unlocked | |
| key seen | any other, or not 8 clocks | locked | refused set |
| unlocked | 1100_0 bias_monitor p_off n_off, not both pairs off | locked | mode applied, refused cleared |
| unlocked | any other, both pairs off, or not 8 clocks | locked | mode kept, refused set |

### Readback

During every frame test_sdo shifts out the status byte as it stood at the frame's start, MSB first. test_sdo
changes on the falling edges of test_clk, and the tester samples it on the rising edges, the same edges on
which test_sdi is sampled. Bit 7 is on test_sdo before the frame's first rising edge.

| Bit | Name | Value |
|---|---|---|
| 7 | marker | 1 |
| 6 | marker | 0 |
| 5 | marker | 1 |
| 4 | locked | 1 locked, 0 unlocked (both keys received, no mode frame yet) |
| 3 | refused | 1 when the last frame after a key was rejected |
| 2 | bias_monitor | current mode |
| 1 | p_off | current mode |
| 0 | n_off | current mode |

After reset the status reads 0xB0. After the keys and the mode frame 0xC2 (NMOS-only), the next 0x00 frame
reads 0xB2. After the keys and 0xC3 (both pairs off), it reads 0xB8 with the old mode. A 0x00 frame sent
between the keys and the mode frame reads 0xA0 (or 0xA8 after an earlier refusal) with the mode, and relocks
the register as a refused mode frame.

### Timing

| Quantity | Value |
|---|---|
| test_clk | 10 MHz (100 ns) |
| test_select, test_sdi, reset_n | driven 5 to 30 ns after a falling edge of test_clk |
| test_sdo | sampled at the rising edge with 20 ns setup and 2 ns hold |

The routed register (`logic/flow/run.sh`, stock OpenROAD flow on sky130_fd_sc_hd with the ss 100 C 1.60 V and
ff -40 C 1.95 V libraries and a 5 % derate) has 243 cells in a 90 um x 90 um die (`logic/flow/run.sh` on
commit c882623, whose register equals that of 12f48dc). Its worst slacks from run 4 are in the table above.

## Tester procedure

The production test uses the Python package `tester/` (described in the tester procedure document). For each
pair it sends the keys and the pair's mode frame, then a 0x00 frame whose readback must be exactly 0xB0 plus
the mode. A failed readback is retried once with all four frames and then raises. The pair's offset is the
output minus the input in its test mode, at 3.5 V for the NMOS pair and 1.5 V for the PMOS pair. A missing,
non-numeric or non-finite reading, or one more than 50 mV from the input, raises. The part is put back in
normal mode at the end, and that readback is checked too.

| Step | Frames | Check readback | Input | Result |
|---|---|---|---|---|
| NMOS pair | A5 5A C2 00 | B2 | 3.5 V | NMOS offset = out - in |
| PMOS pair | A5 5A C1 00 | B1 | 1.5 V | PMOS offset = out - in |
| normal mode | A5 5A C0 00 | B0 | | |

## Behavioural model

`model/courail.va` is a Verilog-A model for system simulation, compiled with OpenVAF and with the same pins
as the amplifier. It holds each pair's transconductance, offset and share over the input level, the three
modes, two poles, slew and white and flicker noise. The model bench sets it at each corner from block
simulations and compares its unity-gain bandwidth at mid-supply with the transistors' (row model_agreement in
the table above). The model's equations, its parameters per corner and its long records are in the model
document. Its known differences from the transistors are these: its normal-mode steps settle 14 to 25 % faster
and its test-mode steps 4 to 30 % slower, its steps overshoot by 0.5 % at most (5.2 % on the transistors), and
its input noise is 31 % low at 10 kHz, because it carries only the input blocks' noise.

The long records of `make model-records` at typical on commit c297d2f gave a DC error span of 0.436 mV from
0.2 V to 4.8 V in 1 mV steps (with 3.4 to 3.6 mV at the rails from the model's default rail clamp), input
noise of 110 nV/rtHz at 10 Hz and 6.97 nV/rtHz at 10 kHz at mid-supply, and settling within 0.62 us for every
step of a 100 us sequence through the three modes.

## Layout

Every leaf is drawn in Magic by its own script and simulated from its extracted layout inside the amplifier. The
macro, drawn by `layout/courail.tcl`, places the eight leaves by coordinates and joins them with named straight
straps, with no router. The core sits in the middle: input_n (mirrored, so that its folding ports face the summing
stage) above input_p on the inp and inn side, and the summing stage beside them. class_ab and bias_tree sit to the
right of the summing stage, the output stage with its Miller capacitors below them on the out side, and the three
level shifters with mode_switches along the top edge under the 1.8 V pins, so no 1.8 V line runs over a pair, a
folding node or a Miller capacitor. Signals run on metal4, and metal5 carries the supplies and the few straps that
must cross a metal4 strap. vss and vdd enter as straps along the bottom and top edges, and the output stage takes
its own metal5 straps from the pins, so its load current never flows in the core's supply lines. The areas are
those that each configuration printed (input_n.area_um2 and so on) in run 12 (commit e99523d).

| Block | Area |
|---|---|
| input_n | 19496 um2 |
| input_p | 8059 um2 |
| summing_stage | 16586 um2 |
| output_stage | 15916 um2 |
| class_ab | 2611 um2 |
| bias_tree | 12046 um2 |
| level_shifter (three placed) | 748 um2 |
| mode_switches | 863 um2 |
| courail, the macro (548 by 264 um) | 144672 um2 |

`make views` writes the macro's GDS, its LEF abstract, its extracted netlist (capacitance only) and the compiled
model into `build/views`.

![courail](layout/courail.png)

![input_n](layout/input_n.png) ![input_p](layout/input_p.png) ![summing_stage](layout/summing_stage.png)
![output_stage](layout/output_stage.png) ![class_ab](layout/class_ab.png) ![bias_tree](layout/bias_tree.png)
![level_shifter](layout/level_shifter.png) ![mode_switches](layout/mode_switches.png)
