Design review
=============

The plan was reviewed twice by reading and hand calculation before any design work. Each finding is listed with its failing case, its severity, the fix taken, and the bench or test that covers it. A finding marked pending has its fix in the netlists but is not yet shown by a run at every corner, or its part is not built yet; the signoff pending list carries the open items.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With 100 kohm across each output pair, the OTA's DC gain into its loads is 32 to 50 and the filter gives 16.0 to 16.8 dB at the outputs, below the 16.5 dB of the main function.
     - serious
     - The next stage is 1 Mohm across the pair and 1 pF per output, the CMFB sense resistors are 1 Mohm or more, and the OTA is sized for 50 dB into its loads.
     - ota.loop_gain_db, sync.filter_gain_db, rows function_tt and function
   * - DR2
     - A complement made one inverter after its true output shrinks two of the four non-overlap gaps by 15 to 45 ps, so the I and Q switches overlap at tt and ff_cold.
     - serious
     - True and complement outputs come from latch nodes switched at the same instant, through matched buffers.
     - sync.lo_gap_ps (row lo_overlap), met at tt and missed at ff_cold, where the shaper's own gap closes; the skew grows at the ss corners and the sf and fs crossing run is pending
   * - DR3
     - With the Q switches wired like the I switches, Z(phi + 90) = -j Z(phi) and the wanted-sideband gain reads the mismatch floor, about 30 dB low.
     - serious
     - The switch wiring follows the phase table (lo90 joins rfp to hqn, lo270 joins rfp to hqp).
     - sync.conv_gain_db, sync.image_db, the swapped-sign measurement test, the planted fault swapped_q_pair
   * - DR4
     - About 50 fF on each RF leg carries part of the previous window's hold voltage into the next window and costs 0.9 to 1.5 dB that the budget and the model missed.
     - serious
     - A budget line for the carried charge; 8 um switches and an RF node held near 30 fF. The model takes this capacitance from the extracted core.
     - sync.conv_gain_db; the model and the drawn core are pending (row model_agreement)
   * - DR5
     - If the pulse-starting NOR input drives the supply-side PMOS in some gates and the output-side PMOS in others, the window centres of I and Q shift by 2 to 5 ps.
     - serious
     - In every NOR gate the input whose falling edge starts the pulse drives the PMOS next to the output.
     - sync.iq_phase_err_deg; model.irr_db is pending
   * - DR6
     - At ss_cold a CMFB error pair at vdd/2 has no headroom, the outputs go to a rail, and a settling time measured to the final value still passes.
     - serious
     - The sensed common mode and the vdd/2 reference are both divided to about vdd/6 before a PMOS error pair; settle_ns runs until the output common mode is within 30 mV of vdd/2 and stays there.
     - ota.pm_cm_deg, startup.settle_ns
   * - DR7
     - A frozen clock at the first operating point connects only one channel, and 35 to 90 cycles cover under a time constant, so the offset bench reads 5 to 25 % of the settled offset.
     - serious
     - Both channels' hold nodes are preset with .ic, without uic, and the settled value is fitted (see the second review, case 1).
     - offset.offset_i_mv, offset.offset_q_mv; ``make offset-device`` and ``make fitcheck`` (Measurement checks)
   * - DR8
     - The filter output has two nearly equal poles, so 60 cycles leave 92 % of a preset error and a fit of the output returns the preset.
     - serious
     - chain_gain_db is the fitted hold value times the filter gain from the first operating point; the fit fails outside its residual and time-constant bands.
     - sync.chain_gain_db, the measurement tests; the ten-time-constant comparison is pending
   * - DR9
     - The phase row judges the mean plus 3 sigma of 20 samples, and a budget of 2.99 degrees fails about half the seeds.
     - serious
     - 0.75 ps of random window-centre skew and 0.3 degrees systematic at tt, 2.3 degrees in all. The signed mismatch rows carry the negative limit as a min.
     - row iq_phase_error, still missed on the first-cut divider and shaper and pending
   * - DR10
     - Image rejection budgeted with the tt phase error gives 27.4 dB at ss_hot.
     - serious
     - The phase is budgeted at ss_hot (3.6 degrees), the gain error is derived from the resistor ratio and window width, and the model runs its own short mismatch set at each corner.
     - model.irr_db, pending with the model
   * - DR11
     - Final drivers the size of the kit's 16x inverter put the shaper near 2.0 mW, which the power budget had low.
     - minor
     - The budget was revised to 3.3 mW in all, with a 0.7 mW margin listed as a risk.
     - row power

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The LO's own offset builds up through the 53 ns sampler and the filter, so 30 cycles show 2.3 % of it; 9 mV from the OTA plus 5 mV from the LO reads 9.1 mV and passes the 12 mV limit.
     - serious
     - The offset bench presets both channels to plus and minus a few millivolts, fits the time constant from their difference and the settled hold offset from their sum over 60 cycles, and adds the OTA's output offset over the filter gain from the first operating point.
     - offset.offset_i_mv, offset.offset_q_mv, the offset measurement tests
   * - R2
     - No figure reports the filter's pole; a Cf of 0.5 pF in place of 0.1 pF moves it to 0.64 MHz and every row still passes.
     - serious
     - The ota bench runs .ac from the hold pair to the filter outputs, and the project's own rows hold each channel's gain and pole to bands around 20 dB and 3.2 MHz at every corner.
     - ota.filter_gain_i_db, ota.filter_gain_q_db, ota.filter_pole_i_mhz, ota.filter_pole_q_mhz
   * - R3
     - With a static LO one channel floats, its OTA inputs rise to the output common mode, and the OTA is judged at a bias that clocked operation never has.
     - serious
     - The ota bench feeds each filter input from 0 V through 1.5 kohm per side, the clocked sampler's average resistance, and the startup bench ties each hold node to 0 V through 1.5 kohm. Both channels are judged.
     - ota.pm_dm_deg, ota.pm_cm_deg, startup.settle_ns
   * - R4
     - The model agreement row has only a max, so a model 1.5 dB below the transistors passes if gain_error_db is read as model minus transistors.
     - serious
     - gain_error_db is defined as the magnitude of the difference between the model's and the extracted core's conversion gain, and is tested with both signs.
     - model.gain_error_db, pending with the model

