# Falling steps undershot by a fifth of the step

## Symptom
In normal mode the step from 3 V to 2 V undershot by 20 to 25 % of the step (typical, slow and fast at -40 C
and 125 C), while the rising step overshot by 3 to 7 %. In PMOS-only mode the step from 2 V to 1 V undershot
by 29 to 35 % at every corner. Settling still met 2 us in both modes.

## Cause
Normal mode: during the fall the NMOS pair pulls its whole 100 uA tail out of fold_top_a, but the top source
gives only 70 uA. The a-side cascode M5a turns off, float_top falls to about 0.9 V, and the bottom mirror loses
its input, so float_bot drops from 1.13 V to 0.79 V. The mirror gate carries about 3 pF of M4a and M4b, and it
is recharged only by the 20 uA branch current, so for 60 to 80 ns after the output reaches its target M4b
sinks too little, gate_n stays high and the output NMOS keeps pulling.

PMOS-only mode: the top sources drop to 20 uA there, so the falling slew is limited to 20 uA over the top
Miller capacitor, while the PMOS pair puts about 80 uA more into fold_bot_b than the mirror takes. M6b turns
off and fold_bot_b charges the bottom Miller capacitor up to 2.2 V. Its return after the slew pulls the output
down by a third of the step.

Raising the top sources above the NMOS tail would also have removed the collapse, but at 110 uA their noise
would have taken the worst input noise from 29.5 to about 31 nV/rtHz.

## Fix
- A keeper in the summing stage: MK2, a PMOS whose gate is fold_top_a, conducts only once fold_top_a has
  fallen about one threshold below vdd, and then feeds float_top from MK1, a 30 uA copy of the PMOS tail. The
  mirror stays alive through the fall. MK1 is off in NMOS-only mode, where a feed into the mirror would work
  against the slew (a first version fed from vbp instead stretched the NMOS-only settling to 1.8 us at typical
  and past 10 us at slow, -40 C).
- Clamps MCa and MCb (NMOS diodes, 100/0.5) on the bottom folding nodes, switched in by n_kill, so only in
  PMOS-only mode. Always-on diodes were tried first. With W 30 they left 10.5 % at fast, -40 C and already
  added 1 nV/rtHz of noise at slow, 125 C through their leakage, and with W 100 the noise reached 33 nV/rtHz.
  Switched diodes leak too at 125 C, several microamperes at the fast corner, and the leakage differed between
  the a and b sides because fold_bot_a sat 17 to 20 mV above fold_bot_b (M6a drains into float_bot, M6b into
  the lower gate_n). With W 60 that moved the PMOS-only output at mid-supply by 12.5 mV at fast, 125 C with
  high passives, and by 6.9 mV at 1.5 V and 4.5 V there. M6a is now 30 um wide against 40 for M6b, which puts
  the two folding nodes at the same voltage, so the two leakages cancel and the diodes could be made 100 wide.
  Lower folding nodes (a smaller replica resistor in the bias tree) also cut the leakage, but they left the
  bottom mirror out of saturation at fast, 125 C, and longer output-branch cascodes balanced the nodes but
  pushed the normal-mode overshoot to 11.7 %.
- Larger Miller capacitors (see the note on the noise margin) slow the slew a little, which also helps.

After the fix the worst overshoot at the sign-off corners is 7.3 % in normal mode (fast, 125 C), 4.9 % in
NMOS-only mode and 6.8 % in PMOS-only mode (fast, -40 C). The hardest crossing, slow transistors with low
passives at -40 C, gives 9.7 % in PMOS-only mode. The PMOS-only output error at mid-supply is at most 0.84 mV.

Runs: scratch ngspice runs of the sign-off's decks at the three corners and both temperatures, outside CI,
2026-12-22 and 2026-12-23.

## Later
The keeper made a stuck state at the top rail stable once mismatch was on, and the clamps left the low
normal-mode step undershooting by up to 26 %. Both were removed when the top sources were raised above the
NMOS tail (see the note on the output stuck at the top rail), which keeps every folding node out of collapse.
