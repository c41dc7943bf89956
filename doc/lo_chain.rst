LO chain
========

The LO chain turns the 4.9 GHz clock into four switch-gate phases of duty just below 1/4. It has two cells: divider, a static master-slave divide-by-two, and the shaper inside mixcore, which makes the pulses. This page gives the design as built, the arrangements tried on the way, and the figures of each. Unless a line says otherwise, figures come from the block benches in benches/blocks/, run through ``signoff sim sweeps/blocks.toml BENCH --corner CORNER`` on 2026-12-23; the shaper figures are on the extracted mixcore (the configuration gives mixcore its layout), the divider figures on its schematic.

Divider
-------

Each latch writes both of its nodes through clocked stacks. The data devices (3 um NMOS, 6.5 um PMOS) sit at the node and the clock devices, three times wider, at the rails, so the clock devices load only the clock source and each node carries only the data devices' drains. A node x is written as the inverse of its input a: the pull-up's data gate is a itself, and the pull-down's data gate is a 1/2 um inverter of the opposite input ab, which equals a whenever the input pair is a valid pair. The master is transparent while ckp is high and the slave while ckn is high. Each node drives the next latch's data gates, one inverter and one 2/4 um output buffer, so a true output and its complement leave their latch at the same instant and pass the same two stages, one driven by an NMOS and one by a PMOS, on their way to the shaper. At sf and fs the two stages drift in opposite directions, so the skew there stays under 2.6 ps; it is largest at the ss corners, 8.0 ps at ss_cold.

The loop is still the ring of four inverters through the four storage nodes of the first cut (FC1), but the split data inputs take away the states in which a latch's nodes are equal. A latch whose input pair is high has both writes off, and its keepers, one of which has an NMOS three times as wide as the other's, resolve it. A latch whose input pair is low has both pull-ups and both pull-downs on, and because each pull-down is the stronger, every node of both latches can rest low. A detector on i and ib (divider_level) catches that trap: a NAND whose series NMOS are 1 um long pulls the gate of a footer shared by each latch's pull-downs low once both outputs have rested high for a few ns, and with the pull-downs off the nodes rise and the keepers decide. The crossings of a dividing pair are too short to move the detector's node. A dummy detector gives q and qb the same load.

The output buffers are sized for the drawn core rather than for the divider: with 1.3/2.6 um buffers the divider toggles to 5.7 GHz at the ss corners, but their 89 ps edges at ss_hot left the extracted core's switch gates at 0.77 V there. The 2/4 um buffers give 65 ps edges at ss_hot and cost about 0.2 GHz of toggle margin.

.. list-table:: Divider as built, schematic, 4.9 GHz clock, each output loaded by the shaper's 2/4 um input inverter (benches divider_start, divider_skew and divider_toggle, runs build/runs/divider4 and divider4t on 2026-12-24)
   :header-rows: 1

   * - Corner
     - Start from operating point (ns)
     - Start after 100 ns ramp, from ramp start (ns)
     - Skew i / q (ps)
     - Clock to i (ps)
     - i rise / fall, 10 to 90 % (ps)
     - Highest clock that it divides (GHz)
     - Power (mW)
   * - tt
     - 0.83
     - 90.75
     - 0.76 / 0.40
     - 67
     - 46.5 / 45.8
     - not run
     - 1.08
   * - ss_cold
     - 0.87
     - 91.21
     - 7.88 / 8.02
     - 98
     - 60.4 / 53.4
     - 5.5
     - 0.79
   * - ss_hot
     - 0.87
     - 91.22
     - 4.98 / 5.00
     - 99
     - 65.6 / 60.6
     - 5.5
     - 0.78
   * - ff_cold
     - 1.01
     - 90.81
     - 1.19 / 0.98
     - 48
     - 32.0 / 32.5
     - not run
     - 1.38
   * - sf
     - 0.83
     - 90.75
     - 1.77 / 1.57
     - 67
     - 44.0 / 46.9
     - not run
     - 1.08
   * - fs
     - 1.24
     - 90.75
     - 2.57 / 2.04
     - 67
     - 48.8 / 45.0
     - not run
     - 1.08

The error of q against a quarter period is at most 1.2 ps (ss_hot). With the offset keeper's NMOS at 0.22 um in place of 0.45 um the skew was at most 3.4 ps except 6.7 ps at ss_cold and the quarter-period error under 0.15 ps (run build/runs/divider3), but some mismatch samples then started late (Design failures, Divider starts late in some mismatch samples).

The targets of a 5.9 GHz toggle at ss_hot and ss_cold, of 2 ps of skew at every corner and of 0.6 mW are not met; signoff/pending carries them with these figures.

