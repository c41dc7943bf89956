LO chain
========

The LO chain turns the 4.9 GHz clock into four switch-gate phases of duty just below 1/4. It has two cells: divider, a static master-slave divide-by-two, and the shaper inside mixcore, which makes the pulses. This page gives the design as built, the arrangements tried on the way, and the figures of each. Unless a line says otherwise, figures come from the block benches in benches/blocks/, run through ``signoff sim sweeps/blocks.toml BENCH --corner CORNER`` on 2026-12-23; the shaper figures are on the extracted mixcore (the configuration gives mixcore its layout), the divider figures on its schematic.

Divider
-------

Each latch has pass gates of 3/6 um, cross-coupled keepers of 0.5/1 um, loop inverters of 2/4 um and a start path. The master is transparent while ckp is high and drives i through a 1/2 um buffer; the slave drives q. A weak cross-coupled pair of 0.4/0.8 um ties each true and complement output pair.

The dual-rail loop is one ring of four inverters through the four storage nodes, and it holds a state in which each latch's true and complement nodes are equal. In a noiseless run a symmetric latch never leaves it. The start path is an NMOS series pair that pulls s down only while s and sb are both high, and a PMOS series pair that pulls sb up only while both are low. In normal operation one device of each pair is off. The keepers pull a level pair towards mid-supply within a hold phase, where the loop has gain, and the start pairs choose the direction.

.. list-table:: Divider, schematic, 4.9 GHz clock, each output loaded by the shaper's 2/4 um input inverter (benches divider_start, divider_skew, divider_toggle)
   :header-rows: 1

   * - Corner
     - Start from operating point (ns)
     - Start after 100 ns ramp, from ramp start (ns)
     - Skew i / q (ps)
     - Divides by two
     - Power (mW)
   * - tt
     - 0.92
     - 90.97
     - 3.47 / 4.54
     - yes
     - 0.97
   * - ss_cold
     - 1.63
     - 92.07
     - 7.01 / 7.41
     - no
     - 
   * - ss_hot
     - 1.57
     - 91.84
     - 4.97 / 6.35
     - no
     - 
   * - ff_cold
     - 0.84
     - 90.77
     - 1.02 / 1.01
     - yes
     - 1.23
   * - sf
     - 0.92
     - 90.77
     - 20.7 / 21.5
     - yes
     - 0.98
   * - fs
     - 0.91
     - 90.77
     - 17.0 / 16.5
     - yes
     - 0.97

The start times at ss_cold and ss_hot say only that the outputs reach full swing: at those corners the divider runs at a period of 656 to 774 ps in place of 408 ps, so it does not divide by two, and divider_toggle gives its first failure at a 4.9 GHz clock. The targets of a 5.9 GHz toggle at ss_hot and ss_cold, 2 ps of skew and 0.6 mW are not met; signoff/pending carries them.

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
   * - Built cut
     - starts at every corner; divides at tt, ff_cold, sf and fs only

The split-write divider is not built. With it the whole circuit at ss_hot has an LO, but the startup bench's switch gates peak at 0.92 to 1.12 V (0.64 to 1.05 V with the dummy inverter), under the 90 % of the LO row, because its output edges of 95 to 100 ps and its complement skew leave the shaper's threshold skew too little pulse; the sync bench at ss_hot stopped on its check that the four RF runs share one LO timing (the 180 degree run 3.4 degrees off); the cause was not examined. Fed by it the drawn core's own bench gave a gap of 3.6 ps at tt and 1.6 ps at ff_cold, against 4.2 and 7.3 ps with the built divider (startup, sync and mixcore benches at single corners, extracted mixcore, schematic divider). A buffer second stage of 3/6 um lost the LO at ss_hot altogether.

Shaper
------

