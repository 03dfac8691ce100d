# Flicker noise, attempt 3: transconductance and the mirror's headroom

Attempts 1 and 2 showed two things. Width no longer raises the pairs' Gm, so whatever the folding devices make
reaches the input nearly undivided. And at the bottom of the range the cascode and bias noise got through because
the bottom mirror runs out of headroom there, not because those devices are small. Attempt 3 works on both.

| Device | Before | Attempt 3 (kept) |
|---|---|---|
| Rsa, Rsb of both pairs | 1.55 kOhm (L 12.33) | 0.88 kOhm (L 6.5), so Gm rises to about 1/(Rs + 1/gm) with the smaller Rs |
| CCp, CCn (Miller capacitors) | four 30 um MIM units, 7.3 pF | six units, 11 pF, to hold the bandwidth that the higher Gm raises |
| M1a, M1b (NMOS pair) | W 600, L 2, 12 fingers | W 1200, L 2.5, 24 fingers of 50 um |
| M4a, M4b (bottom mirror) | W 240, L 3, 12 fingers | W 400, L 2.3, 20 fingers of 20 um (1.28 times the area, W/L from 80 to 174) |

The bias tree, the tail mirrors and the cascodes keep their sizes from before.

## How we got there

Each step below was read at slow, 125 C, vdd - 0.5 V and typical, 125 C, 0.5 V for the noise, at fast, 125 C,
mid-supply for the phase margin, and at fast, 125 C, slow, -40 C and typical, -40 C for the steps, all on the
schematic.

- Lowering the NMOS pair's Rs alone to 0.88 kOhm with five Miller units took the top from 424 to 380 nV/rtHz at
  10 Hz and from 28.5 to 23.8 at 10 kHz, with the worst overshoot at 6.5 %. The bottom stayed at 395 and 27.1.
- With the input at 0.5 V the bottom mirror carries about 118 uA at 0.23 V of Vds against 0.20 V of Vdsat
  (operating point at typical, 125 C). Keeping its area and raising W/L from 80 to 125 took the bottom from
  395 to 342 nV/rtHz and the cold overshoot down, and narrowing it to W/L 56 took the bottom to 521. Once the
  mirror stays saturated, the cascodes, MNc and MN1 fall from 35 % of the bottom's power to 8 %, as they reach
  the output through the mirror's output conductance.
- With the mirror at W 400, L 2.3 the bottom was 310 nV/rtHz, and the NMOS pair, now 74 % of the top's power, took
  the area: 1200 um at L 2.5 gave the top 282.
