.subckt ovamix ckp ckn rfp rfn ibias ifip ifin ifqp ifqn vdd vss
xdivider ckp ckn i ib q qb vdd vss divider
xcore i ib q qb rfp rfn hip hin hqp hqn vdd vss mixcore
xbaseband hip hin hqp hqn ibias ifip ifin ifqp ifqn vdd vss baseband
.ends ovamix

.subckt baseband hip hin hqp hqn ibias ifip ifin ifqp ifqn vdd vss
xfilteri hip hin ifip ifin biasi vdd vss chfilter
xfilterq hqp hqn ifqp ifqn biasq vdd vss chfilter
xbias ibias biasi biasq vdd vss bias

* estimated routes from the core, removed when the top is drawn
cwirehip hip vss 10f
cwirehin hin vss 10f
cwirehqp hqp vss 10f
cwirehqn hqn vss 10f
.ends baseband
