sync: whole ovamix at a synchronous rf, four rf phases
.include ../cells/ovamix.spice

.include sync_circuit.inc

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
