Design failures
===============

Each note gives a failure met while designing, its cause and the fix. The figures of the block notes come from plain ngspice block benches run while designing, outside CI, at the corner named, on the schematic unless the note names the extracted core; those of the bench notes name their run.

Divider
-------

Clocked CMOS latches too slow
   C2MOS latches would not toggle at a 4 GHz clock at ss_hot, because the stacked PMOS drives the next latch's PMOS gates and a fanout-of-four delay is 77 ps at tt and 120 ps at ss_hot. The latches became pass-gate latches with loop inverters, which toggle up to a 5.1 GHz clock at ss_hot.

Latch stuck with both storage nodes level
   Near the speed limit the operating point, or a fast clock, left s equal to sb and the divider stopped, and with no preset the first cut never started at all (FC1). The loop is one ring of four inverters through the four storage nodes, which holds a state with true equal to complement, and a symmetric circuit never leaves it in a noiseless run. The keepers grew to 0.5/1 um so that a level pair moves towards mid-supply within a hold phase, and a start path of two series pairs, on only while s and sb are level, chooses the direction. No bench presets a divider node any more.

Start path too weak against the pass gates
   With minimum keepers and start pairs of 0.3/0.5 um and then 1/2 um the divider stayed stuck at ss_hot (scratch runs): each transparent phase the pass gates write the level state back, and the start path could not move a node past mid-supply within one hold phase. With keepers of 0.3/0.6 um it started at tt and from its operating point at ss_hot but not after the ramp at ss_hot (block bench divider_start). Keepers of 0.5/1 um start it at every corner. Clocked keepers either stayed stuck or toggled only to 4.5 GHz at ss_hot.

Other latch types
   NMOS-only writes with cross-coupled PMOS loads, NMOS pull-ups, and clocked keepers each failed at tt or at ss_hot.

True-to-complement skew grows at the slow corners
   The skew was trimmed by the output buffer's PMOS to NMOS ratio at tt, and the buffer's asymmetry grew three to four times at the ss corners (5.2 ps at ss_hot, 7.5 ps at ss_cold). Buffers on the loop-inverter outputs gave 9.7 ps at tt; a weak cross-coupled pair across each output pair brought it to 3.5 to 4.5 ps at tt and 1.0 ps at ff_cold, but it is 5.0 to 7.4 ps at the ss corners and 17 to 21.5 ps at sf and fs (block bench divider_skew). Not fixed; on the pending list.

Divider does not divide at the ss corners
   The latch that starts by itself (keepers of 0.5/1 um, loop inverters of 2/4 um for power) runs at a period of 656 to 774 ps at ss_hot with a 4.9 GHz clock, so it does not divide by two there (block bench divider_toggle). Pass gates of 5/10 um and loop inverters of 4.8/8 um divide at 4.9 GHz at ss_hot but stay stuck after the ramp; stronger start pairs (1/2 um), with or without keepers of 0.7/1.4 um, lose the division at 4.9 GHz at ss_hot. Every pass-gate latch sizing tried reached at most 5.2 to 5.3 GHz at ss_hot, against 5.9 GHz. A start path gated by the hold phase of the clock, a three-high NMOS stack with minimum keepers that cannot fight the pass gates, stayed stuck at ss_hot from the operating point and after the ramp, with loop inverters of 2/4 um (which then no longer divided at 4.9 GHz) and of 3.5/5 um (which divided at 4.9 GHz but not at 5.0 GHz) (block benches divider_start and divider_toggle, schematic). Fixed by a new latch (below, Split divider rests with every node low); the 5.9 GHz target is still on the pending list.

