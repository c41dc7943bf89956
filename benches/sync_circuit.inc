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
