Crossings
=========

The locked corners pair slow silicon with low supplies and fast silicon with high ones. ``make crossings``
runs each block's bench once more at the crossings that the specification's ranges allow (vdd 1.08 to 1.32 V,
avdd 3.0 to 3.6 V, -40 to 125 C), outside CI. The crossings are corners of crossings/abemux_crossings.toml,
and scripts/crossings.py writes the table to build/crossings/table.md. These benches run the core as its
schematic, so the tracking figures below do not include the drawn core's wiring.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temperature
     - vdd, avdd
     - Passives
   * - slow_cold
     - ss
     - -40 C
     - 1.08 V, 3.0 V
     - wcs
   * - fast_hot_low
     - ff
     - 125 C
     - 1.08 V, 3.0 V
     - bcs
   * - sf_cold, fs_cold
     - sf, fs
     - -40 C
     - 1.08 V, 3.6 V
     - typical
   * - sf_hot, fs_hot
     - sf, fs
     - 125 C
     - 1.08 V, 3.6 V
     - typical
   * - low_vdd_high_avdd
     - ss
     - -40 C
     - 1.08 V, 3.6 V
     - typical
   * - high_vdd_low_avdd
     - ss
     - -40 C
     - 1.32 V, 3.0 V
     - typical
   * - ss_fast_passives
     - ss
     - -40 C
     - 1.08 V, 3.0 V
     - bcs
   * - ff_slow_passives
     - ff
     - 125 C
     - 1.32 V, 3.6 V
     - wcs

Results
-------

The run below is ``make crossings JOBS=8`` on a clean clone of revision ca115c9, 21 minutes. Every bench passed at
every crossing: tswitch_dc, tracking, bias_settle, stack_stress, level_shifter, supply_ramp, gate_driver,
power_gate and sequencer (0 of 90 runs failed or missed a row). The tracking bench drives path A differentially
and prints the worse of its p and n cells. The shifter's column is from a later run of its bench alone,
``python3 scripts/crossings.py --bench level_shifter -j 2`` on revision e41719f, where the bench loads the
shifters as the macro does: a path's shifter drives the four stack enables of its two cells (50 by 0.45 um
sg13_hv gates) and 142 fF of wire from off_h, and the bias shifter drives the bias's pin switch and clamps from
on_h. It passed at every crossing. The rows these benches carry read as follows.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Shifter sg13_hv stress, V
     - Stack sg13_hv stress, V
     - Tracking against input, %
     - Tracking against 1 MHz, %
     - Ron flatness, %
     - Switch Vgs, V
     - Shifter rest margin, V
     - Rail at reset release, %
   * - slow_cold
     - 2.704
     - 2.54
     - 6.44
     - 3.53
     - 3.58
     - 1.008
     - 0.197
     - 99.87
   * - fast_hot_low
     - 2.573
     - 2.50
     - 7.18
     - 4.06
     - 2.62
     - 0.795
     - 0.198
     - 99.65
   * - sf_cold
     - 3.272
     - 3.10
     - 6.78
     - 3.53
     - 3.65
     - 0.964
     - 0.198
     - 99.89
   * - fs_cold
     - 3.214
     - 3.10
     - 6.96
     - 3.50
     - 3.62
     - 0.921
     - 0.197
     - 99.60
   * - sf_hot
     - 3.230
     - 3.10
     - 6.86
     - 3.69
     - 2.70
     - 0.897
     - 0.197
     - 99.82
   * - fs_hot
     - 3.170
     - 3.10
     - 7.06
     - 3.66
     - 2.59
     - 0.850
     - 0.197
     - 99.70
   * - low_vdd_high_avdd
     - 3.298
     - 3.10
     - 6.71
     - 3.36
     - 3.60
     - 0.983
     - 0.197
     - 99.68
   * - high_vdd_low_avdd
     - 2.526
     - 2.53
     - 6.57
     - 3.61
     - 3.57
     - 1.000
     - 0.195
     - 99.94
   * - ss_fast_passives
     - 2.711
     - 2.50
     - 6.79
     - 3.64
     - 3.64
     - 0.953
     - 0.197
     - 99.24
   * - ff_slow_passives
     - 3.130
     - 3.10
     - 6.95
     - 3.67
     - 2.29
     - 0.871
     - 0.197
     - 99.85

The tightest figure is the output cascode of a path's shifter at low_vdd_high_avdd, 3.298 V against the 3.3 V
stress rule. The latch cascode, which the load does not reach, read 3.297 V there in a run of the same bench that
printed each pair of nodes, and with the earlier 190 fF load the bench read 3.297 V. Before the shifter was mended
it read 3.31 to 3.38 V at ss, sf and fs with vdd 1.08 V and avdd 3.6 V at -40 C (design notes). The gate driver's
discharge waits 2.9 to 5.1 ns after src_en falls. The shunt waits 9.8 to 18.7 ns, since it now follows a copy of
the gate discharge, which is slowest at ss and -40 C. The bias line vbn settles in 36 to 57 ns and vbp in 21 to
25 ns.
