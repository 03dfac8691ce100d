# Noise margin at slow, 125 C

The worst input noise was 29.5 nV/rtHz at 10 kHz against the specification's 30 (slow, 125 C, input 0.5 V
below vdd, NMOS pair alone). The contributions there were the input devices (11.9 nV/rtHz each, mostly
flicker), Rs (8.4 each), the bottom mirror (8.4 each), Rd3 (8.0 each), the top sources (6.9 each) and Rd4
(5.2 each). Everything after the pair is divided by the pair's Gm, so we raised Gm by lowering Rs, and kept
the unity-gain bandwidth with larger Miller capacitors. The aim was 27 nV/rtHz or less.

| Attempt | Rs | Miller capacitors | Noise, input 0.5 V from vdd | Lowest UGBW | Lowest phase margin |
|---|---|---|---|---|---|
| resistors at 2.85 um, values kept | 2.05 kOhm | 5.4 pF | 29.5 | 2.85 MHz | 60.5 deg |
| 1 | 1.70 kOhm | 6.5 pF | 27.3 | 2.70 MHz | 62.8 deg |
| 2 | 1.45 kOhm | 7.9 pF | 25.8 | 2.52 MHz | 65.0 deg |
| chosen | 1.55 kOhm | 7.4 pF | 26.4 | 2.56 MHz | 64.4 deg |

The noise column is slow, 125 C, input_side 1; the bandwidth is slow, 125 C, input_side 1 and the margin
fast, 125 C, mid-supply. The chosen values leave 28 % of bandwidth margin, since the extracted core will add
capacitance to the folding nodes. The keeper and the PMOS-only clamps of the note on falling-step undershoot
add nothing at 10 kHz, because both are off in normal mode at rest.

Runs: scratch ngspice runs of the noise and loop decks at slow and fast, 125 C, outside CI, 2026-12-23, and the
whole sign-off run of the schematic with these values on the same day.
