# Planted Miller fault on the top capacitor missed the margin row by 0.01 degree

## Symptom
The first version of the planted output-stage fault built CCp (fold_top_b to out) from one MIM unit instead
of three. The patched copy gave a worst phase margin of 54.986 deg at fast, mid-supply, 125 C against the
row's 55, and every other case met the row. A fault that fails its row by 0.014 deg would stop failing after
almost any change to the output branch, so it cannot stand as a planted case.

## Cause
The two Miller capacitors do not carry equal shares of the compensation. With the input at mid-supply both
pairs conduct, but the loop through the bottom folding node (CCn, fold_bot_b) sets more of the crossing than
the loop through the top one. Losing two thirds of CCp raised the crossing at fast, 125 C from 7.32 to 9.83 MHz,
while the same loss on CCn raises it to 13.14 MHz.

## Fix
The fault now takes CCn down to one unit. The patched copy gives 51.50 deg at fast, mid-supply, 125 C, and
signoff's own fault run (`signoff run ... --only faults`) reports phase_margin failed there.

Runs: `signoff sim signoff/courail.toml loop` at typical, slow and fast on patched copies of commit ab1c002,
outside CI, 2026-12-23.

## Later
With the folding sources above the tails the phase margin rose to 64.8 deg, and the single-unit CCn left it at
63.6 deg on the schematic, so the fault no longer moved the phase margin row. It was aimed at the middle
step's overshoot, which it took to 15.2 % on the schematic, but with the core extracted that step read
7.96 % at worst and the whole run of commit c6fdee7 reported the fault uncaught. It now aims at the high
normal-mode step (3.5 V to 4.5 V), which the patched copy takes to 14.1 and 14.2 % at typical, and
`signoff run --only faults` reports it caught.

Runs: `signoff sim` of the loop and step_normal benches on a patched schematic copy, and the fault runs of
the whole sign-off, outside CI and in it, 2026-12-23.
