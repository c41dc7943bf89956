switch: on resistance and rf node capacitance of one switch quad
vsupply vdd 0 {vdd}
vgate gate 0 {vdd}
vdrain drain 0 dc 10m
xon drain gate 0 0 sg13_lv_nmos w=3u l=0.13u ng=2

* one rf leg: four switch drains with their gates off, a slow ramp
vrf rf 0 pwl(0 0 0.2n 0 1.2n 100m)
xoff0 rf 0 hold0 0 sg13_lv_nmos w=3u l=0.13u ng=2
xoff1 rf 0 hold1 0 sg13_lv_nmos w=3u l=0.13u ng=2
xoff2 rf 0 hold2 0 sg13_lv_nmos w=3u l=0.13u ng=2
xoff3 rf 0 hold3 0 sg13_lv_nmos w=3u l=0.13u ng=2
vhold0 hold0 0 0
vhold1 hold1 0 0
vhold2 hold2 0 0
vhold3 hold3 0 0
.tran 1p 1.2n
.meas tran idrain avg i(vdrain) from=0.6n to=1n
.meas tran ron_ohm param='-10m/idrain'
.meas tran irf avg i(vrf) from=0.6n to=1n
.meas tran rf_node_ff param='-1e15*irf*1n/100m'
.end