Each divider output drives one driver: the fixed 2/4 um input inverter and an 8/14 um inverter, which carries the 50 % signal with sharp edges to two pulse gates. Each pulse gate is a NAND whose series NMOS are 5.5 um on the input that starts the pulse (next to the output) and 9 um on the input that stops it, with a 1 um PMOS on the start input that only holds the NAND output between pulses and a strong 16 um PMOS on the stop input, followed by an inverter of 6.5/5.5 um that drives its two 3 um switch gates. lo0 = i and qb, which is NOR(ib, q); the other phases follow in order. Each driver feeds the start input of one gate and the stop input of the next, so all four drivers carry the same load. The gap comes from the pulse gate's thresholds: the weak start NMOS pulls the NAND output down only once the start input is well up, the strong stop PMOS pulls it up as soon as the stop input begins to fall, and the inverter's stronger NMOS gives it a low threshold, so each pulse starts late and ends early. With the sharp driver edges that skew grows about 2.2 times from tt to ss_hot, where a skew in the driver's own ratio grew three to six times. The 9 um stop NMOS brings the NAND output within 5 % of the rail at the ss corners.

In a NAND the input whose rising edge starts the pulse drives the NMOS next to the output; the plan's rule for NOR gates (the starting input on the PMOS next to the output) becomes this rule for the NAND, and all four gates are built alike.

.. list-table:: Shaper as built, extracted mixcore, ideal 50 % quadrature inputs with 35, 60 and 25 ps edges (bench shaper, runs build/runs/shaper2 on 2026-12-23)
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
     - 9.37
     - 0.195
     - 34.5 / 14.4
     - -0.03 / 1.24
     - -0.03 / 1.29
     - -0.06 / 1.30
     - 2.94
   * - ss_cold
     - 18.8
     - 0.162
     - 43.9 / 20.6
     - -0.06 / 1.18
     - 0.03 / 1.19
     - -0.11 / 1.12
     - 2.25
   * - ss_hot
     - 20.9
     - 0.152
     - 49.0 / 24.2
     - -0.04 / 1.15
     - 0.05 / 1.19
     - -0.08 / 1.05
     - 2.21
   * - ff_cold
     - 7.06
     - 0.210
     - 23.4 / 10.3
     - -0.03 / 1.37
     - -0.05 / 1.41
     - -0.06 / 1.42
     - 3.65

At ss_hot the switch gates reach 1.05 V, 97 % of the 1.08 V supply, and at ss_cold 1.12 V; the NAND output falls to 0.05 V at ss_hot and 0.03 V at ss_cold, within the 5 % band. With 80 ps input edges at ss_hot (a scratch copy of the bench) the gap is 20.3 ps and the switch gate swings -0.08 to 1.05 V.

.. list-table:: The same with the complements ib and qb 2 ps late or 2 ps early against i and q (benches shaper_late and shaper_early, runs build/runs/shaper2le on 2026-12-23)
   :header-rows: 1

   * - Corner
     - Late: gap (ps) / duty / switch gate greatest (V)
     - Early: gap (ps) / duty / switch gate greatest (V)
   * - tt
     - 7.43 / 0.200 / 1.30
     - 7.85 / 0.190 / 1.30
   * - ss_hot
     - 19.2 / 0.159 / 1.07
     - 20.8 / 0.145 / 1.02
   * - ff_cold
     - 5.15 / 0.215 / 1.42
     - 5.34 / 0.205 / 1.42

With early complements at ss_hot the switch gates peak at 1.020 V, 6 mV under the 5 % band, as the cut before this one did.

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

.. list-table:: I/Q skew, sigma of 20 samples at tt, schematic (``make skew``; the present shaper at 10f019a, 284 s on three cores; the shaper before it at 841ebf1, 17.1 core-minutes)
   :header-rows: 1

   * - Block
     - Budget (ps)
     - Present shaper (ps)
     - Shaper before (ps)
   * - divider latches and buffers
     - 0.5
     - 0.98
     - 0.93
   * - drivers
     - 0.3
     - 0.95
     - 0.91
   * - pulse gates
     - 0.4
     - 0.31
     - 0.29
   * - switches
     - 0.2
     - 0.17
     - 0.20
   * - all
     - 0.75
     - 1.66
     - 1.58
   * - least gap, mean less and plus 3 sigma (ps)
     - at least 0
     - -9.09 / 6.52
     - -7.87 / 7.55

In every sample of the earlier run the four shares add to the skew with all mismatch within 0.12 ps. The drivers and the divider are each about three times their budget; which of their devices carry the share was not measured. With 1.66 ps of I/Q skew one sigma, the phase row's 3 sigma would be near 4.4 degrees against its 3 degrees. The gap under mismatch is negative in mean less 3 sigma because a sample's least of four gaps moves with these skews.
