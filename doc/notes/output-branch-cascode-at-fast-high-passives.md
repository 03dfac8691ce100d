# Output-branch NMOS cascode at fast transistors with high passives

## Symptom
At the crossing of fast transistors with high passives (5.5 V, 125 C) the operating_point bench gave the
output-branch NMOS cascode M6b 10.6 mV of Vds above its Vdsat, against 58 mV at the worst sign-off corner.
With 5.5 V at slow, 125 C and high passives it was out of saturation.

## Cause
The bottom folding nodes follow the bias tree's replica, a 10 uA current in a poly resistor, so they sit
14 % higher with high passives (0.56 V). gate_n follows the output NMOS's Vgs at its quiescent current,
which is lowest at fast and hot (0.6 to 0.65 V). The two corners squeeze M6b from both sides.

## Fix
The output NMOS and its bias diode MDn1 in the class-AB control are half as wide (50 and 15 um), which
keeps the quiescent current and raises gate_n by about 50 mV. M6b now has 58.7 mV at that crossing and at
least 108 mV at the sign-off corners. The output now comes within 30 mV of a rail into 10 kOhm at fast,
125 C with high passives (the stretch row allows 50). Moving the folding nodes down by 60 mV instead took the
bottom mirror out of saturation at fast, 125 C.

The restated headroom row (M6b's Vds against its largest Vdsat at the sign-off corners plus 50 mV) then read
138.5 mV at that crossing with the core extracted, against 140.1. The replica resistor Rnc is now 2 % shorter
(L 245 um), which lowers the bottom folding nodes by about 10 mV: M6b gains 10 mV and the bottom mirror keeps
40 mV above its Vdsat at fast, 125 C, input 0.5 V.

Runs: scratch ngspice runs of the operating_point, loop, step and swing decks at the sign-off corners and at
the crossings, outside CI, 2026-12-23.
