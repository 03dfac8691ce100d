Crossings
=========

The sign-off corners move process, supply and passives together. Before the corners count as closed, each
block's shortest bench runs once outside CI at the crossings that the specification's ranges allow, with the
drawn core extracted as in the sign-off and the other leaves from their schematics. ``make crossings`` runs
them through ``crossings/courail-crossings.toml``, which holds the corners below and no rows, so its figures
are read against the sign-off's rows by hand.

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

After the folding sources were raised above the tails, ``make crossings`` was run again on commit 9e68bb1
(2026-12-23). Two figures miss their rows at D, fast transistors with high passives, 125 C: the PMOS cascode's
Vds is 120 mV against 172.5 and the NMOS cascode's 103 mV against 140.1 (operating_point). The cascode biases
come from fixed resistors (Rpc 51 kOhm, Rnc 42 kOhm) whose drops grow 14 % with high passives while fast
transistors need less gate drive, and the repair moved fold_top 0.1 V down and fold_bot 20 mV up to give Rd3
and Rd4 more drop. Both misses stand in ``signoff/pending``; they are not mended yet. The output quiescent
current's spread at D, -40 C is 29.8 % against 30. Everything else meets its row, with these worst figures:
input_n Gm 280 uS (D, 125 C), input_p Gm 295 uS (D, 125 C), branch current 56.6 to 58.1 uA, overshoot 5.2 %
(B, high step), settling 0.55 us (C, 125 C, high step), lowest UGBW 2.79 MHz and phase margin 62.3 degrees
(D and C, 125 C), gain margin 16.2 dB, level-shifter rise 11.5 ns, mode error 1.8 mV, bias monitor 9.54 uA.

The table below is of the circuit before that repair.

Every figure meets its row at every crossing. The figures come from ``make crossings`` on commit 7bbb189,
2026-12-23. The thinnest margins are the overshoot at C, -40 C (9.4 % in normal mode and 9.5 % in PMOS-only
mode against 10; the schematic of the same core gives 3.1 % and 9.7 %, so the extracted wiring on the mirror's
gate costs most of it in normal mode) and the NMOS cascode's Vds at D, 125 C (148 mV against 140.1).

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
     - at least 212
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
     - 13.5 to 26.4
     - 18.36
     - 17.78
     - 17.41
     - 17.41
     - 18.7
     - 18.91
   * - class_ab, output_stage
     - operating_point: PMOS cascode Vds (mV)
     - at least 172.5
     - 675.1
     - 359.1
     - 775.9
     - 456.5
     - 572.2
     - 249.5
   * - 
     - operating_point: NMOS cascode Vds (mV)
     - at least 140.1
     - 364.5
     - 279.5
     - 541.3
     - 326.7
     - 353.8
     - 148.4
   * - 
     - operating_point: output NMOS current, mid-supply (uA)
     - 50 to 400
     - 178.9
     - 155.8
     - 104.1
     - 119.6
     - 249.4
     - 252.4
   * - 
     - operating_point: quiescent change over the input range (%)
     - at most 30
     - 14.29
     - 17.76
     - 18.83
     - 19.55
     - 21.1
     - 11.41
   * - 
     - operating_point: quiescent change in the test modes (%)
     - at most 30
     - 8.162
     - 5.892
     - 15.1
     - 6.59
     - 8.838
     - 3.694
   * - level_shifter
     - level_shifter: rise delay (ns)
     - at most 100
     - 6
     - 8.5
     - 7.5
     - 11.5
     - 4.6
     - 7.1
   * - 
     - level_shifter: out at rest (V)
     - at most 0.1
     - 4.4e-09
     - 3.8e-09
     - 3.2e-09
     - 5.6e-09
     - 2.8e-09
     - 5e-09
   * - mode_switches
     - mode_check: disabled tail (%)
     - at most 1
     - 0.00014
     - 0.01782
     - 0.00072
     - 0.01554
     - 0.00015
     - 0.0103
   * - 
     - mode_check: output error in a test mode (mV)
     - at most 10
     - 0.01811
     - 0.3811
     - 0.07309
     - 0.4297
     - 0.0181
     - 1.027
   * - bias_tree
     - bias_monitor: ibias_out current (uA)
     - 8 to 12
     - 9.876
     - 9.461
     - 9.728
     - 9.678
     - 9.821
     - 9.819
   * - amplifier
     - loop: UGBW, input 0.5 V (MHz)
     - at least 2
     - 3.422
     - 3.947
     - 4.905
     - 4.044
     - 3.411
     - 2.875
   * - 
     - loop: UGBW, input vdd - 0.5 V (MHz)
     - at least 2
     - 3.316
     - 3.661
     - 4.834
     - 3.626
     - 3.33
     - 2.6
   * - 
     - loop: phase margin, mid-supply (deg)
     - at least 55
     - 74.28
     - 61.14
     - 64.78
     - 61.85
     - 73.32
     - 70.41
   * - 
     - loop: phase at 1 Hz, mid-supply (deg)
     - -90 to 90
     - -0.6548
     - -0.06947
     - -0.2632
     - -0.0931
     - -0.6812
     - -0.2367
   * - 
     - step_normal: overshoot, normal mode (%)
     - at most 10
     - 2.825
     - 6.531
     - 9.429
     - 4.568
     - 2.062
     - 2.781
   * - 
     - step_normal: settling, normal mode (us)
     - at most 2
     - 0.23
     - 0.235
     - 0.245
     - 0.26
     - 0.2
     - 0.235
   * - 
     - step_p_only: overshoot, PMOS-only mode (%)
     - at most 10
     - 1.573
     - 0.01638
     - 9.465
     - 0.0064
     - 0.5017
     - 0.0015
   * - 
     - step_p_only: settling, PMOS-only mode (us)
     - at most 2
     - 0.5
     - 0.44
     - 0.48
     - 0.415
     - 0.47
     - 0.82

Misses met on the way
---------------------

The first crossing runs, on the schematic of commit 75ffdfb, missed three rows. Each was mended in the
circuit, and the case stays covered by ``make crossings``:

- At D, 125 C the output-branch NMOS cascode had 10.6 mV of Vds above its Vdsat (row limit 50 mV then). The
  output NMOS and its bias diode are now half as wide, and the bottom folding nodes 2 % lower (note on the
  output-branch cascode at fast with high passives).
- At D, 125 C the PMOS-only output error at mid-supply was 12.5 mV against 10, from the clamp diodes' leakage.
  M6a is now narrower than M6b so the two leakages cancel (note on falling-step undershoot, and finding H1 of
  the design review).
- At C, -40 C the PMOS-only overshoot was 10.1 % with the clamps at W 60. They are now W 100.

Not run at the crossings: the noise, offset, DC sweep, follow, swing, supply-current and startup benches, since
they are not any block's shortest bench, and the level shifter's mismatch row.
