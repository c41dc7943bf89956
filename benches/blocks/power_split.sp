power_split: supply power of each block of the whole circuit, rf idle, clock running
.include ../../cells/ovamix.spice

.param flo=2.45e9

* one source a block, all at vdd
vdivider vdddivider 0 {vdd}
vcore vddcore 0 {vdd}
vbaseband vddbaseband 0 {vdd}
vbias vddbias 0 {vdd}

vckp ckpsource 0 pulse(0 {vdd} 0 25p 25p {0.5/(2*flo)-25p} {1/(2*flo)})
vckn cknsource 0 pulse({vdd} 0 0 25p 25p {0.5/(2*flo)-25p} {1/(2*flo)})
rckp ckpsource ckp 100
rckn cknsource ckn 100
rrfp rfp 0 500
rrfn rfn 0 500
ibias vddbias ibias 20u
rbias vddbias ibias 10meg

* the top cell's wiring, with the supply split
xdivider ckp ckn i ib q qb vdddivider 0 divider
xcore i ib q qb rfp rfn hip hin hqp hqn vddcore 0 mixcore
xbaseband hip hin hqp hqn ibias ifip ifin ifqp ifqn vddbaseband 0 baseband

cifip ifip 0 1p
cifin ifin 0 1p
cifqp ifqp 0 1p
cifqn ifqn 0 1p
rifi ifip ifin 1meg
rifq ifqp ifqn 1meg

.tran 1p 14.3n 0 2p
* twenty lo cycles after the start
.meas tran divider_mw avg par('-1e3*v(vdddivider)*i(vdivider)') from=6.1n to={6.1n+20/flo}
.meas tran core_mw avg par('-1e3*v(vddcore)*i(vcore)') from=6.1n to={6.1n+20/flo}
.meas tran baseband_mw avg par('-1e3*v(vddbaseband)*i(vbaseband)') from=6.1n to={6.1n+20/flo}
.meas tran bias_mw avg par('-1e3*v(vddbias)*i(vbias)') from=6.1n to={6.1n+20/flo}
.meas tran lo0_high max v(xcore.lo0) from=6.1n to={6.1n+20/flo}
.meas tran lo90_high max v(xcore.lo90) from=6.1n to={6.1n+20/flo}
.end