Writes on both rails hold a level ring
   A latch whose storage nodes are written by clocked stacks on both rails (NMOS 4 um over 4 um, PMOS 9 um over 9 um, minimum keepers) divides up to 5.4 GHz at ss_hot and 5.2 GHz at ss_cold, with 0.8 to 1.3 ps of skew at tt, ss and ff_cold and 1.06 mW at tt, and it starts from its operating point at every corner. After the 100 ns supply ramp it stays stuck at all six corners: one latch rests with both nodes low, the other with both high, and each writes the other back in every transparent phase (block benches divider_start, divider_toggle, divider_skew, schematic). Start pairs in both latches of 0.3/0.6 to 1/2 um push the two latches towards states that contradict each other in the mirror ring and stayed stuck; keepers of 0.6/1.2 um with a 1/2 um start in the master started it at tt but lost the division at 4.9 GHz at ss; clocked keepers stayed stuck. Not built; the present divider stays.

Start pushes too slow within a hold phase
   Start pairs made to agree (the master's two pairs both on msb, the slave's NMOS pair on ss and PMOS pair on ssb), of 1/0.5 and 3/1.5 um, raised msb only to 0.27 and 0.39 V within a 100 ps hold phase at ss_hot after the ramp, and the next transparent phase wrote it back (scratch runs). A slow NOR detector of a level pair driving a 1 or 3 um NMOS on the other latch's s released as soon as the latch began to move, so ss dipped only to 0.3 to 0.6 V each hold phase; with a slow release as well the ring moved to its mirror state and stuck there with the detector at 0.6 to 0.78 V (scratch runs, ss_hot).

Writes through NMOS stacks alone too slow
   Storage by cross-coupled inverters (1/1 to 1/3 um) written through NMOS stacks of 2 to 5 um did not divide at tt at 4.9 GHz: the written node stalls at 0.25 to 0.34 V against the storage PMOS, and the other node rises through that PMOS alone in 100 to 150 ps (scratch runs). With loop inverters driving the next stacks a state with both nodes of every latch low appeared. A shared clock device per latch shorted s to sb whenever the data changed during hold, so the outputs swung only 0.33 to 1.06 V. NMOS pass gates into a cross-coupled pair divided by six at ss_hot. Larger stacks (8 um NMOS, 14 to 18 um PMOS) reached 5.5 GHz at ss_hot at 1.44 mW and collapsed into the level ring at 5.7 to 5.9 GHz: one rail-to-rail transition of a node that drives the next latch's data gates takes about 70 ps at ss_hot at any scale.

Level detector forces ping-pong or slow the divider
   Detectors of a level pair (NAND and NOR with weak series devices, buffered by two inverters) forcing one node of a latch low in its hold phase, through a 3/3 um stack gated by the clock, started the both-rail divider after the ramp at tt and ff_cold but not at ss_hot or ss_cold, and cut its toggle limit at ss_hot from 5.4 to 5.0 GHz. With hysteresis the forces outlasted the ring and made the mirror ring, so the divider switched between the two; driven straight from the detector node, the clock device's switching coupled the force gate from 1.36 to 0.78 V. A third device in the master's stacks fed by inverters of the slave's nodes gave 14 ps of skew between the master's nodes and no division at ss_hot (block bench divider_start and scratch runs).

Split writes slow the loop
   Driving the whole msb write of the master from an inverter of the slave's s divided by three at ss_hot at 4.9 to 5.5 GHz, because that inverter drives 13 um of write gates and took 38 ps at tt; splitting every write with 0.5/1 um inverters divided by three at ss_hot (the inverter took 93 ps), and with 1.5/3 um inverters divided at 4.9 GHz at ss_hot with the master swinging only 0.12 to 0.96 V and failed at ss_cold. Splitting only the msb write, with a 6 um pull-down against the 9 um pull-up, starts at every corner and divides at 4.9 GHz at every corner, but the extra load on the slave's s gives 10.8 ps of q skew at tt and 19.5 ps at ss_hot; a dummy inverter on its sb gives 4.7 and 7.2 ps but a quarter-period error of 7.9 ps at tt, and the shaper fed by it does not swing to 90 % of vdd at ss_hot (LO chain, Divider tries). Output buffers with a 3/6 um second stage, to sharpen its 95 to 100 ps edges, lost the LO at ss_hot altogether (startup bench, ss_hot); the 0.5/1 um first stage then drives twice the gate, and the failure was not examined further. Not built.

