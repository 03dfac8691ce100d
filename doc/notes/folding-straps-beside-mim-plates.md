# Folding straps too close to the MIM bottom plates

## Symptom
The first output_stage layout failed DRC on every Miller capacitor unit: KLayout reported capm.2b_a
(1.2 um between a bottom plate and other metal3) and Magic reported capm.11 (1.34 um between capm and
unrelated metal3), both along the channel between the two rows of units.

## Cause
The fold_top_b and fold_bot_b straps run on metal3 in that channel, where the top-plate tabs come down to them.
They had been drawn 0.8 um from the rows' metal3, which is enough for ordinary metal3 spacing but not for metal3
beside a MIM bottom plate.

## Fix
The straps now keep 1.2 um from the bottom plates (1.4 um from capm), so the channel is 0.8 um taller, and both
checks pass. The same spacing holds for any other metal3 that a later change brings near the capacitors.

Runs: `signoff run signoff/output_stage.toml --only drc` on the working copy before and after the change,
outside CI, 2026-12-24.
