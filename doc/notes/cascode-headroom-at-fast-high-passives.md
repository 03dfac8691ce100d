# Cascode headroom lost at fast transistors with high passives

## Symptom
At the crossing of fast transistors with high passives, 5.5 V, 125 C, the output-branch cascodes kept only
120.4 mV (PMOS, fold_top_b - gate_p) and 102.8 mV (NMOS, gate_n - fold_bot_b) of Vds, against the rows' 172.5
and 140.1 mV (`make crossings` on commit 9e68bb1). The sign-off corners met both rows (202 and 155 mV at worst).

## Cause
vbp_cas and vbn_cas were set by 10 uA through fixed resistors, Rpc (51 kOhm) and Rnc (42 kOhm), so each folding
node sat a whole resistor drop from its rail. Only the part of that drop that stands for Rd3 or Rd4 needs to
move with the passives, yet all of it grew by about 14 % with high passives, while fast, hot transistors need
the least gate drive and bring gate_p and gate_n closest to the folding nodes. The window at that crossing is
narrow in any case. On the PMOS side, Rd3's drop (0.40 V), M3's Vdsat (0.13 V) and the row's 172.5 mV leave
27 mV below the output PMOS's Vgs of 0.73 V. On the NMOS side, 68 mV are left.

## Fix
The cascode biases are now replicas of the devices that they protect.

- Rpc is twelve units of Rd3's resistor at 10 uA. Eleven of them carry Rd3's drop at 110 uA, and the twelfth
  adds a margin that moves with the passives. MPc is a narrow diode at M5b's L and about five times its current
  density, so its Vgs exceeds M5b's by about M3's Vdsat at every process corner and temperature.
- Rnc is four parallel strings of eleven Rd4 units at 40 uA, which carry Rd4's drop at 110 uA. MNc is at M6b's
  L and 15 times its density. A replica diode at a longer L tracks temperature better but process worse (L 1
  and 2 um were tried).
- The output PMOS and its quiescent-current diode MDp1 are a quarter narrower (300 and 45 um). gate_p moves
  about 18 mV further from the PMOS folding node, and the high-side swing grows from 10 to 12 mV.

On the schematic, M3 keeps 16 to 43 mV above its Vdsat and M4 keeps 36 to 135 mV at the sign-off corners and
every crossing. Before, the margins were 37 to 117 mV for M3 and 26 to 251 mV for M4. At the crossing the
cascodes now have 197.7 and 152.2 mV with the core extracted.

Two things were met on the way.

- The NMOS replica first ran at 10 uA with MNc 1.4 um wide. Its flicker noise, with MN1's through MP1, then
  reached the output through the output-branch cascodes. At 0.5 V input, noise at 10 kHz rose from 26.4 to
  28.2 nV/rtHz at typical, 125 C, and from 18.2 to 22.1 at -40 C. A run with the cascodes' gates filtered
  (outside the design) confirmed that path. The gain from vbn_cas to the output at 10 kHz depends on how far
  fold_bot sits above M4's saturation edge. It rose fourfold at typical, -40 C, where the replica had moved
  fold_bot 70 mV lower. Running the replica at 40 uA gives MNc four times the area. The noise at 0.5 V is now
  27.1 nV/rtHz at typical, 125 C, with the core extracted (26.4 before the change), and the quiescent current
  rises by 30 uA.
- The kit's pfet_g5v0d10v5 model gives a diode at L 0.5 um, near the low end of its 3 to 7 um width bin, up to
  7 uA of substrate current at 1 V (W 3.1 um at fast, -40 C). A sweep of MPc's width therefore gave a false
  operating point. MPc is 5 um wide, where that current is below 1 pA at every corner.
- Narrowing the output NMOS and its diode MDn1 by a fifth (40 and 12 um), to win headroom on the NMOS side as
  well, took the output quiescent current's spread over the input range to 30.9 % at fast, -40 C (row
  quiescent_tracking, at most 30 %). That change was taken back; the NMOS side is held by the replica alone.

Runs: scratch ngspice sweeps of the operating point and noise decks on the schematic at the sign-off corners and
the crossings, outside CI; `signoff sim` of operating_point and noise with the core extracted, and `make
crossings`, on the final sizes, 2026-12-23. The whole sign-off in `make test` on commit 1bfddb5 (run 7) then
ended SIGNOFF PASS, with 273.3 and 196.2 mV of cascode Vds at slow, 125 C and 28.5 nV/rtHz at 10 kHz at worst.
