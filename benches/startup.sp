startup: supply ramp with the bias on, first with the clock running, then with it held
.include ../cells/ovamix.spice

.param flo=2.45e9
.param running=1
.param holdload=1e12
* a held clock keeps no edges, whose breakpoints would hold the time step near 10 ps for microseconds
.param clockperiod={running > 0 ? 1/(2*flo) : 1}

vramp vdd 0 pwl(0 0 100n {vdd})

* clock, 25 ps edges behind 100 ohm; held with ckp low and ckn high
vckp ckpsource 0 pulse(0 {running*vdd} 0 25p 25p {0.5*clockperiod-25p} {clockperiod})
vckn cknsource 0 pulse({vdd} {(1-running)*vdd} 0 25p 25p {0.5*clockperiod-25p} {clockperiod})
rckp ckpsource ckp 100
rckn cknsource ckn 100

* idle rf source, 500 ohm each leg at 0 V
rrfp rfp 0 500
rrfn rfn 0 500

* bias on from the start
ibias vdd ibias 20u
rbias vdd ibias 10meg

xdut ckp ckn rfp rfn ibias ifip ifin ifqp ifqn vdd 0 ovamix

* with the clock held one channel floats, so both hold pairs see the clocked sampler's average resistance
rholdip xdut.hip 0 {holdload}
rholdin xdut.hin 0 {holdload}
rholdqp xdut.hqp 0 {holdload}
rholdqn xdut.hqn 0 {holdload}

* next stage
cifip ifip 0 1p
cifin ifin 0 1p
cifqp ifqp 0 1p
cifqn ifqn 0 1p
rifi ifip ifin 1meg
rifq ifqp ifqn 1meg

.control
set wr_singlescale
set wr_vecnames

* lo start, clock running
save v(vdd) v(ckpsource) v(xdut.xcore.lo0) v(xdut.xcore.lo90) v(xdut.xcore.lo180) v(xdut.xcore.lo270)
tran 2p 160n 0 5p
let vsupply = v(vdd)
let clock = v(ckpsource)
let lo0 = v(xdut.xcore.lo0)
let lo90 = v(xdut.xcore.lo90)
let lo180 = v(xdut.xcore.lo180)
let lo270 = v(xdut.xcore.lo270)
wrdata startup_lo.txt vsupply clock lo0 lo90 lo180 lo270
destroy all

* filter settling, clock held so that a microsecond stays short
alterparam running = 0
alterparam holdload = 1.5k
reset
save v(vdd) v(ifip) v(ifin) v(ifqp) v(ifqn)
tran 0.1n 2.5u 0 2n
let vsupply = v(vdd)
let cmi = (v(ifip) + v(ifin))/2
let cmq = (v(ifqp) + v(ifqn))/2
wrdata startup.txt vsupply cmi cmq
.endc
.end