Review of the first cut
-----------------------

The first cut of the whole chain was reviewed on its netlists and on runs made at review. The status column says what the present netlists show and which run shows it; an open item is on the signoff pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - Finding
     - Failing case
     - Fix
     - Covered by, and status
   * - FC1
     - Without initial conditions on the latch nodes the divider rests with i = ib = 0 and q = qb = vdd, from its operating point and after a supply ramp with the clock running, and the whole circuit gives no output.
     - Each latch's pull-down data inputs come through inverters of the opposite inputs, so a latch fed a high level pair turns its writes off and its offset keepers resolve it; a footer on the pull-downs, turned off by a slow detector while i and ib both rest high, ends the one remaining trap, in which every node rests low (LO chain, Divider). No bench presets a divider or shaper node; the startup bench runs its ramp with the clock running and prints lo_start_ns.
     - Row lo_start (startup.lo_start_ns, at most 150 ns) at every corner, and every whole-circuit bench running without presets. The divider starts from its operating point and after a ramp at all four corners and at sf and fs (block bench divider_start, run build/runs/divider4).
   * - FC2
     - No LO at ss_cold and ss_hot: slow divider edges and a pulse that dies inside the drivers.
     - The shaper became drivers that carry the 50 % signals with sharp edges, then a NAND and one inverter per phase, so the narrow pulse passes two stages. The divider's writes moved their clock devices, three times the data devices, to the rails, and its 2/4 um output buffers give 65 ps edges at ss_hot.
     - Every row at ss_cold and ss_hot: the whole circuit has an LO at all four corners, and the rows conv_gain, function, lo_overlap, offset_i, offset_q and lo_start are met there (README, Results). Open: the divider toggles to 5.5 GHz at the ss corners against 5.9 GHz (block bench divider_toggle, run build/runs/divider4t).
   * - FC3
     - Two of the 20 mismatch samples of the phase row overlap I and Q.
     - A row of the project's configuration on sync.lo_gap_ps over the same 20 samples at tt, mean less 3 sigma at least 0.
     - Row lo_gap_mismatch. signoff runs the 20 samples once for both rows: the CI run of 2026-12-24 made 21 sync runs at tt, the nominal and the 20 samples, so the row costs no core-minutes of its own. Open: the mean less 3 sigma is negative (README, Results).
   * - FC4
     - I and Q overlap at ff_cold (gap -2.74 ps).
     - A gap made by the pulse gate's thresholds on sharp driver edges; the divider's skew to be 2 ps or less.
     - Row lo_overlap at every corner, and the crossings run (Corner crossings). The row is met at all four corners; the nominal gap is under the plan's 5 ps at tt, ss_cold and ff_cold (README, Results), on the pending list as lo_gap_target.
   * - FC5
     - The phase error is 6.90 degrees at 3 sigma against 3 degrees.
     - Sharp full-swing edges and edge-setting devices sized for matching.
     - Row iq_phase_error, run on the extracted core. Open: 3 sigma of 3.5 degrees with the present divider, whose matched output stages cut its share of the I/Q skew from 0.98 to 0.63 ps; the drivers' 0.80 ps is now the largest share (skew bench, LO chain, Shares of the I/Q skew).
   * - FC6
     - 3.96 mW at tt against 4 mW.
     - Switches of 3/0.13 um (227 ohm) and hold capacitors of 14.2 pF; the shaper resized to 2.94 mW.
     - Row power. Open: the whole circuit draws 4.8 mW at tt (README, Results). The shaper that reaches the rail at the ss corners costs about 3.0 mW against its 1.8 mW budget and the divider 1.08 mW against 0.6 mW.
   * - FC7
     - The CI may not fit a smaller machine.
     - A budget of 180 core-minutes for the whole of .ci/run, reported in each closing note.
     - The CI's wall time and core-minutes in the closing note.
   * - FC8
     - Two fitting methods, repeated wiring and parameters that change nothing.
     - The offset bench fits the cycle map and fails on its residual and time-constant bands; improve builds its 50 % chain from the driver and switch quad cells with its one wiring difference; the dead delay parameters went.
     - The offset and sync measurement tests, and benches/improve.sp.

