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

Every figure meets its row at every crossing. The figures come from ``make crossings`` on commit bacce5a,
2026-12-24, with the drawn core extracted, on the sizes of the flicker-noise and offset work (the previous run, on
commit 9ca5c49, met every row as well). The operating-point bench also judges the two cascode
headroom rows there, because the cascodes once missed them at D, 125 C. The thinnest margins are the NMOS
cascode's Vds at D, 125 C (152.3 mV against 140.1), the output quiescent current's spread at D, -40 C (26.8 %
against 30) and the normal-mode overshoot at D, -40 C (8.7 % against 10, the rising 2 to 3 V step). The lowest
bandwidth is 2.57 MHz (D, 125 C, input 0.5 V) and the lowest phase margin 63.7 degrees (B, mid-supply).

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
     - at least 302
     - 515.0
     - 439.8
     - 587.2
     - 438.6
     - 514.5
     - 394.7
   * - input_p
     - input_p_gm: Gm (uS)
     - at least 306
     - 469.7
     - 425.8
     - 518.3
     - 424.3
     - 466.9
     - 388.2
   * - summing_stage
     - summing_stage_bias: output-branch current (uA)
     - 45.1 to 78.7
     - 57.33
     - 56.31
     - 56.54
     - 56.50
     - 57.16
     - 57.07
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
     - 542.8
     - 268.8
     - 416.0
     - 152.3
   * - 
     - operating_point: output NMOS current, mid-supply (uA)
     - 50 to 400
     - 116.6
     - 116.4
     - 68.63
     - 89.17
     - 160.8
     - 176.7
   * - 
     - operating_point: quiescent change over the input range (%)
     - at most 30
     - 11.45
     - 2.75
     - 6.34
     - 6.50
     - 26.76
     - 11.48
   * - 
     - operating_point: quiescent change in the test modes (%)
     - at most 30
     - 2.45
     - 1.41
     - 3.67
     - 0.42
     - 6.01
     - 1.05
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
     - 0.00232
     - 0.0254
     - 0.00254
     - 0.0233
     - 0.00177
     - 0.0240
   * - 
     - mode_check: output error in a test mode (mV)
     - at most 10
     - 0.167
     - 0.542
     - 0.182
     - 0.318
     - 0.309
     - 0.608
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
     - 3.10
     - 3.51
     - 4.28
     - 3.52
     - 3.08
     - 2.57
   * - 
     - loop: UGBW, input vdd - 0.5 V (MHz)
     - at least 2
     - 3.42
     - 3.63
     - 4.85
     - 3.61
     - 3.42
     - 2.65
   * - 
     - loop: phase margin, mid-supply (deg)
     - at least 55
     - 72.23
     - 63.71
     - 63.92
     - 64.51
     - 70.38
     - 70.09
   * - 
     - loop: gain margin, lowest of the three inputs (dB)
     - at least 10
     - 13.09
     - 13.20
     - 13.16
     - 12.99
     - 13.51
     - 13.38
   * - 
     - loop: phase at 1 Hz, mid-supply (deg)
     - -90 to 90
     - -0.438
     - -0.0621
     - -0.164
     - -0.0887
     - -0.297
     - -0.125
   * - 
     - step_normal: overshoot, worst of the three steps (%)
     - at most 10
     - 1.38
     - 4.67
     - 2.45
     - 3.52
     - 8.71
     - 4.62
   * - 
     - step_normal: settling, worst of the three steps (us)
     - at most 2
     - 0.335
     - 0.44
     - 0.405
     - 0.48
     - 0.315
     - 0.315
   * - 
     - step_p_only: overshoot, PMOS-only mode (%)
     - at most 10
     - 4.7e-04
     - 0.0157
     - 0.00634
     - 0.00510
     - 0.00133
     - 0.00133
   * - 
     - step_p_only: settling, PMOS-only mode (us)
     - at most 2
     - 0.395
     - 0.335
     - 0.30
     - 0.335
     - 0.40
     - 0.45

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
