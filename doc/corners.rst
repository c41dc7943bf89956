Corner crossings
================

The four corners of the configuration (tt, ss_cold, ss_hot, ff_cold) pair slow transistors with a low supply and fast ones with a high supply. The crossings below run the other pairings once, outside CI: sf and fs at 1.2 V and 27 C, ff at 1.08 V and 85 C (ff_hot_low), ss at 1.32 V and -40 C (ss_cold_high), and tt transistors with wcs and with bcs passives (tt_wcs, tt_bcs). They ran on 2026-12-23 with ``make crossings`` (sweeps/crossings.toml: sync, offset and startup; 2026-12-23 at 23:57, run build/signoff/crossings), with the extracted mixcore of the present shaper and 3 um switches (10f019a) and the divider, filters and bias as schematics. The offset figures are nominal runs without mismatch samples. The verdict of that run was SIGNOFF PASS: every crossing met every row of the configuration.

.. list-table::
   :header-rows: 1

   * - Crossing
     - conv_gain_db
     - chain_gain_db
     - lo_gap_ps
     - duty
     - power_mw
     - offset_i_mv
     - offset_q_mv
     - lo_start_ns
     - settle_ns
   * - sf
     - -0.98
     - 18.79
     - 0.15
     - 0.216
     - 4.55
     - 0.99
     - -0.28
     - 85.3
     - 590
   * - fs
     - -0.95
     - 18.83
     - 9.55
     - 0.191
     - 4.53
     - 0.61
     - -0.62
     - 88.2
     - 610
   * - ff_hot_low
     - -1.04
     - 18.67
     - 6.63
     - 0.201
     - 3.82
     - 0.72
     - -0.40
     - 86.9
     - 587
   * - ss_cold_high
     - -0.93
     - 18.90
     - 3.18
     - 0.208
     - 5.37
     - 0.80
     - -0.59
     - 86.1
     - 628
   * - tt_wcs
     - -0.96
     - 18.82
     - 4.73
     - 0.204
     - 4.54
     - 0.75
     - -0.50
     - 86.9
     - 642
   * - tt_bcs
     - -1.02
     - 18.74
     - 4.73
     - 0.204
     - 4.55
     - 0.74
     - -0.49
     - 86.9
     - 548

Every crossing meets conv_gain, function, lo_overlap, offset, startup and lo_start. The gap at sf is 0.15 ps, positive but far under the 5 ps target, because there the divider's true-to-complement skew is 20.7 ps at its outputs (LO chain); at ss_cold_high it is 3.18 ps. The crossings with the shaper before the last one overlapped at sf (-1.65 ps). Power is over the 4 mW limit at every crossing but ff_hot_low; it is not a row of this run.
