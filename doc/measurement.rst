Measurement checks
==================

Two runs outside CI check the measurements themselves: the sync fit against a run long enough to settle, and the offset bench against an offset built into the circuit. Both ran on 2026-12-23 with the extracted mixcore and the divider, filters and bias as schematics.

Fit against long runs
---------------------

sync fits the hold voltages of 24.5 ns runs with a cycle map and takes its fixed point as the settled value. ``make fitcheck`` (configuration sweeps/fitcheck.toml, deck benches/fitcheck.sp, which shares the sync circuit) runs the RF phases 0 and 90 twice at each corner: once for 24.5 ns, fitted as sync fits them, and once for 660 ns, about ten hold time constants at ss_hot, of which the last 10 ns are kept and sampled at the same LO edges. It prints the largest difference between a fitted and a settled hold value in percent of the RF amplitude (fit_error_pct, held at 0.25 % at most) and the larger gain difference of the two phases in dB.

.. list-table:: Fit against the long run (``signoff sim sweeps/fitcheck.toml fitcheck --corner CORNER``)
   :header-rows: 1

   * - Corner
     - fit_error_pct
     - fit_gain_error_db
     - tau_ns
     - Core-minutes
   * - tt
     - 0.040
     - 0.0012
     - 49.7
     - 42
   * - ff_cold
     - **0.268**
     - 0.0174
     - 40.9
     - 41

At ff_cold the fitted I value of the 0 degree run and the fitted Q value of the 90 degree run lie 0.26 and 0.27 % of the RF amplitude from the long runs', over the row's 0.25 %; the gain difference is 0.017 dB. The miss is on the pending list. The tt and ff_cold runs used the shaper and switch quad before the present ones (4 um switches, 16 pF). At ss_cold and ss_hot the divider does not divide, so the check has no value there; it stays on the pending list.

Offset of a mis-sized input device
----------------------------------

``make offset-device`` copies the project to build/offset_device, applies the planted case tests/cases/offset_device.patch, which makes the OTA input device on inp 10 % narrower than its twin in the filter cell that both channels use, and runs the offset bench at tt there. The nominal run gives 1.02 mV on I and -0.28 mV on Q; the copy gives -3.94 mV and -5.27 mV, so each channel reads a shift of -5.0 mV, the same in both within 0.03 mV. This ran with the shaper before the present one; the offset bench does not depend on its figures beyond the LO's own offset.
