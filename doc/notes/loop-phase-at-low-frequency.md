# Loop bench rejected a stable loop at fast, -40 C

## Symptom
The first whole sign-off run printed 0 MHz and 0 degrees for the loop at fast, input_side 0, -40 C. The loop gain there starts at 95 dB with a phase of -180 degrees at 1 Hz, rises to -90 degrees by a few kHz, and crosses 0 dB near 10 MHz with about 113 degrees of lag. The operating point of that run is normal (out at 2.750 V with the input at 2.750 V), and the step benches settle at that corner.

## Cause
The bench forced both figures to 0 whenever the phase at 1 Hz was more than 90 degrees from zero, which was meant to catch a loop wired with the wrong sign. This loop gain behaves as -A/(1 - s/p), an open-loop right-half-plane pole near 100 Hz with an inverted DC sign. Above the pole it is the same integrator as a normal loop, and once the loop is closed it is stable, because the one right-half-plane pole is matched by one encirclement of -1. The bench judged the shape at 1 Hz, not the margin at the crossing.

## Fix
The bench now wraps the phase at each 0 dB crossing into (-360, 0] degrees and takes the margin from that. A wrong-sign loop (-270 degrees in the mid-band) still gives a negative margin. The case above now reads 10.54 MHz and 66.6 degrees.

## Still open
The right-half-plane pole means that the open-loop gain path has a small positive feedback at DC, most likely a negative output conductance at the high-impedance node of the output branch, at this corner only. It does no harm in the unity-gain buffer, but it has not been traced to a device yet.

Runs: the first whole `signoff run` of 2026-12-22, and its run deck for that case rerun by hand with the new measurement.