Reading of the revised plan
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 28 36

   * - Finding
     - Failing case
     - Fix
     - Covered by, and status
   * - P1
     - The duty target of 0.21 left 3.5 ps of gap.
     - D follows from the gap; the hold capacitors are sized at the measured duty.
     - Rows lo_overlap, lo_gap_mismatch and conv_gain. The hold capacitors of 14.2 pF were sized at D = 0.195 with Ron = 227 ohm; the whole circuit now gives D = 0.203 at tt and a hold time constant of 50 ns (README, Results).
   * - P2
     - A pulse path at fanout two dies at ss_hot, and fanout 1.4 costs the power margin.
     - The arrangement was chosen from block benches at the four corners (LO chain); the narrow pulse passes two stages.
     - Every row at ss_hot and ss_cold, the row power and the power split. The ss rows are met; the power is open, as FC6.
   * - P3
     - The phase budget mixed a window centre with the I/Q skew.
     - The budget is on the I/Q skew, 0.75 ps.
     - Row iq_phase_error, and the skew bench's shares (LO chain, Shares of the I/Q skew).
   * - P4
     - A divider that starts by itself can start in either state, which turns I and Q over together.
     - sync, improve and offset find the state from the divider's output against the clock, rotate the phasor to match, and fail when it is neither.
     - The measurement tests with a flipped run, a run in neither state and a stuck divider.
   * - P5
     - The CPU budget did not close.
     - Faults aim at the short benches; the offset bench uses no more cycles than its fit needs; one sync run with the extracted core was timed (2 min 40 s at tt, signoff sim outside CI).
     - The CI's core-minutes in the closing note.
   * - P6
     - The offset bench's drift limit cannot hold.
     - The offset bench fails on the fit's residual and time-constant bands.
     - The offset measurement tests.
   * - P7
     - The filter power line was low.
     - The budget carries 0.85 mW for the filters; block bench power_split (extracted mixcore, schematic filters) measures 0.66 mW.
     - Block bench power_split.
   * - P8
     - A mixcore bench fed by ideal edges reads optimistic.
     - The mixcore bench is fed by the divider cell.
     - Row lo_overlap of signoff/mixcore.toml.
