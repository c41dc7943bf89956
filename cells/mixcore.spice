.include shaper.spice
.include switchquad.spice

.subckt mixcore i ib q qb rfp rfn hip hin hqp hqn vdd vss
xshaper i ib q qb lo0 lo90 lo180 lo270 vdd vss shaper
xswitchquad rfp rfn lo0 lo90 lo180 lo270 hip hin hqp hqn vss switchquad
.ends mixcore
