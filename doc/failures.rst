Design failures
===============

Each note gives a failure met while designing, its cause and the fix. The figures of the block notes come from plain ngspice block benches run on the schematic while designing, outside CI, at the corner named; those of the bench notes name their run.

Divider
-------

Clocked CMOS latches too slow
   C2MOS latches would not toggle at a 4 GHz clock at ss_hot, because the stacked PMOS drives the next latch's PMOS gates and a fanout-of-four delay is 77 ps at tt and 120 ps at ss_hot. The latches became pass-gate latches with loop inverters, which toggle up to a 5.1 GHz clock at ss_hot.

Latch stuck with both storage nodes level
   Near the speed limit the operating point, or a fast clock, left s equal to sb and the divider stopped. The loop is one ring of four inverters that holds that state, so minimum cross-coupled keepers stay in each latch and every bench presets the storage nodes.

Other latch types
   NMOS-only writes with cross-coupled PMOS loads, NMOS pull-ups, and clocked keepers each failed at tt or at ss_hot.

True-to-complement skew grows at the slow corners
   The skew is trimmed by the output buffer's PMOS to NMOS ratio at tt, and the buffer's asymmetry grows three to four times at the ss corners (5.2 ps at ss_hot, 7.5 ps at ss_cold). Not fixed yet; it is on the pending list.

Pulse shaper
------------

Pulse width set by a race inside the driver
   The width is set by the NOR's series-PMOS rise, about 50 ps, into slow internal driver nodes, and the second driver node peaks at only 1.07 V. The width therefore swings with corner and mismatch, the pulses vanish at the ss corners and adjacent phases overlap at ff_cold. A stronger second stage only moved the same sensitivity into the NOR. Not fixed yet; a chain whose inner edges are far shorter than the 85 ps pulse is estimated at 0.5 to 0.8 mW more, which the 4 mW budget does not hold, so the fix needs a revised power split.

Window-centre skew under mismatch
   An 8-seed block bench at tt gave 1.75 ps of window-centre skew one sigma, and the sync bench's 20-sample run gives an I/Q phase error over the 3 degree limit. The latch keepers, the NOR's NMOS devices and the first driver stage are near minimum size, and the skew is more than twice the 0.75 ps budget. Not fixed yet; the devices that set the pulse edges must grow, and the revised power split of the pulse width fix has to pay for that too.

Channel filter
--------------

OTA gain far below 50 dB
   The folding nodes were only 5 to 7 kohm and the NMOS cascodes' own gain was about 20 at 0.3 V, so the output resistance was about 120 kohm. One-transistor gain boosters were added on the NMOS cascodes.

Common-mode loop unstable, phase margin -58 degrees
   The substrate capacitance of the megohm rppd sense resistors put a pole near 2 MHz in the loop. cap_cmim feedforward capacitors in the divider's ratio were placed across the sense and reference dividers.

Common-mode phase margin 48 degrees
   The 5 uA control diode drove 110 um2 of sink gates, a pole near 17 MHz. The sinks were shortened to 0.7 um and the diode current doubled.

Differential phase margin 61 to 65 degrees
   The boosters' bandwidth sat near the crossover and, because the folding node is only a few kohm, made a pole-zero pair there. The boosters run at 5 uA and the cascodes are 0.3 um long.

Output common mode 35 to 98 mV high
   The control diode's drain sits 0.1 V above the sinks' drains, a ratio error of 8 to 15 %. The diode fingers were narrowed to centre it.

Output common mode spread 26 mV one sigma
   The 0.57 um2 control diode set the spread. It now runs at 20 uA with 0.7 um devices, which gives 13 mV.

Operating point of the ota bench needed source stepping at ss_cold
   ngspice met a singular matrix at the rppd internal nodes. The bench gives the outputs a nodeset at vdd/2.

Benches
-------

Hold fit blind to charge carried between I and Q
   The first sync measurement fitted each channel with its own exponential. The RF nodes carry charge from one window into the next, which couples I and Q as a slow rotation, so the two traces are not pure exponentials and the fit extrapolated a Q settled value 4 % of the RF amplitude away from the long run's. The hold voltages are now fitted as a linear map from one LO cycle to the next, shared by I and Q, whose fixed point is the settled value. Against a 450 ns sync run at tt for RF phases 0 and 90 (about ten time constants, on an earlier draft of the divider and shaper, schematic) it reads 0.05 dB high, where the exponential fit read 0.08 dB low.

50 % chain does not settle as one exponential
   With a 50 % LO every window joins an I and a Q capacitor through an RF node, so the half-duty chain's hold voltages have a fast coupled mode of about 6 ns and the single-exponential fit failed its time-constant band. The cycle map above fits both chains, with a band of its own for the 50 % chain.