Start paths cost the both-rail latch its speed at ss_hot
   Rebuilt on the schematic, the both-rail latch (clocked device next to the node, NMOS 4 over 4 um, PMOS 9 over 9 um, minimum keepers, 1/2 um buffers) divides at 4.9 GHz at ss_hot from its operating point, its storage nodes crossing about 40 ps after the clock, so it has about 20 ps of slack there; from the operating point at 5.5 GHz it sits in the level ring. Every start path tried on it this session either left the ring in place or lost the division at 4.9 GHz at ss_hot (scratch decks around the divider_start and divider_skew benches, single copies from the operating point at 4.9 and 5.5 GHz, ss_hot, schematic). A clocked seed of 1/2 um stacks in the hold phase, mirrored by dummies, raised msb only to 0.29 V within a hold phase; clocked regenerative keepers of 0.8/1.2 um, 10 % unequal, with 2/3 um tails, stayed stuck from the operating point and after the ramp, and with 1/1.5 um on 3/6 um stacks they sat near mid-supply for a whole hold phase at ss_hot and did not divide. A third NMOS in every pull-down, driven by an inverter of the complementary source node, started from the operating point and after the ramp but divided by three at 4.9 GHz, because the inverter adds a stage to the loop. A level detector of the other latch that disables one write and forces the node the other way started the divider from the operating point and after the ramp at ss_hot with the disable as a third PMOS (6/12/18 um) or a third NMOS (4.5/4.5/9 um), but the third device slows one edge, the nodes then rest both high or both low for part of each transition, and the detector fires in normal operation: no clean division at 4.9 GHz at ss_hot. A detector slow to engage did not engage within 12 ns; one slow to release charged at every crossing. An NMOS force in the latch's own hold phase from a NOR of the other latch pulled ss only to 0.40 V (2/2 um) and, unclocked at 4 um, divided at 4.9 GHz with i swinging only from 0.24 V. A rebuild of the split-write divider with a 1/2 um split inverter started at ss_hot but divided by about three at 4.9 GHz, so the lost netlist differed in a way not recorded. Not fixed; the built divider stays.

A power-on reset cannot save the both-rail latch
   A power-on reset (an rppd of 200 um by 0.5 um into a 20 by 20 um cap_cmim, two inverters) turned off a shared footer and header on the master's writes during the ramp, while 0.5/1 um devices set the master's pair apart; the slave's pair carried the same devices, held on or off, for equal loads. At ss_hot from its operating point, where the reset is off, the divider left a valid state within 2 ns for the level ring, and the both-rail netlist without footers did the same: neither divided at 4.9 GHz at ss_hot in the divider_toggle deck (scratch runs, schematic). The level ring draws in a both-rail latch whose writes are marginal, so a reset that acts only while the supply rises cannot serve. Not built.

Current-mode latches lack a cheap way to the rails
   Latches with NMOS pairs of 2 um, tails of 1 to 2 um switched by the rail-to-rail clock and rppd loads of 2.5 to 4 kohm divide at 4.9 GHz at tt and at ss_hot, with 0.5 to 0.75 V of swing at tt and 0.33 to 0.55 V at ss_hot. AC-coupled self-biased inverters of 1/2 um bring their outputs to the rails only with a second inverter, and then at tt and ff_cold but not at ss_hot, where the outputs swing 0.14 to 0.68 V at best; inverters of 1.5/3 um with a cross-coupled pair on the outputs swing 0.02 to 0.59 V there. With the shaper's input stages the divider then draws 0.9 to 1.2 mW at tt (scratch runs, tt, ss_hot, ff_cold, schematic). Not built; a converter that reaches the rail at ss_hot within the power is open.