Divider tries
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Try
     - Result
   * - Minimum keepers (0.15/0.2 um) with start pairs of 0.3/0.5 um, then 1/2 um
     - stuck at ss_hot: the pass gates write the level state back every phase
   * - Keepers 0.3/0.6 um, start pairs 0.5/1 um
     - starts at tt and from the operating point at ss_hot; stuck after the ramp at ss_hot
   * - Clocked keepers
     - stuck, or toggles only to 4.5 GHz at ss_hot
   * - Pass gates 5/10 um, loop inverters 4.8/8 um, keepers and start pairs as built
     - divides at 4.9 GHz at ss_hot (fails at 5.0 GHz) but stays stuck after the ramp at ss_hot
   * - The same with start pairs of 1/2 um
     - stuck after the ramp at ss_hot, and no longer divides at 4.9 GHz there
   * - The same with keepers of 0.7/1.4 um and start pairs of 1/2 um
     - starts from the operating point (1.23 ns) and after the ramp at ss_hot, but does not divide at 4.9 GHz there
   * - Writes on both rails: each storage node written by a clocked NMOS stack of 4 um over 4 um and a PMOS stack of 9 um over 9 um, minimum keepers, the latch nodes driving the next latch's stacks directly
     - starts from the operating point at every corner, divides up to 5.4 GHz at ss_hot and 5.2 GHz at ss_cold, skew 0.8 to 1.3 ps at tt, ss and ff_cold, 1.06 mW at tt; stuck after the ramp at every corner in a ring with one latch's nodes both low and the other's both high
   * - The same with start pairs, consistent start pairs, or a slow detector of a level pair forcing the other latch in its hold phase
     - stuck after the ramp at ss_hot; the best detector, buffered and gated by the hold phase, starts after the ramp at tt and ff_cold only and cuts the toggle limit at ss_hot to 5.0 GHz
   * - Writes on both rails, the master's msb write split: its pull-down (6 um) gated by an inverter of the slave's s, its pull-up by the slave's sb, so a level slave cannot write a level master
     - starts from the operating point and after the ramp at all six corners, divides at 4.9 GHz at all six (5.4 GHz at ss_hot, 5.2 GHz at ss_cold), 1.09 mW at tt; skew i / q 4.35 / 10.84 ps at tt and 4.67 / 19.5 ps at ss_hot, and q lags i by a quarter period plus 6.4 ps at tt
   * - The same with a dummy inverter on the slave's sb
     - skew i / q 4.45 / 4.65 ps at tt and 7.03 / 7.20 ps at ss_hot, quarter-period error 7.9 ps at tt, 1.13 mW at tt
   * - Writes on both rails with other start paths: a clocked seed in the hold phase, clocked regenerative keepers, a third device in the writes, level detectors that disable one write and force the node
     - each left the level ring in place at ss_hot or lost the division at 4.9 GHz there; a third device or a detector stage slows one edge of the loop (Design failures, Divider)
   * - Writes on both rails with a power-on reset that turns off the master's writes while the supply rises
     - at ss_hot from the operating point, where the reset is off, it fell from a valid state into the level ring within 2 ns
   * - Current-mode latches with clocked tails and rppd loads, outputs through AC-coupled self-biased inverters
     - divides at 4.9 GHz at tt and ss_hot; the outputs reach the rails at tt and ff_cold but swing at most 0.14 to 0.68 V at ss_hot; 0.9 to 1.2 mW at tt
   * - Pass-gate latches with keepers and start pairs (the cut built until 2026-12-24)
     - starts at every corner; divides at tt, ff_cold, sf and fs only
   * - An odd ring of two clocked inverters and an inverter, the complements slaved to it, clocked output latches
     - each stacked stage drives about three times its own input and takes 80 to 100 ps at ss_hot; the ring runs free and does not divide at 4.9 GHz there
   * - Current-mode latches with rppd loads and clocked tails, each output pair converted by two mirror amplifiers with swapped inputs, inverters and a tie pair
     - divides at tt, sf, fs (5.9 GHz) and ff_cold, not at ss_hot or ss_cold, where the amplifiers swing 0.14 to 0.86 V and the first inverters stay between 0.57 and 1.08 V; skew up to 4.9 ps at sf; 0.92 mW at tt. A working current-mode loop alone costs about 0.2 mW at tt and a level converter for four outputs about 0.3 mW
   * - True single-phase flip-flops, dynamic and regenerative latches, and an odd ring with fed-forward complements and clocked output stages
     - none divides at 4.9 GHz at ss_hot or ss_cold; the best divides at tt and ff_cold with 14 to 18 ps of skew and 0.80 mW at tt; a clocked stage and an inverter take 85 to 90 ps at tt
   * - Writes on both rails with the data devices at the node and clock devices of three times their width at the rails, the master's msb pull-down gated by an inverter of the slave's ss
     - toggles to 5.7 GHz at ss_hot and ss_cold; skew i / q 6.0 / 10.7 ps at tt and 10.0 / 17.7 ps at ss_hot; after the ramp at ss_hot the master rests with both nodes high and the slave with both low
   * - The same split in both latches
     - 5.5 GHz at the ss corners; the skew alternates between about +1.5 and -8.3 ps from one edge to the next at tt, because only one of the two nodes waits for an inverter
   * - Every pull-down data gate through an inverter of the opposite input
     - skew 1.6 to 2.6 ps at tt, ss_hot, sf and ff_cold and 4.9 ps at ss_cold, the same on both edges, quarter-period error under 0.1 ps, 5.7 GHz at ss_hot and 5.9 GHz at ss_cold; but from some operating points every node rests low (fs with 7 um pull-up data devices, tt and ff_cold with 8 um), where each pull-down overpowers its pull-up
   * - Pull-down data gate a NOR of the opposite input and an inverter of the own input, so that no input state sets a pull-up against a pull-down
     - starts at every corner from its operating point and after the ramp, but does not divide at 4.9 GHz at ss_hot or ss_cold: the NOR's series PMOS delay every fall
   * - Pull-down a three-high stack gated by the own input and an inverter of the opposite one
     - divides at 4.9 GHz at ss_hot but not at 5.1 GHz
   * - Built: every pull-down through an inverter, a shared footer per latch and a slow detector that turns the footers off while i and ib both rest high
     - see the table above; with 1.3/2.6 um output buffers 5.7 GHz at ss_hot and ss_cold, skew at most 2.1 ps except 4.2 ps at ss_cold, 1.01 mW at tt

