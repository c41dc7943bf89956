improve: the quarter-duty chain against the same core fed a 50 % lo
.include ../cells/ovamix.spice
* the 50 % chain is not drawn, so it takes the driver and switch quad schematics, without wire loads
.include ../cells/shaper.spice
.include ../cells/switchquad.spice

* the one wiring difference: the switch gates take the drivers straight from the divider, with no nor gates
.subckt halfcore i ib q qb rfp rfn hip hin hqp hqn vdd vss
xdriver0 i lo0 vdd vss driver
xdriver90 q lo90 vdd vss driver
xdriver180 ib lo180 vdd vss driver
xdriver270 qb lo270 vdd vss driver
xswitchquad rfp rfn lo0 lo90 lo180 lo270 hip hin hqp hqn vss switchquad
.ends halfcore

.subckt halfduty ckp ckn rfp rfn ibias ifip ifin ifqp ifqn vdd vss
xdivider ckp ckn i ib q qb vdd vss divider
xcore i ib q qb rfp rfn hip hin hqp hqn vdd vss halfcore
xbaseband hip hin hqp hqn ibias ifip ifin ifqp ifqn vdd vss baseband
.ends halfduty

.param flo=2.45e9
.param degree={3.14159265358979/180}
.param amplitude=40m
.param rfphase=0
* hold presets near the settled value, from estimated core gains
.param presetquarter=0.75
.param presethalf=0.55
.param iquarter={presetquarter*amplitude*cos((rfphase+45)*degree)}
.param qquarter={presetquarter*amplitude*sin((rfphase+45)*degree)}
.param ihalf={presethalf*amplitude*cos((rfphase+90)*degree)}
.param qhalf={presethalf*amplitude*sin((rfphase+90)*degree)}

vsupply vdd 0 {vdd}

* one clock, 25 ps edges behind 100 ohm into each chain
vckp ckpsource 0 pulse(0 {vdd} 0 25p 25p {0.5/(2*flo)-25p} {1/(2*flo)})
vckn cknsource 0 pulse({vdd} 0 0 25p 25p {0.5/(2*flo)-25p} {1/(2*flo)})
rckpquarter ckpsource ckpquarter 100
rcknquarter cknsource cknquarter 100
rckphalf ckpsource ckphalf 100
rcknhalf cknsource cknhalf 100

* one rf, 500 ohm each leg into each chain
vrfp rfpsource 0 sin(0 {amplitude/2} {flo} 0 0 {rfphase})
vrfn rfnsource 0 sin(0 {-amplitude/2} {flo} 0 0 {rfphase})
rrfpquarter rfpsource rfpquarter 500
rrfnquarter rfnsource rfnquarter 500
rrfphalf rfpsource rfphalf 500
rrfnhalf rfnsource rfnhalf 500

* bias for each chain
ibiasquarter vdd ibiasquarter 20u
rbiasquarter vdd ibiasquarter 10meg
ibiashalf vdd ibiashalf 20u
rbiashalf vdd ibiashalf 10meg

xquarter ckpquarter cknquarter rfpquarter rfnquarter ibiasquarter ifipquarter ifinquarter ifqpquarter ifqnquarter vdd 0 ovamix
xhalf ckphalf cknhalf rfphalf rfnhalf ibiashalf ifiphalf ifinhalf ifqphalf ifqnhalf vdd 0 halfduty

* next stage
cifipquarter ifipquarter 0 1p
cifinquarter ifinquarter 0 1p
cifqpquarter ifqpquarter 0 1p
cifqnquarter ifqnquarter 0 1p
rifiquarter ifipquarter ifinquarter 1meg
rifqquarter ifqpquarter ifqnquarter 1meg
cifiphalf ifiphalf 0 1p
cifinhalf ifinhalf 0 1p
cifqphalf ifqphalf 0 1p
cifqnhalf ifqnhalf 0 1p
rifihalf ifiphalf ifinhalf 1meg
rifqhalf ifqphalf ifqnhalf 1meg

.ic v(xquarter.hip)={iquarter/2} v(xquarter.hin)={-iquarter/2}
.ic v(xquarter.hqp)={qquarter/2} v(xquarter.hqn)={-qquarter/2}
.ic v(xhalf.hip)={ihalf/2} v(xhalf.hin)={-ihalf/2}
.ic v(xhalf.hqp)={qhalf/2} v(xhalf.hqn)={-qhalf/2}

.control
set wr_singlescale
set wr_vecnames
save v(rfpsource) v(rfnsource) v(ckpsource) v(xquarter.xcore.lo0) v(xhalf.xcore.lo0) v(xquarter.i) v(xhalf.i)
save v(xquarter.hip) v(xquarter.hin) v(xquarter.hqp) v(xquarter.hqn)
save v(xhalf.hip) v(xhalf.hin) v(xhalf.hqp) v(xhalf.hqn)
foreach phase 0 90 180 270
  alterparam rfphase = $phase
  reset
  tran 1p 24.5n 0 2p
  let rf = v(rfpsource) - v(rfnsource)
  let hi_quarter = v(xquarter.hip) - v(xquarter.hin)
  let hq_quarter = v(xquarter.hqp) - v(xquarter.hqn)
  let hi_half = v(xhalf.hip) - v(xhalf.hin)
  let hq_half = v(xhalf.hqp) - v(xhalf.hqn)
  let lo0_quarter = v(xquarter.xcore.lo0)
  let lo0_half = v(xhalf.xcore.lo0)
  let clock = v(ckpsource)
  let divider_quarter = v(xquarter.i)
  let divider_half = v(xhalf.i)
  wrdata improve_{$phase}.txt rf hi_quarter hq_quarter hi_half hq_half lo0_quarter lo0_half clock divider_quarter divider_half
  destroy all
end
.endc
.end
