Crossings
=========

The sign-off corners move process, supply and passives together. Before the corners count as closed, each
block's shortest bench runs once outside CI at the crossings that the specification's ranges allow, with the
drawn core extracted as in the sign-off and the other leaves from their schematics. ``make crossings`` runs
them through ``crossings/courail-crossings.toml``, which holds the corners below and the two cascode headroom
rows. Its other figures are read against the sign-off's rows by hand.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd
     - vdd_logic
     - Temperature
     - Passives
   * - A: slow and cold at the highest supply
     - ss
     - 5.5 V
     - 1.62 V
     - -40 C
     - high
   * - B: fast and hot at the lowest supply
     - ff
     - 4.5 V
     - 1.98 V
     - 125 C
     - low
   * - C: slow transistors with low passives
     - ss
     - 4.5 V
     - 1.62 V
     - -40 C and 125 C
     - low
   * - D: fast transistors with high passives
     - ff
     - 5.5 V
     - 1.98 V
     - -40 C and 125 C
     - high

A is the level shifter's hardest flip (0.72 V of pull-down overdrive against the latch at 5.5 V). The blocks
with no bench of their own are read through the amplifier's benches: class_ab and output_stage through
operating_point, the whole amplifier through loop and the steps.

Results
-------

Every figure meets its row at every crossing. The figures come from ``make crossings`` on commit 9ca5c49,
2026-12-23, with the drawn core extracted. The operating-point bench also judges the two cascode headroom rows
there, because the cascodes once missed them at D, 125 C. The thinnest margins are the NMOS cascode's Vds at
D, 125 C (152.2 mV against 140.1) and the output quiescent current's spread at D, -40 C (27.0 % against 30).
The lowest bandwidth is 2.82 MHz and the lowest phase margin 63.7 degrees (B, mid-supply).