The first tries, down to the power-on reset, used clock devices at the node and reached 5.4 GHz at ss_hot at best; moving the clock devices to the rails and making them three times wider gave the 5.7 GHz of the later rows. The figures of the tries from the odd ring onwards come from plain ngspice decks with the block benches' loads, run at single corners outside signoff on 2026-12-24; the current-mode and single-phase rows are each the best of a family of sizings.

Shaper
------

Each divider output drives one driver: the fixed 2/4 um input inverter and an 8/14 um inverter, which carries the 50 % signal with sharp edges to two pulse gates. Each pulse gate is a NAND whose series NMOS are 7.5 um on the input that starts the pulse (next to the output) and 9 um on the input that stops it, with a 1 um PMOS on the start input that only holds the NAND output between pulses and a strong 16 um PMOS on the stop input, followed by an inverter of 6.5/5.5 um that drives its two 3 um switch gates. lo0 = i and qb, which is NOR(ib, q); the other phases follow in order. Each driver feeds the start input of one gate and the stop input of the next, so all four drivers carry the same load. The gap comes from the pulse gate's thresholds: the weak start NMOS pulls the NAND output down only once the start input is well up, the strong stop PMOS pulls it up as soon as the stop input begins to fall, and the inverter's stronger NMOS gives it a low threshold, so each pulse starts late and ends early. With the sharp driver edges that skew grows about 2.2 times from tt to ss_hot, where a skew in the driver's own ratio grew three to six times. The 9 um stop NMOS brings the NAND output within 5 % of the rail at the ss corners.

In a NAND the input whose rising edge starts the pulse drives the NMOS next to the output; the plan's rule for NOR gates (the starting input on the PMOS next to the output) becomes this rule for the NAND, and all four gates are built alike.

.. list-table:: Shaper as built, extracted mixcore, ideal 50 % quadrature inputs with 35, 60 and 25 ps edges (bench shaper, runs build/runs/shaper4 on 2026-12-24)
   :header-rows: 1

   * - Corner
     - Gap at 0.3 V (ps)
     - Duty
     - lo0 rise / fall, 10 to 90 % (ps)
     - Driver output least / greatest (V)
     - NAND output least / greatest (V)
     - Switch gate least / greatest (V)
     - Power (mW)
   * - tt
     - 3.75
     - 0.210
     - 33.4 / 14.6
     - -0.03 / 1.25
     - -0.03 / 1.30
     - -0.07 / 1.30
     - 3.03
   * - ss_cold
     - 7.91
     - 0.190
     - 42.8 / 20.3
     - -0.06 / 1.18
     - 0.01 / 1.20
     - -0.12 / 1.17
     - 2.36
   * - ss_hot
     - 9.23
     - 0.183
     - 46.8 / 22.9
     - -0.04 / 1.16
     - 0.02 / 1.19
     - -0.09 / 1.12
     - 2.33
   * - ff_cold
     - 3.54
     - 0.219
     - 22.6 / 10.4
     - -0.03 / 1.37
     - -0.04 / 1.40
     - -0.06 / 1.42
     - 3.75

