inverter: fanout delay of a 2/5 um inverter
vsupply vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 50p 25p 25p 200p 500p)
xn out in 0 0 sg13_lv_nmos w=2u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=5u l=0.13u
xnl load out 0 0 sg13_lv_nmos w=2u l=0.13u
xpl load out vdd vdd sg13_lv_pmos w=5u l=0.13u
.tran 1p 1n
.meas tran fall_s trig v(in) val={vdd/2} rise=1 targ v(out) val={vdd/2} fall=1
.meas tran rise_s trig v(in) val={vdd/2} fall=1 targ v(out) val={vdd/2} rise=1
.end
