# Bottom mirror out of headroom with the input at 0.5 V

## Failure

Flicker-noise attempts 1 and 2 gave the bottom mirror (M4a, M4b) more gate area at about the same W/L, and the
10 Hz noise with the input at 0.5 V fell less than the area promised (395 to 341 and 266 nV/rtHz). Attempt 2 also
took the cold normal-mode overshoot to 17.4 %, against the project's row of 10 %, and its phase margin at fast,
125 C, mid-supply to 56.1 degrees, under the 58 that the schematic must keep.

## Cause

With the input at 0.5 V only the PMOS pair works, and the bottom mirror carries about 118 uA. At W/L 80 it had
0.23 V of Vds against 0.20 V of Vdsat (a scratch `signoff sim --schematic` at typical, 125 C on the circuit of
commit 7851581, outside CI). So near the edge of
saturation, its output conductance let the noise of the bottom cascodes, MNc and MN1 through to the folding node.
Together they gave 35 % of the noise power at that input level. A larger mirror at the same W/L adds capacitance at
the folding node and lowers its pole, and a 1 V step that slews drives float_bot further, so the cold overshoot
rose with each step in area.

## Fix

The mirror is at W 400, L 2.3 (W/L 174, 1.28 times the old area), so it stays saturated at the bottom of the
range. The share of the cascodes and the bias tree at 0.5 V fell from 35 % to 8 %. The NMOS pair took the gate
area instead, where it does not load a folding node (flicker-noise attempt 3). Larger mirrors (W 460 and 520 at
L 2.3) gained 14 and 25 nV/rtHz but took the cold overshoot to 9.5 and 10.1 %, so the mirror was left at W 400.

## Test

The noise rows at the three input levels and the overshoot rows at every corner of `signoff/courail.toml`. The
figures of each attempt are in the flicker-noise attempt records (`make attempt-figures`, schematic); the shares
of 35 % and 8 % come from the noise bench's grouped contributions in scratch runs of the trial sizes. With the
core extracted (run 10, commit bacce5a) the noise at 0.5 V is 240.0 nV/rtHz at 10 Hz and 19.6 at 10 kHz, and the
worst normal-mode overshoot 7.2 %.