- The PMOS pair's Rs lowered the same way raised the bottom's Gm, which let the sixth Miller unit keep the
  bandwidth at the bottom (2.50 MHz at slow, 125 C, against the row's 2) and brought the bottom to 251 nV/rtHz.
- Growing the mirror further (W 460 or 520 at L 2.3, with five Miller units and the PMOS pair's Rs as before)
  gained 14 and 25 nV/rtHz at the bottom but took the cold overshoot to 9.5 and 10.1 %, so it was left at W 400.

## Figures

Every block from its schematic. "Before" is the circuit of commit 7851581, "Attempt 3" the circuit of commit
a13f9cb.

| Figure | Before | Attempt 3 | Where, attempt 3 |
|---|---|---|---|
| Noise at 10 Hz, input 0.5 V | 395.3 nV/rtHz | 250.5 nV/rtHz | fast, 125 C |
| Noise at 10 Hz, mid-supply | 253.3 nV/rtHz | 167.0 nV/rtHz | fast, 125 C |
| Noise at 10 Hz, input vdd - 0.5 V | 424.1 nV/rtHz | 281.6 nV/rtHz | slow, 125 C |
| Noise at 10 kHz, input 0.5 V | 27.1 nV/rtHz | 19.6 nV/rtHz | slow, 125 C |
| Noise at 10 kHz, mid-supply | 16.6 nV/rtHz | 12.2 nV/rtHz | slow, 125 C |
| Noise at 10 kHz, input vdd - 0.5 V | 28.5 nV/rtHz | 20.5 nV/rtHz | slow, 125 C |
| Unity-gain bandwidth, lowest | 2.72 MHz | 2.50 MHz | slow, 125 C, 0.5 V |
| Phase margin, lowest | 66.9 deg | 66.4 deg | fast, -40 C, mid-supply |
| Gain margin, lowest | 14.6 dB | 12.0 dB | fast, 125 C, vdd - 0.5 V |
| Phase margin at fast, 125 C, mid-supply | 66.9 deg | 66.7 deg | |
| Phase margin, 100 pF in parallel with 10 kOhm | 57.6 deg | 60.0 deg | fast, 125 C, mid-supply |
| Gain margin, 100 pF in parallel with 10 kOhm | 10.3 dB | 11.6 dB | fast, 125 C, mid-supply |
| Overshoot of the normal-mode steps, fast, 125 C | 4.65 % | 6.18 % | |
| Overshoot of the normal-mode steps, every corner | 6.57 % | 8.03 % | typical, -40 C |
| Overload recovery, worst of 60 mismatch samples | 0.001 mV | 0.001 mV | typical, 125 C |
| Start-up, worst of 60 mismatch samples | 10.8 us | 11.1 us | fast, -40 C |
| Offset sigma, NMOS test mode, 30 samples | 1.26 mV | 0.94 mV | typical, 27 C |
| Offset sigma, PMOS test mode, 30 samples | 1.80 mV | 1.49 mV | typical, 27 C |
| Offset sigma, normal mode at 0.5 V, 30 samples | 1.94 mV | 1.60 mV | typical, 27 C |
| Input capacitance, input 0.5 V | 1.91 pF | 4.42 pF | typical, 27 C, 100 kHz |
| Input capacitance, mid-supply | 1.11 pF | 2.47 pF | typical, 27 C, 100 kHz |
| Input capacitance, input vdd - 0.5 V | 2.05 pF | 3.17 pF | typical, 27 C, 100 kHz |
| Quiescent current, highest | 611.9 uA | 612.3 uA | fast, 27 C |
| Gate area of input_n | 4110 um2 | 7710 um2 | |
| Gate area of summing_stage | 2990 um2 | 3390 um2 | |

Every row of the specification and of the project is met on the schematic, and the aims of 27 nV/rtHz at 10 kHz
and 300 nV/rtHz at 10 Hz are met at every input level. The offsets fell with the higher Gm, since the top sources,
the mirror and Rd3/Rd4 reach the input through it. The costs are the input capacitance, which more than doubles
with the input at 0.5 V (the NMOS pair is off there and its gate capacitance is not bootstrapped), 2.6 dB of gain
margin, 8 % of bandwidth at the bottom, two more Miller units, and input_n's area.

## Runs

`make attempt-figures` (doc/attempts/measure.py) on commit a13f9cb for the "Attempt 3" column and on the circuit of
commit 7851581 for "Before", outside CI, 2026-12-23. The steps of "How we got there" are scratch
`signoff sim ... --schematic` runs of the noise, loop and step_normal benches at the corners named, on trial sizes
that were not kept.

## The kept design with the core extracted

The whole sign-off of commit c297d2f (run 9, `signoff run signoff/courail.toml`, input_n, input_p and
summing_stage from their redrawn layouts, the other blocks from their schematics) ended SIGNOFF PASS with the
noise at 20.49 nV/rtHz at 10 kHz and 281.6 nV/rtHz at 10 Hz (both at slow, 125 C, input 0.5 V below vdd), the
lowest unity-gain bandwidth 2.50 MHz, the lowest phase margin 65.1 degrees, the lowest gain margin 12.1 dB and the
worst normal-mode overshoot 7.2 % (typical, -40 C).

With the summing stage's degeneration resistors then drawn as two units a side for the offset (commit bacce5a,
run 10), the noise is 20.48 and 281.4 nV/rtHz at the same point.
