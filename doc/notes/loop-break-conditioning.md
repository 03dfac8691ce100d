# Loop bench gave a phase margin of -503 degrees

## Symptom
At typical, input_side 1, -40 C, the loop bench printed 5.48 MHz and -503 degrees, while the other five cases gave 64 to 77 degrees. The loop gain it had computed jumped by tens of dB between neighbouring frequency points and crossed 0 dB 36 times.

## Cause
The loop was broken with a 1e9 H inductor and driven through a 1e3 F capacitor. At 1 Hz their impedances differ by about 13 decades, and the AC solution lost its accuracy in that case. The circuit was not at fault.

## Fix
The break now uses 1e6 H and 1 F, which still puts the break corner near 0.2 mHz but spans six decades less. The same run gives 4.36 MHz and 72.4 degrees, and the mid-supply case at 125 C is unchanged (6.717 MHz against 6.712 MHz, 64.7 degrees).

Runs: `signoff sim` of the loop bench at typical, and the same run deck rerun by hand with the new break, outside CI, 2026-12-22.