.. list-table::
   :header-rows: 1

   * - Block
     - Bench and figure
     - Row
     - A
     - B
     - C cold
     - C hot
     - D cold
     - D hot
   * - input_n
     - input_n_gm: Gm (uS)
     - at least 202
     - 348.2
     - 325.1
     - 412.4
     - 324.7
     - 347.4
     - 280.1
   * - input_p
     - input_p_gm: Gm (uS)
     - at least 206
     - 348.5
     - 338.2
     - 402.5
     - 337.4
     - 346.7
     - 295.1
   * - summing_stage
     - summing_stage_bias: output-branch current (uA)
     - 45.1 to 78.7
     - 57.25
     - 56.23
     - 56.39
     - 56.47
     - 57.04
     - 57.04
   * - class_ab, output_stage
     - operating_point: PMOS cascode Vds (mV)
     - at least 172.5
     - 642.0
     - 293.9
     - 730.9
     - 380.1
     - 551.5
     - 197.7
   * - 
     - operating_point: NMOS cascode Vds (mV)
     - at least 140.1
     - 433.9
     - 228.0
     - 542.9
     - 268.8
     - 416.0
     - 152.2
   * - 
     - operating_point: output NMOS current, mid-supply (uA)
     - 50 to 400
     - 116.4
     - 116.2
     - 68.64
     - 88.95
     - 160.6
     - 176.1
   * - 
     - operating_point: quiescent change over the input range (%)
     - at most 30
     - 11.69
     - 2.89
     - 6.28
     - 6.34
     - 27.00
     - 11.60
   * - 
     - operating_point: quiescent change in the test modes (%)
     - at most 30
     - 2.64
     - 1.55
     - 3.76
     - 0.54
     - 6.17
     - 1.15
   * - level_shifter
     - level_shifter: rise delay (ns)
     - at most 100
     - 6.00
     - 8.50
     - 7.50
     - 11.50
     - 4.60
     - 7.10
   * - 
     - level_shifter: out at rest (V)
     - at most 0.1
     - 4.4e-09
     - 3.8e-09
     - 3.2e-09
     - 5.6e-09
     - 2.8e-09
     - 5.0e-09
   * - mode_switches
     - mode_check: disabled tail (%)
     - at most 1
     - 0.00172
     - 0.0174
     - 0.0016
     - 0.0152
     - 9.4e-04
     - 0.0164
   * - 
     - mode_check: output error in a test mode (mV)
     - at most 10
     - 0.288
     - 1.58
     - 0.388
     - 0.715
     - 0.795
     - 1.72
   * - bias_tree
     - bias_monitor: ibias_out current (uA)
     - 8 to 12
     - 9.83
     - 9.58
     - 9.69
     - 9.74
     - 9.74
     - 9.78
   * - amplifier
     - loop: UGBW, input 0.5 V (MHz)
     - at least 2
     - 3.41
     - 4.03
     - 4.91
     - 4.12
     - 3.35
     - 2.85
   * - 
     - loop: UGBW, input vdd - 0.5 V (MHz)
     - at least 2
     - 3.49
     - 4.03
     - 5.15
     - 4.03
     - 3.47
     - 2.82
   * - 
     - loop: phase margin, mid-supply (deg)
     - at least 55
     - 73.82
     - 63.70
     - 64.93
     - 64.19
     - 72.24
     - 71.05
   * - 
     - loop: gain margin, lowest of the three inputs (dB)
     - at least 10
     - 15.62
     - 15.56
     - 14.38
     - 13.36
     - 15.77
     - 15.97
   * - 
     - loop: phase at 1 Hz, mid-supply (deg)
     - -90 to 90
     - -0.273
     - -0.0266
     - -0.0877
     - -0.0461
     - -0.142
     - -0.0541
   * - 
     - step_normal: overshoot, worst of the three steps (%)
     - at most 10
     - 0.238
     - 4.34
     - 1.98
     - 4.12
     - 5.86
     - 3.33
   * - 
     - step_normal: settling, worst of the three steps (us)
     - at most 2
     - 0.28
     - 0.42
     - 0.42
     - 0.475
     - 0.265
     - 0.275
   * - 
     - step_p_only: overshoot, PMOS-only mode (%)
     - at most 10
     - 6.5e-04
     - 0.0324
     - 0.00963
     - 0.0138
     - 0.00131
     - 0.00214
   * - 
     - step_p_only: settling, PMOS-only mode (us)
     - at most 2
     - 0.325
     - 0.255
     - 0.23
     - 0.25
     - 0.325
     - 0.365

Misses met on the way
---------------------

The crossing runs missed rows twice. Each miss was mended in the circuit, and the case stays covered by
``make crossings``. The first runs, on the schematic of commit 75ffdfb, missed three rows:

- At D, 125 C the output-branch NMOS cascode had 10.6 mV of Vds above its Vdsat (row limit 50 mV then). The
  output NMOS and its bias diode are now half as wide, and the bottom folding nodes 2 % lower (note on the
  output-branch cascode at fast with high passives).
- At D, 125 C the PMOS-only output error at mid-supply was 12.5 mV against 10, from the clamp diodes' leakage.
  M6a is now narrower than M6b so the two leakages cancel (note on falling-step undershoot, and finding H1 of
  the design review).
- At C, -40 C the PMOS-only overshoot was 10.1 % with the clamps at W 60. They are now W 100.

After the folding sources were raised above the tails (commit 9e68bb1), both output-branch cascodes missed
their headroom rows at D, 125 C: 120.4 mV (PMOS) against 172.5 and 102.8 mV (NMOS) against 140.1. Their biases
came from fixed resistors whose drops grew with the passives. The biases are now replicas of the top sources
and the bottom mirror, and the output PMOS is a quarter narrower (note on the cascode headroom at fast
transistors with high passives). The crossings configuration now holds those two rows.

Not run at the crossings: the noise, offset, DC sweep, follow, swing, supply-current and startup benches, since
they are not any block's shortest bench, and the level shifter's mismatch row.
