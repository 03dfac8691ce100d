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
