offset: whole ovamix with the rf idle, hold nodes preset in three directions
.include ../cells/ovamix.spice

.param flo=2.45e9
* presets in three directions let the fit find the cycle map of an offset near zero
.param step=5m
.param signi=1
.param signq=1

vsupply vdd 0 {vdd}

* clock, 25 ps edges behind 100 ohm
vckp ckpsource 0 pulse(0 {vdd} 0 25p 25p {0.5/(2*flo)-25p} {1/(2*flo)})
vckn cknsource 0 pulse({vdd} 0 0 25p 25p {0.5/(2*flo)-25p} {1/(2*flo)})
rckp ckpsource ckp 100
rckn cknsource ckn 100

* idle rf source, 500 ohm each leg at 0 V
rrfp rfp 0 500
rrfn rfn 0 500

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

.ic v(xdut.hip)={signi*step/2} v(xdut.hin)={-signi*step/2}
.ic v(xdut.hqp)={signq*step/2} v(xdut.hqn)={-signq*step/2}

.control
set wr_singlescale
set wr_vecnames
save v(xdut.hip) v(xdut.hin) v(xdut.hqp) v(xdut.hqn) v(ifip) v(ifin) v(ifqp) v(ifqn) v(xdut.xcore.lo0)
save v(ckpsource) v(xdut.i)
* presets plus, minus and cross, one run each
let run = 0
foreach file offset_plus.txt offset_minus.txt offset_cross.txt
  let run = run + 1
  let plusi = 1 - 2*(run eq 2)
  let plusq = 1 - 2*(run gt 1)
  alterparam signi = $&plusi
  alterparam signq = $&plusq
  reset
* 27 lo cycles: 3 skipped, 20 fitted, and room for a run whose divider slips once at its start
  tran 1p 11n 0 2p
  let hi = v(xdut.hip) - v(xdut.hin)
  let hq = v(xdut.hqp) - v(xdut.hqn)
  let oi = v(ifip) - v(ifin)
  let oq = v(ifqp) - v(ifqn)
  let lo0 = v(xdut.xcore.lo0)
  let clock = v(ckpsource)
  let divider = v(xdut.i)
  wrdata $file hi hq oi oq lo0 clock divider
  destroy all
end
.endc
.end
