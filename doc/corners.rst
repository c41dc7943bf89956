Corner crossings
================

The four corners of the configuration (tt, ss_cold, ss_hot, ff_cold) pair slow transistors with a low supply and fast ones with a high supply. The crossings below run the other pairings once, outside CI: sf and fs at 1.2 V and 27 C, ff at 1.08 V and 85 C (ff_hot_low), ss at 1.32 V and -40 C (ss_cold_high), and tt transistors with wcs and with bcs passives (tt_wcs, tt_bcs). They ran on 2026-12-24 with ``make crossings`` (sweeps/crossings.toml: sync, offset and startup; 586 s on six cores, run build/signoff/crossings), with the extracted mixcore and the divider, filters and bias as schematics, the divider and start NMOS of 42c0d77. The offset figures are nominal runs without mismatch samples. The verdict of that run was SIGNOFF FAIL: the fs crossing overlaps I and Q.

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
     - -0.88
     - 18.89
     - 9.93
     - 0.193
     - 4.74
     - 0.64
     - -0.66
     - 85.3
     - 590
   * - fs
     - -1.06
     - 18.72
     - -1.50
     - 0.219
     - 4.78
     - 1.10
     - -0.07
     - 82.9
     - 610
   * - ff_hot_low
     - -0.94
     - 18.77
     - 12.64
     - 0.187
     - 3.97
     - 0.58
     - -0.58
     - 86.1
     - 587
   * - ss_cold_high
     - -0.99
     - 18.84
     - 0.17
     - 0.216
     - 5.63
     - 0.95
     - -0.42
     - 81.6
     - 628
   * - tt_wcs
     - -0.94
     - 18.84
     - 3.84
     - 0.207
     - 4.76
     - 0.75
     - -0.48
     - 83.7
     - 642
   * - tt_bcs
     - -0.98
     - 18.78
     - 3.84
     - 0.207
     - 4.77
     - 0.75
     - -0.48
     - 83.7
     - 548

Every crossing meets conv_gain, function, offset, startup and lo_start. At fs the phases overlap by 1.50 ps: there the fast NMOS start the pulses early through the 7.5 um start NMOS, which the slow corners need, and at ss_cold_high the gap is only 0.17 ps. The fs overlap is on the pending list. With the pass-gate divider the same run met every row, with a gap of 0.15 ps at sf and 9.55 ps at fs (run of 2026-12-23). Power is over the 4 mW limit at every crossing but ff_hot_low; it is not a row of this run.
