sync: whole ovamix at a synchronous rf, four rf phases
.include ../cells/ovamix.spice

.param flo=2.45e9
.param degree={3.14159265358979/180}
.param amplitude=40m
.param rfphase=0
* hold preset near the settled value, for the divider state that the measurement takes as its own
.param presetgain=0.75
.param preseti={presetgain*amplitude*cos((rfphase+45)*degree)}
.param presetq={presetgain*amplitude*sin((rfphase+45)*degree)}

vsupply vdd 0 {vdd}

* clock, 25 ps edges behind 100 ohm
vckp ckpsource 0 pulse(0 {vdd} 0 25p 25p {0.5/(2*flo)-25p} {1/(2*flo)})
vckn cknsource 0 pulse({vdd} 0 0 25p 25p {0.5/(2*flo)-25p} {1/(2*flo)})
rckp ckpsource ckp 100
rckn cknsource ckn 100

* rf, 500 ohm each leg, common mode 0 V
vrfp rfpsource 0 sin(0 {amplitude/2} {flo} 0 0 {rfphase})
vrfn rfnsource 0 sin(0 {-amplitude/2} {flo} 0 0 {rfphase})
rrfp rfpsource rfp 500
rrfn rfnsource rfn 500

* bias
ibias vdd ibias 20u
rbias vdd ibias 10meg

xdut ckp ckn rfp rfn ibias ifip ifin ifqp ifqn vdd 0 ovamix

* next stage
cifip ifip 0 1p
cifin ifin 0 1p
cifqp ifqp 0 1p
cifqn ifqn 0 1p
rifi ifip ifin 1meg
rifq ifqp ifqn 1meg

.ic v(xdut.hip)={preseti/2} v(xdut.hin)={-preseti/2}
.ic v(xdut.hqp)={presetq/2} v(xdut.hqn)={-presetq/2}

.control
set wr_singlescale
set wr_vecnames
save v(rfpsource) v(rfnsource) v(xdut.hip) v(xdut.hin) v(xdut.hqp) v(xdut.hqn) v(ifip) v(ifin) v(ifqp) v(ifqn)
save v(xdut.xcore.lo0) v(xdut.xcore.lo90) v(xdut.xcore.lo180) v(xdut.xcore.lo270) v(vdd) i(vsupply)
save v(ckpsource) v(xdut.i)
foreach phase 0 90 180 270
  alterparam rfphase = $phase
  reset
  tran 1p 24.5n 0 2p
  let rf = v(rfpsource) - v(rfnsource)
  let hi = v(xdut.hip) - v(xdut.hin)
  let hq = v(xdut.hqp) - v(xdut.hqn)
  let oi = v(ifip) - v(ifin)
  let oq = v(ifqp) - v(ifqn)
  let lo0 = v(xdut.xcore.lo0)
  let lo90 = v(xdut.xcore.lo90)
  let lo180 = v(xdut.xcore.lo180)
  let lo270 = v(xdut.xcore.lo270)
  let psupply = -v(vdd)*i(vsupply)
  let clock = v(ckpsource)
  let divider = v(xdut.i)
  wrdata sync_{$phase}.txt rf hi hq oi oq lo0 lo90 lo180 lo270 psupply clock divider
  destroy all
end
.endc
.end
