# Loop gain with an inverted DC sign at the fast corner

## Symptom
The first whole sign-off run printed 0 MHz and 0 degrees for the loop at fast, input_side 0, -40 C. The loop
gain there starts at 95 dB with a phase of -180 degrees at 1 Hz, rises to -90 degrees by a few kHz, and
crosses 0 dB near 10 MHz. The same shape appeared at fast, 125 C. Typical and slow start near 0 degrees.

## Cause
The open-loop gain behaves as -A/(1 - s/p), a right-half-plane pole near 100 Hz. We injected a test current
into gate_p, gate_n, float_top, float_bot and each folding node with the loop closed at DC and the input held,
and read the real part of each node's impedance at 0.1 Hz. At fast, -40 C gate_p and gate_n read -2.3 MOhm
and the b folding nodes -50 to -85 kOhm, while typical reads +5.9 MOhm at the gate nodes. Zero-volt sources on
every device at the gate nodes showed that the currents into the drain and out of the source of MABn differed
by 1.85 A per ampere injected. The kit's NMOS model has impact ionization (alpha0, beta0), and MABn, the NMOS
of the floating class-AB control, had 3.6 V across it at 5.5 V (31 nA of substrate current, against 3.6 nA at
typical). That current grows with the voltage between gate_p and gate_n, so it is a negative conductance on
the output branch's high-impedance node, and at the fast corner it outweighed the cascodes' output
conductance. Longer cascodes made it worse, because they lowered the positive conductance that had been
hiding it.

## Fix
An NMOS diode (MABd, 5/0.5) in series with the drain of MABn, and the same (MTWd) in the twin on the mirror
branch, take about 1 V off each, so MABn sees about 2.6 V and its substrate current falls by more than an
order of magnitude. Cascodes gated by iab_p and iab_n were tried first and fixed the sign too, but they
squeezed the class-AB control at slow, -40 C, where the output quiescent current fell to 3 uA. With the
diodes the lower Vds of MABn cut the output quiescent current by about 11 % (its drain-induced barrier
lowering), so MABn and MTWn went from 5 to 6 um wide, which restored the output-branch cascode's headroom at
slow, 125 C from 49 to 58 mV.

The loop bench now prints its phase at 1 Hz, and a project row holds it within 90 degrees of zero. After the
fix it is within 1 degree of zero at every corner and input level.

Runs: scratch ngspice AC runs with a test current at each node and zero-volt sources on the devices, fast and
typical at -40 C, outside CI, 2026-12-23; then the loop deck at every corner and input_side.
