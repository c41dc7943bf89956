startup: supply ramp with the clock held and the bias on
.include ../cells/ovamix.spice

vramp vdd 0 pwl(0 0 100n {vdd})

* clock held, ckp low and ckn high behind 100 ohm
rckp ckp 0 100
rckn vdd ckn 100

* idle rf source, 500 ohm each leg at 0 V
rrfp rfp 0 500
rrfn rfn 0 500

* bias on from the start
ibias vdd ibias 20u
rbias vdd ibias 10meg

xdut ckp ckn rfp rfn ibias ifip ifin ifqp ifqn vdd 0 ovamix

* with the clock held one channel floats, so both hold pairs see the clocked sampler's average resistance
rholdip xdut.hip 0 1.5k
rholdin xdut.hin 0 1.5k
rholdqp xdut.hqp 0 1.5k
rholdqn xdut.hqn 0 1.5k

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
save v(vdd) v(ifip) v(ifin) v(ifqp) v(ifqn)
tran 0.1n 2.5u 0 2n
let vsupply = v(vdd)
let cmi = (v(ifip) + v(ifin))/2
let cmq = (v(ifqp) + v(ifqn))/2
wrdata startup.txt vsupply cmi cmq
.endc
.end