The start NMOS grew from 5.5 to 7.5 um with the present divider, whose 65 ps edges at ss_hot are slower than the ideal inputs: fed by the divider, the whole circuit's gap is 3.8 ps at tt and 2.5 ps at ss_cold (README, Results), and with ideal inputs it is under the plan's 5 ps at tt and ff_cold. The switch gates reach 1.12 V at ss_hot, 104 % of the supply, and the NAND output falls to 0.02 V there.

.. list-table:: The same with the complements ib and qb 2 ps late or 2 ps early against i and q (benches shaper_late and shaper_early, runs build/runs/shaper4 on 2026-12-24)
   :header-rows: 1

   * - Corner
     - Late: gap (ps) / duty / switch gate greatest (V)
     - Early: gap (ps) / duty / switch gate greatest (V)
   * - tt
     - 1.79 / 0.214 / 1.30
     - 2.13 / 0.205 / 1.30
   * - ss_cold
     - 6.24 / 0.196 / 1.18
     - 7.38 / 0.185 / 1.17
   * - ss_hot
     - 7.55 / 0.189 / 1.13
     - 8.79 / 0.177 / 1.11
   * - ff_cold
     - 1.63 / 0.224 / 1.42
     - 1.81 / 0.215 / 1.42

With 5.5 um start NMOS and the same ideal inputs the gap was 9.4 ps at tt and 20.9 ps at ss_hot, but with early complements the switch gates peaked at 1.020 V at ss_hot, 6 mV under the 5 % band (runs build/runs/shaper2 and shaper2le on 2026-12-23).

Shaper arrangements tried
~~~~~~~~~~~~~~~~~~~~~~~~~

The rows above the cheaper arrangements had 4 um switches and the built one has 3 um. The first five used ideal 15 pF hold capacitors and 5 fF of wire a node on the schematic; the rest the extracted core. Searches of scaled-down sizings and of other arrangements within the power budget are in Design failures, section Pulse shaper.