Split write rebuilt, skew far over its target
   The split-write divider was rebuilt with the data device next to the storage node and the clock device at the rail, the master's msb pull-down (6 um) gated by a 1/2 um inverter of the slave's s and a dummy inverter on the slave's sb. It toggles to 5.5 GHz at ss_hot and 5.4 GHz at ss_cold, starts from the operating point and after the ramp at tt, ff_cold and sf, and draws 0.87 mW at tt, but its true-to-complement skew is 14.0 / 16.0 ps (i / q) at tt and 16.2 / 27.4 ps at ss_hot, with a quarter-period error of 5.6 ps at tt and output edges of 64 ps at tt and 98 ps at ss_hot. Align pairs of 0.4/0.8 um bring the skew to 10.9 / 13.8 ps at tt and 14.4 / 27.1 ps at ss_hot, and of 0.8/1.6 um to 7.0 / 10.0 and 10.3 / 23.5 ps, while the edges slow to 75 and 140 ps (divider_toggle and divider_skew decks, scratch runs, schematic). The same split in the slave as well, each latch's pull-down gated by an inverter of the other's node, does not divide at 4.9 GHz at ss_hot or ss_cold. With the clock device next to the node the split write divided by three at ss_hot. Taking i and ib from a third, symmetric latch clocked as the master and reading the slave, with a dummy 4 um gate to even the slave's loads, cut the i skew to 4.3 ps at tt but left 14.6 ps on q and a quarter-period error of 19 ps, and the slave so loaded no longer divided at ss_hot. Not built: the shaper takes 2 ps of skew at most.

Single-phase, dynamic and current-mode families short at the ss corners
   An odd ring of two clocked inverters and an inverter, which has no level state, with its complements slaved to it and clocked output latches, ran free at ss_hot: each stacked stage drove about three times its own input capacitance and took 80 to 100 ps. True single-phase flip-flops, dynamic and regenerative latches and odd rings with fed-forward complements never divided at 4.9 GHz at ss_hot or ss_cold; the best divided at tt and ff_cold with 14 to 18 ps of skew and 0.80 mW. Current-mode loops with rppd loads divided at tt, sf, fs and ff_cold, but the latch swing of about 0.5 V leaves NMOS gates at the low level conducting and PMOS gates with almost no drive, so every converter tried (clocked sense pairs, mirror amplifiers with swapped inputs, clocked stages with full-rail PMOS data) missed the rails at ss_hot or cost 0.9 to 1.3 mW; at 50 to 90 uA a latch the loop itself held a balanced state at ss (scratch decks, schematic). Not built.

Split divider rests with every node low
   With every pull-down data input taken through an inverter of the opposite input, a latch whose inputs are both high turns both writes off and its keepers resolve it, but a latch whose inputs are both low turns both pull-ups and both pull-downs on. The pull-downs win, so a state in which all four storage nodes sit low holds itself: from its operating point the divider stayed there at fs with 7 um pull-up data devices and at tt and ff_cold with 8 um, while the block benches' own start runs happened to pass (scratch decks, schematic). Fixed with a footer shared by each latch's pull-downs and a slow detector on i and ib that turns the footers off while both rest high; the divider then starts at all six corners from its operating point and after the ramp.

Divider starts late in some mismatch samples
   With the offset keeper's NMOS 1.5 times its partner's (0.22 against 0.15 um), the keepers' own threshold mismatch, about 28 mV one sigma at 0.15 um, could cancel the offset. In 5 of the 20 sync samples and 5 of the 48 offset samples one of the runs started its divider up to 0.8 ns late from its operating point, so the runs held different numbers of LO edges and the benches stopped (sync and offset with samples, run build/runs/rows3), and the skew bench lost 2 of its 20 samples the same way. An offset NMOS of 0.45 um, three times its partner, fixed the worst sample (sync tt sample 3 rerun by hand) and is built.

Level-free splits too slow
   Gating each pull-down by a NOR of the opposite input and an inverter of the own input, or by a three-high stack, leaves no input state with a pull-up against a pull-down, and both start at every corner; but the NOR's series PMOS, or the third device, delay every fall, and neither divides at 5.1 GHz at ss_hot (the NOR version not at 4.9 GHz) (scratch decks, schematic). Not built.

