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
   * - Built cut
     - starts at every corner; divides at tt, ff_cold, sf and fs only

Shaper
------

Each divider output drives one driver: the fixed 2/4 um input inverter and a 10/16 um inverter, which carries the 50 % signal with sharp edges to two pulse gates. Each pulse gate is a NAND of two 8 um series NMOS and two 16 um PMOS, followed by an inverter of 7/8 um that drives its two switch gates. lo0 = i and qb, which is NOR(ib, q); the other phases follow in order. The gap comes from the pulse gate's thresholds: the strong NAND pull-up gives it a high threshold and the inverter's strong NMOS a low one, so each pulse starts late and ends early. With the sharp driver edges that skew grows only about 2.8 times from tt to ss_hot, where a skew in the driver's own ratio grew three to six times.

In a NAND the input whose rising edge starts the pulse drives the NMOS next to the output; the plan's rule for NOR gates (the starting input on the PMOS next to the output) becomes this rule for the NAND, and all four gates are built alike.

.. list-table:: Shaper as built, extracted mixcore, ideal 50 % quadrature inputs with 35, 60 and 25 ps edges (bench shaper, runs fin.CORNER)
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
     - 6.51
     - 0.202
     - 30.6 / 16.5
     - -0.03 / 1.26
     - -0.01 / 1.25
     - -0.05 / 1.28
     - 3.59
   * - ss_cold
     - 15.2
     - 0.168
     - 46.5 / 25.2
     - -0.06 / 1.20
     - 0.10 / 1.16
     - -0.10 / 1.07
     - 2.71
   * - ss_hot
     - 18.5
     - 0.154
     - 55.9 / 33.0
     - -0.04 / 1.16
     - 0.13 / 1.14
     - -0.07 / 0.98
     - 2.64
   * - ff_cold
     - 5.93
     - 0.213
     - 21.3 / 11.8
     - -0.03 / 1.38
     - -0.04 / 1.37
     - -0.05 / 1.40
     - 4.47

The first inverter's output swings from -0.04 to 1.26 V at tt and from 0.00 to 1.04 V at ss_hot. At ss_hot the switch gates reach 0.98 V, 91 % of the 1.08 V supply, and the NAND output falls only to 0.13 V; the 5 % target is missed there. Fed by the divider cell (bench mixcore of signoff/mixcore.toml, extracted core), the gap is 1.8 ps at tt and 6.2 ps at ff_cold, because the divider's 3.5 to 4.5 ps of true-to-complement skew at tt eats into it; at ss_hot there is no LO, since the divider does not divide there.

Shaper arrangements tried
~~~~~~~~~~~~~~~~~~~~~~~~~

All with 4 um switches. The first five used ideal 15 pF hold capacitors and 5 fF of wire a node on the schematic; the last four the extracted core.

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
   * - As built
     - 6.5 ps / 0.202 / 3.59 mW
     - 0.98 V, gap 18.5 ps
     - 5.9 ps
     - built
