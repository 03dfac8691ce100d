# Unity-gain bandwidth under 2 MHz at fast, 125 C

## Symptom
With two 7.3 pF Miller capacitors, the loop bench gave 1.94 MHz at fast, 5.5 V, 125 C with the input at vdd - 0.5 V, where the NMOS pair works alone with its body effect at its largest. The phase margin there was 81 degrees.

## Cause
Near the top rail only the NMOS pair works, its body effect is largest and, at 125 C, its devices' gm is lowest, so Gm is at its smallest there. The Miller capacitance had been sized from the plan's Gm figures and left too little margin for that case.

## Fix
Each Miller capacitor is now three 30 um x 30 um MIM units (5.4 pF), so the slowest case rose to 2.4 MHz and the phase margin is still 75 degrees or more at the crossings that were run (scratch loop runs at ss and ff, -40 C and 125 C, with nominal passives).

Runs: loop-gain runs of the scratch netlist in plain ngspice on the kit's ss and ff libraries with nominal passives, outside CI, 2026-12-22. The whole sign-off run in CI later gave at least 2.85 MHz at every corner.
