Corner crossings
================

The four corners of the configuration (tt, ss_cold, ss_hot, ff_cold) pair slow transistors with a low supply and fast ones with a high supply. The crossings below run the other pairings once, outside CI: sf and fs at 1.2 V and 27 C, ff at 1.08 V and 85 C (ff_hot_low), ss at 1.32 V and -40 C (ss_cold_high), and tt transistors with wcs and with bcs passives (tt_wcs, tt_bcs). They ran on 2026-12-23 with ``make crossings`` (sweeps/crossings.toml, sync and startup) and, after a fault in the offset deck was mended, ``signoff sim sweeps/crossings.toml offset --corner sf,fs,ff_hot_low,ss_cold_high,tt_wcs,tt_bcs``, with the extracted mixcore and the divider, filters and bias as schematics. The offset figures are nominal runs without mismatch samples. These runs used the shaper before the present one (drivers of 10/16 um, NAND PMOS of 16 um, inverter of 7/8 um) and were not repeated with the present shaper, whose gap at tt is larger; they are to be run again once the divider divides at every corner.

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
     - -1.08
     - 18.69
     - **-1.65**
     - 0.222
     - 5.20
     - 1.25
     - -0.08
     - 85.7
     - 590
   * - fs
     - -0.98
     - 18.80
     - 5.59
     - 0.203
     - 5.18
     - 0.83
     - -0.45
     - 88.6
     - 610
   * - ff_hot_low
     - -1.09
     - 18.62
     - 5.16
     - 0.206
     - 4.36
     - 0.88
     - -0.28
     - 88.2
     - 587
   * - ss_cold_high
     - -1.04
     - 18.79
     - 0.15
     - 0.217
     - 6.14
     - 1.14
     - -0.34
     - 85.3
     - 628
   * - tt_wcs
     - -1.05
     - 18.73
     - 1.70
     - 0.213
     - 5.19
     - 1.02
     - -0.28
     - 87.3
     - 642
   * - tt_bcs
     - -1.10
     - 18.66
     - 1.71
     - 0.213
     - 5.20
     - 1.02
     - -0.28
     - 87.3
     - 548

Every crossing meets conv_gain, function, offset, startup and lo_start. The gap at sf is -1.65 ps, an overlap that misses lo_overlap: there the divider's true-to-complement skew is 20.7 ps at its outputs (LO chain). The gap at ss_cold_high is 0.15 ps, positive but far under the 5 ps target. Power is over the 4 mW limit at every crossing but ff_hot_low; it is not a row of this run. The misses are on the pending list.
