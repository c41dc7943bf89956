fitcheck: the sync fit against a run of ten hold time constants, rf phases 0 and 90
.include ../cells/ovamix.spice

.include sync_circuit.inc

.control
set wr_singlescale
set wr_vecnames
save v(rfpsource) v(rfnsource) v(xdut.hip) v(xdut.hin) v(xdut.hqp) v(xdut.hqn)
save v(xdut.xcore.lo0) v(ckpsource) v(xdut.i)
foreach phase 0 90
  alterparam rfphase = $phase
  reset
  tran 1p 24.5n 0 2p
  let rf = v(rfpsource) - v(rfnsource)
  let hi = v(xdut.hip) - v(xdut.hin)
  let hq = v(xdut.hqp) - v(xdut.hqn)
  let lo0 = v(xdut.xcore.lo0)
  let clock = v(ckpsource)
  let divider = v(xdut.i)
  wrdata fitcheck_short_{$phase}.txt rf hi hq lo0 clock divider
  destroy all
* ten time constants of about 65 ns at ss_hot; only the last 10 ns are kept
  reset
  tran 1p 660n 650n 2p
  let rf = v(rfpsource) - v(rfnsource)
  let hi = v(xdut.hip) - v(xdut.hin)
  let hq = v(xdut.hqp) - v(xdut.hqn)
  let lo0 = v(xdut.xcore.lo0)
  let clock = v(ckpsource)
  let divider = v(xdut.i)
  wrdata fitcheck_long_{$phase}.txt rf hi hq lo0 clock divider
  destroy all
end
.endc
.end
