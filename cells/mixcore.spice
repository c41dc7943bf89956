.include shaper.spice
.include switchquad.spice

.subckt mixcore i ib q qb rfp rfn hip hin hqp hqn vdd vss
xshaper i ib q qb lo0 lo90 lo180 lo270 vdd vss shaper
xswitchquad rfp rfn lo0 lo90 lo180 lo270 hip hin hqp hqn vss switchquad

* estimated gate routes, removed when the core is drawn
cwire0 lo0 vss 5f
cwire90 lo90 vss 5f
cwire180 lo180 vss 5f
cwire270 lo270 vss 5f
.ends mixcore