.. list-table::
   :header-rows: 1

   * - Arrangement
     - tt gap / D / shaper power
     - ss_hot
     - ff_cold gap
     - Why it was left
   * - NOR last, drivers skewed by a weak NMOS (12/3 um), NOR of 12 um PMOS
     - 5.65 ps / 0.187 / 1.81 mW
     - peaks 0.74 V, gap 36 ps
     - -1.40 ps
     - the skew comes from slow edges and grows about six times at ss
   * - NAND then inverter, skew in the driver ratio
     - 8.9 ps / 0.186 / 1.49 mW
     - pulse dies (0.16 V)
     - 2.68 ps
     - the same cause, three times at ss
   * - NAND then inverter, late copy of each signal through two inverters
     - 9.3 ps / 0.186 / 1.92 mW
     - pulse dies
     - -0.75 ps
     - a delay-chain skew grows 2.5 times at ss
   * - NAND3 break-before-make, enabled by the previous phase's NAND output
     - 35 ps / 0.104
     - not run
     - 13 ps
     - the three-high stack is too slow
   * - NAND then inverter, threshold skew, drivers of 6/8 um (first landed cut)
     - 8.5 ps / 0.194 / 2.80 mW
     - peaks 0.61 V, gap 44 ps
     - 6.0 ps
     - extracted: the 19 fF of wire on each driver output slows the driver edges, and the threshold skew grows five times
   * - Pass-gate AND: the data signal through a transmission gate, the next phase's signal as control
     - no pulse above 0.28 of vdd
     - 0.46 of vdd at best
     - 
     - the data path trails the control path by a whole stage, which closes the gate before the data arrives
   * - NOR of the NAND output and the previous switch gate (break-before-make on the switch gate)
     - lo0 peaks 0.28 V
     - 0.12 of vdd
     - 
     - two series PMOS on the switch gate rise too slowly
   * - Drivers of 10/16 um, NAND PMOS of 10 um, inverter of 7/5 um
     - -2.1 ps / 0.218 / 3.25 mW
     - 1.04 V, gap -0.6 ps
     - 0.5 ps
     - sharp drivers flatten the gap across corners, but it is negative
   * - The same with a NAND PMOS of 14 um and an inverter of 7/8 um
     - 2.4 ps / 0.212 / 3.51 mW
     - 1.06 V, gap 9.5 ps
     - 3.4 ps
     - full swing at every corner, gap under 5 ps at tt and ff_cold
   * - Drivers of 10/16 um, NAND PMOS of 16 um, inverter of 7/8 um (the cut before this one)
     - 6.5 ps / 0.202 / 3.59 mW
     - 0.98 V, gap 18.5 ps
     - 5.9 ps
     - switch gates at 91 % of vdd at ss_hot; with 2 ps of complement skew the gap falls to 4.0 to 4.7 ps at tt and ff_cold, and with early complements lo0 stays under 0.9 of vdd at ss_hot
   * - The built sizes with a NAND NMOS of 10 and 11 um
     - 2.6 and 2.3 ps / 0.215 / 3.58 and 3.72 mW
     - 1.14 V, gap 6.9 and 6.0 ps, NAND output to 0.06 and 0.05 V
     - 3.0 and 2.8 ps
     - the stronger pull-down starts the pulse early and closes the gap
   * - 4 um switches, NAND of 8 um series NMOS with 4 um start and 20 um stop PMOS, inverter of 9/9 um (the cut before this one)
     - 8.9 ps / 0.198 / 3.41 mW
     - 1.06 V, gap 20.6 ps, NAND output to 0.11 V
     - 7.1 ps
     - 3.41 mW, and the NAND output 0.11 V off the rail at ss_hot
   * - Cheaper arrangements: an inverter on each start input, the stop from the first stage, a pull-down from the next phase, a three-stage driver, local inverters on the NAND inputs (Design failures, Pulse shaper)
     - 1.9 to 3.8 mW
     - pulse lost or under 0.85 of vdd, except the three-stage driver at 3.8 mW
     - 
     - lost the pulse at ss_hot, or overlapped at tt when scaled down
   * - As built: 3 um switches, NAND start NMOS 5.5 um, stop NMOS 9 um, start PMOS 1 um, stop PMOS 16 um, inverter 6.5/5.5 um
     - 9.4 ps / 0.195 / 2.94 mW
     - 1.05 V, gap 20.9 ps
     - 7.1 ps
     - built

Shares of the I/Q skew
----------------------

The skew bench (ovamix/skew.py, configuration sweeps/skew.toml, ``make skew``) runs the divider and mixcore schematics for 3.5 ns with the benches' clock and 500 ohm RF legs held at plus and minus 50 mV. The centre of each window is the centroid in time of its two switches' channel currents, so the switches' own threshold mismatch counts; the I/Q skew is the mean centre of the Q windows less that of the I windows, less T/4. For each seeded sample the bench runs five copies of the netlist: one with every transistor's mismatch, and one for each block with the kit's mismatch switch mm_ok=0 on every transistor outside it. A device with mm_ok=0 takes no random draw, so each is followed by a grounded twin that takes it and keeps the later devices' draws in step. Capacitor mismatch stays on and moves no window centre.

.. list-table:: I/Q skew, sigma of 20 samples at tt, schematic (``make skew``; the present divider and shaper, run build/runs/skew4 on 2026-12-24, on two cores; the pass-gate divider with the shaper of 10f019a, 284 s on three cores)
   :header-rows: 1

   * - Block
     - Budget (ps)
     - Present divider (ps)
     - Pass-gate divider (ps)
   * - divider latches and buffers
     - 0.5
     - 0.63
     - 0.98
   * - drivers
     - 0.3
     - 0.80
     - 0.95
   * - pulse gates
     - 0.4
     - 0.33
     - 0.31
   * - switches
     - 0.2
     - 0.17
     - 0.17
   * - all
     - 0.75
     - 1.23
     - 1.66
   * - least gap, mean less and plus 3 sigma (ps)
     - at least 0
     - -7.21 / 3.83
     - -9.09 / 6.52

The present divider sets its true and complement edges in matched stages from one clock edge, and its share fell from 0.98 to 0.63 ps; the drivers' share, 0.80 ps, is now the largest, and scratch runs with the pass-gate divider and the mismatch of one driver stage at a time put 0.93 ps in the 2/4 um first stage and 0.30 ps in the 8/14 um stage. With 1.23 ps of I/Q skew one sigma the phase row's 3 sigma would be near 3.3 degrees against its 3 degrees. The gap under mismatch is negative in mean less 3 sigma because a sample's least of four gaps moves with these skews, and the nominal gap is under 5 ps at tt.