Output buffers too weak for the drawn core at ss_hot
   With 1.3/2.6 um output buffers the divider toggled to 5.7 GHz at the ss corners, but its 89 ps edges at ss_hot left the switch gates of the extracted core at 0.77 V there and the gap at 37 ps (the same corner on the schematic core reached 1.17 V). A start NMOS strong enough to save ss_hot alone closed the gap at tt and ff_cold to about 3 ps. Fixed with buffers of 2/4 um, 65 ps edges at ss_hot, and a start NMOS of 7.5 um in place of 5.5 um; the divider's toggle limit at the ss corners fell to about 5.3 to 5.5 GHz (scratch decks on the extracted core, then sync and startup at four corners, run build/runs/whole3).

Pulse shaper
------------

Pulse width set by a race inside the driver
   In the first cut (NOR first, four-stage drivers) the width was set by the NOR's series-PMOS rise into slow internal driver nodes, and the second driver node peaked at only 1.07 V. The pulses vanished at the ss corners and adjacent phases overlapped at ff_cold. The arrangement changed to drivers of the 50 % signals followed by a NAND and one inverter per phase (LO chain).

Window-centre skew under mismatch
   An 8-seed block bench at tt gave 1.75 ps of window-centre skew one sigma on the first cut, and the sync bench's 20-sample run gave 6.90 degrees of phase error. The devices that set the pulse edges were near minimum size. The new shaper's devices are 7 to 16 um; its share of the skew is not measured yet.

Skew made by slow edges grows too fast at ss
   NOR last with drivers skewed by a weak NMOS, and NAND then inverter with the skew in the driver ratio, both gave a gap at tt (5.7 and 8.9 ps) that grew three to six times at ss, where the pulse then died, and overlapped or nearly so at ff_cold. A late copy of each signal through two inverters grew 2.5 times and overlapped at ff_cold. The skew moved into the pulse gate's thresholds, on sharp driver edges.

Three-high stacks and break-before-make too slow
   A NAND3 enabled by the previous phase's NAND output pulled its output only to 0.28 V at tt; a NOR of the NAND output and the previous switch gate, two series PMOS on the switch gate, peaked at 0.28 V at tt. Both were dropped.

Pass-gate AND closes before its data arrives
   Passing one 50 % signal through a transmission gate controlled by the next phase's signal made no pulse above 0.28 of vdd at tt and 0.46 at ss_hot: the data path trails the control path by a whole stage. Dropped.

Pulse dies on the extracted core at the ss corners
   The first landed NAND shaper (drivers of 6/8 um) reached 0.61 V at ss_hot on the extracted core, against 0.95 V on the schematic with 5 fF of wire a node: each driver output carries 19 fF of wire, which slows the edges on which the threshold skew acts, and the gap grew from 8.5 ps at tt to 44 ps at ss_hot. Drivers of 10/16 um and a stronger pulse gate give 0.98 V at ss_hot and a gap of 6.5 ps at tt and 18.5 ps at ss_hot, at 3.6 mW. The 5 % swing target at ss_hot and the power budget are not met; on the pending list.

Skew at the limit closes the gap
   With the divider's true-to-complement skew at its 2 ps target, the shaper of 10/16 um drivers gave a least gap of 4.0 to 4.7 ps at tt and ff_cold, and with early complements at ss_hot lo0 did not reach 0.9 of vdd (block benches shaper_late and shaper_early, extracted core). A weaker start PMOS (4 um) and a stronger stop PMOS (20 um) in the NAND, a final inverter of 9/9 um and drivers of 8/14 um give 5.2 ps or more under either skew at tt, ff_cold and ss_hot, the switch gates within 5 % of the rail at ss_hot, and 0.18 mW less (LO chain).

Scaled-down shapers race or die
   NAND and inverter shapers scaled to 2 to 2.9 mW (drivers 5/8 to 6/10 um, NAND 4/8 to 6/10 um) either overlapped at tt or lost the pulse at ss_hot, and a random search of 44 sizings between 1.8 and 2.9 mW found none that did neither (scratch decks with the extracted wire loads scaled by 0.6). The NAND's NMOS grown to 10 and 11 um with the built sizes brought the NAND node to the rail at ss_hot but cut the gap to 2.3 to 2.6 ps at tt (block bench shaper, extracted core). Not fixed: the shaper and switch gates draw 3.4 mW against 1.8 mW.

