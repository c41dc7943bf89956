.param period={1/2.45e9}
* input edges of 35 ps at tt, 60 ps at the ss corners and 25 ps at ff_cold
.param edge={vdd<1.1 ? 60p : (vdd>1.3 ? 25p : 35p)}
vsupply vdd 0 {vdd}
* complements delayed by skew, all sources 10 ps late so that it may be negative
vi isource 0 pulse(0 {vdd} 10p {edge} {edge} {period/2-edge} {period})
vib ibsource 0 pulse({vdd} 0 {10p+skew} {edge} {edge} {period/2-edge} {period})
vq qsource 0 pulse(0 {vdd} {10p+period/4} {edge} {edge} {period/2-edge} {period})
vqb qbsource 0 pulse({vdd} 0 {10p+skew+period/4} {edge} {edge} {period/2-edge} {period})
ri isource i 50
rib ibsource ib 50
rq qsource q 50
rqb qbsource qb 50

* rf idle, 500 ohm each leg
rrfp rfp 0 500
rrfn rfn 0 500
xcore i ib q qb rfp rfn hip hin hqp hqn vdd 0 mixcore
.ic v(hip)=0 v(hin)=0 v(hqp)=0 v(hqn)=0

.tran 0.5p {7.2*period}
* each gap from one phase falling through 0.3 v to the next rising through 0.3 v
.meas tran gap270 trig v(xcore.lo270) val=0.3 fall=1 td={5*period} targ v(xcore.lo0) val=0.3 rise=1 td={5*period}
.meas tran gap0 trig v(xcore.lo0) val=0.3 fall=1 td={5*period} targ v(xcore.lo90) val=0.3 rise=1 td={5*period}
.meas tran gap90 trig v(xcore.lo90) val=0.3 fall=1 td={5*period} targ v(xcore.lo180) val=0.3 rise=1 td={5*period}
.meas tran gap180 trig v(xcore.lo180) val=0.3 fall=1 td={5.5*period} targ v(xcore.lo270) val=0.3 rise=1 td={5.5*period}
.meas tran gap_ps param='1e12*min(min(gap270,gap0),min(gap90,gap180))'
.meas tran width trig v(xcore.lo0) val={vdd/2} rise=1 td={5*period} targ v(xcore.lo0) val={vdd/2} fall=1 td={5*period}
.meas tran duty param='width/period'
.meas tran rise10 when v(xcore.lo0)={0.1*vdd} rise=1 td={5*period}
.meas tran rise90 when v(xcore.lo0)={0.9*vdd} rise=1 td={5*period}
.meas tran fall90 when v(xcore.lo0)={0.9*vdd} fall=1 td={5*period}
.meas tran fall10 when v(xcore.lo0)={0.1*vdd} fall=1 td={5*period}
.meas tran rise_ps param='1e12*(rise90-rise10)'
.meas tran fall_ps param='1e12*(fall10-fall90)'

* levels along the lo0 path
.meas tran least_first min v(xcore.xshaper.xdi.inverse) from={5*period} to={6*period}
.meas tran greatest_first max v(xcore.xshaper.xdi.inverse) from={5*period} to={6*period}
.meas tran least_start min v(xcore.xshaper.di) from={5*period} to={6*period}
.meas tran greatest_start max v(xcore.xshaper.di) from={5*period} to={6*period}
.meas tran least_stop min v(xcore.xshaper.dqb) from={5*period} to={6*period}
.meas tran greatest_stop max v(xcore.xshaper.dqb) from={5*period} to={6*period}
.meas tran least_nand min v(xcore.xshaper.xg0.low) from={5*period} to={6*period}
.meas tran greatest_nand max v(xcore.xshaper.xg0.low) from={5*period} to={6*period}
.meas tran least_gate min v(xcore.lo0) from={5*period} to={6*period}
.meas tran greatest_gate max v(xcore.lo0) from={5*period} to={6*period}

.meas tran current avg i(vsupply) from={4*period} to={6*period}
.meas tran power_mw param='-1e3*current*vdd'