Other arrangements within the power budget
   NOR last straight from the drivers overlapped or peaked at 0.79 of vdd at ss_hot. A final pull-up whose source is a driver output (1.67 mW) sagged with its source and peaked at 0.70 of vdd at ss_hot. An extra pull-down driven by the next phase fought the inverter's PMOS. Taking the stop from the first stage, or the NAND straight from it, made the pulse end late (overlaps of 16 to 87 ps) because the 2/4 um input stage is slow. A NOR with an inverted start input, whose boundaries come from one edge and so do not see the divider's skew, peaked at 0.87 of vdd at best at ss_hot with a gap of 0.4 ps (scratch decks).

Cheaper arrangements lost the pulse at ss_hot
   Aiming at 2.4 mW for the shaper and switch gates, these were tried on the extracted core with bench shaper: an inverter on each start input, so that one edge sets each boundary, let the NAND output fall only to 0.39 to 0.5 V at ss_hot at 2.9 to 3.8 mW, because the inverter's 50 ps at ss_hot shortens the NAND's window, and with the NAND stack swapped the pulse died at tt; the stop taken from the 2/4 um first stage overlapped at tt (D 0.265) and died at ss_hot at 1.9 to 2.4 mW; an NMOS on the switch gate driven by the next phase's start fought the inverter's PMOS and left the gate at 0.73 to 0.79 of vdd at ss_hot; a local inverter on each NAND input (2.92 mW) died at ss_hot; a feedback NMOS from the switch gate to the NAND could only be drawn as a column of its own, whose wires left the gate at 0.81 of vdd at ss_hot; a three-stage driver had a flatter skew and full swing at ss_hot at 3.8 mW, but scaled to 2.3 to 2.5 mW it overlapped at tt or ff_cold or lost swing at ss_hot. A split output stage was not simulated because the layout script refused its netlist. About 300 sizings of the built arrangement traded the gap at tt against the swing at ss_hot below 2.9 mW. The built shaper was resized instead (3 um switches, NAND start NMOS 5.5 um, stop NMOS 9 um, start PMOS 1 um, stop PMOS 16 um, inverter 6.5/5.5 um) to 2.94 mW; the 1.8 mW budget is not met. An inverter PMOS of 6 um lifted the ss_hot gate with early complements to 1.047 V but cut the ff_cold gap with late complements to 4.54 ps.

Driver output coupling costs the pulse at ss
   A cross-coupled inverter of 2/3.5 um between each driver's output and its complement's lines up true and complement edges and cut the I/Q skew of the skew bench from 1.66 to 1.01 ps one sigma with the earlier divider, the lo_gap mean less 3 sigma to -1.35 ps; but it added about 0.5 mW and the switch gates peaked at 0.87 V at ss_hot. Stronger start NMOS or weaker stop PMOS traded that swing back against the gap at tt (skew bench and shaper benches, extracted core). Not built.

Unit devices lengthen the drawn core's wires
   Building the drivers' wide devices from parallel unit instances averages the kit's per-instance L error in the skew bench, which runs schematics, but the layout script gives every instance a column, so the driver output's wire grew from 20.8 to 35.2 fF and the first stage's from 6.9 to 19.8 fF, the power rose from 2.94 to 3.50 mW and the pulse died at ss (shaper benches, extracted core). Not built.

Clock-gated pulse gates lose the pulse at ss_hot
   Pulse gates that AND a buffered clock with a select from the divider make every window a clock half period, with no divider or driver delay between I and Q; with ideal selects they gave a 11.5 ps gap and D = 0.199 at tt for 2.69 mW, but at ss_hot the 102 ps clock high time passes four stages and the switch gates peaked at 0.70 V, and the selects would need a clock-to-output delay inside a 10 to 90 ps window at every corner (scratch deck, schematic switch quad). Not pursued.

Layout
------

Pulse dies in the drawn first-cut shaper at tt
   With the first cut's shaper drawn, its internal nets carried 5.5 to 9.2 fF of wire and the second driver node peaked at 0.52 V even from ideal inputs; with 2 fF added a node on the schematic the duty fell to 0.108, with 4 fF the pulse died. Running the nets that only the p row uses beside it cut the NOR's series node from 7.9 to 2.8 fF but did not save the pulse; the shaper was redesigned and is now sized on the extracted core.

RF wiring over its share
   The RF nets first carried 13.1 fF a leg of wire. An empty track after each RF net brought them to 8.3 fF; spreading every channel track apart lengthened the stubs and was dropped.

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

Runs of one bench started their LO apart
   Under mismatch the divider of one of the four sync runs, or of the three offset runs, sometimes made a slip in its first nanosecond from its operating point, so that run held two LO edges fewer and the benches stopped on their check that the runs share one clock (5 of 20 sync samples and 5 of 48 offset samples with the earlier keepers, 1 of 20 sync samples after, runs build/runs/rows3 and rows4). The runs do share one clock, and the slip only moves a run's first edge. The benches now compare the runs over the span that all of them cover after their skipped cycles, and fail as before when the runs end at different times, hold more than one edge apart in that span, or share too few cycles; a synthetic run whose LO starts two cycles late gives the nominal figures (tests/test_sync.py).

Hold fit blind to charge carried between I and Q
   The first sync measurement fitted each channel with its own exponential. The RF nodes carry charge from one window into the next, which couples I and Q as a slow rotation, so the two traces are not pure exponentials and the fit extrapolated a Q settled value 4 % of the RF amplitude away from the long run's. The hold voltages are now fitted as a linear map from one LO cycle to the next, shared by I and Q, whose fixed point is the settled value. Against a 450 ns sync run at tt for RF phases 0 and 90 (about ten time constants, on an earlier draft of the divider and shaper, schematic) it reads 0.05 dB high, where the exponential fit read 0.08 dB low.

50 % chain does not settle as one exponential
   With a 50 % LO every window joins an I and a Q capacitor through an RF node, so the half-duty chain's hold voltages have a fast coupled mode of about 6 ns and the single-exponential fit failed its time-constant band. The cycle map above fits both chains, with a band of its own for the 50 % chain.

Planted switch fault refused by the layout script
   The planted fault swapped_q_pair crossed the Q switches' hold plates in cells/switchquad.spice. Since mixcore is drawn from its netlist, the fault's copy is redrawn, and the layout script refuses a Q side that is no mirror of the I side, so the fault's build failed and caught nothing (CI run of 2026-12-23). The fault now swaps the Q hold pair where it reaches the filter in the top cell, which the sync bench reads as a swapped Q sign.

Offset presets never set
   The offset deck chose its presets with ``if $preset eq plus``, which ngspice reads as a vector named plus, so every run failed (crossings run of 2026-12-23). The three presets were written out in turn, and now a loop over the three file names sets the signs from a run counter. A first form of that loop wrote ``offset_$preset.txt``, which ngspice reads as a variable named ``preset.txt``, and the run failed (offset bench, tt).

Mismatch draws shifted between the skew bench's variants
   The skew bench turns mismatch off outside one block with the kit's instance parameter mm_ok=0. A device with mm_ok=0 takes no random draw, so every later device drew another value and the variants were not comparable. Each such device now has a grounded twin with mm_ok=1 right after it, which takes its draws; the threshold offsets of each block's devices then match between the variant with all mismatch and that block's variant (seed 1).

Skew bench counted too few cycles
   A 3.3 ns run gave only two whole LO cycles in the driver variant, and the bench wrote its waveforms without column names. The windows now start a quarter period before the first lo0 edge counted, the run ends at 3.5 ns, and the deck sets wr_vecnames and wr_singlescale.

Held clock ran at a 10 ps time step
   The startup bench held the clock with a zero-swing pulse source, whose edges still set breakpoints every 102 ps, so the 2.5 us settling run took 8 minutes at tt. With the clock held, its period is now one second.
