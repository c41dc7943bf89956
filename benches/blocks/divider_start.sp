divider_start: start of the divider from its operating point and from a supply ramp, clock running
* no initial condition or nodeset on any divider node
.param fclk=4.9e9
.param tramp=100n

.subckt shaper_input in vdd vss
xn out in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp out in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends

* fixed supply, from the operating point
vsupply vdd 0 {vdd}
vckp ckpsource 0 pulse(0 {vdd} 0 25p 25p {0.5/fclk-25p} {1/fclk})
vckn cknsource 0 pulse({vdd} 0 0 25p 25p {0.5/fclk-25p} {1/fclk})
rckp ckpsource ckp 100
rckn cknsource ckn 100
xdivider ckp ckn i ib q qb vdd 0 divider
xloadi i vdd 0 shaper_input
xloadib ib vdd 0 shaper_input
xloadq q vdd 0 shaper_input
xloadqb qb vdd 0 shaper_input

* ramped supply, clock swings 0 to the ramped supply
vramp vddramp 0 pwl(0 0 {tramp} {vdd})
vckpunit ckpunit 0 pulse(0 1 0 25p 25p {0.5/fclk-25p} {1/fclk})
vcknunit cknunit 0 pulse(1 0 0 25p 25p {0.5/fclk-25p} {1/fclk})
bckpramp ckpramped 0 v = v(vddramp)*v(ckpunit)
bcknramp cknramped 0 v = v(vddramp)*v(cknunit)
rckpramp ckpramped ckpr 100
rcknramp cknramped cknr 100
xdividerramp ckpr cknr ir ibr qr qbr vddramp 0 divider
xloadir ir vddramp 0 shaper_input
xloadibr ibr vddramp 0 shaper_input
xloadqr qr vddramp 0 shaper_input
xloadqbr qbr vddramp 0 shaper_input

.control
save v(vdd) v(i) v(ib) v(q) v(qb) v(ir) v(ibr) v(qr) v(qbr)
tran 1p 140n 0 2p
let vh = 0.9*v(vdd)[0]
let vl = 0.1*v(vdd)[0]
* each output: one full low, high and low again, after the supply is up
let start_op = 0
foreach x i ib q qb
  meas tran low1 when v($x)=$&vl fall=1
  meas tran high1 when v($x)=$&vh rise=1 td=$&low1
  meas tran low2 when v($x)=$&vl fall=1 td=$&high1
  if low2 > start_op
    let start_op = low2
  end
end
let start_ramp = 0
foreach x ir ibr qr qbr
  meas tran low1 when v($x)=$&vl fall=1 td=90n
  meas tran high1 when v($x)=$&vh rise=1 td=$&low1
  meas tran low2 when v($x)=$&vl fall=1 td=$&high1
  if low2 > start_ramp
    let start_ramp = low2
  end
end
* still full swing at the end
let swing_end = 1
foreach x i ib q qb ir ibr qr qbr
  meas tran top max v($x) from=130n to=140n
  meas tran bottom min v($x) from=130n to=140n
  if top < vh
    let swing_end = 0
  end
  if bottom > vl
    let swing_end = 0
  end
end
let start_op_ns = start_op*1e9
let start_ramp_ns = start_ramp*1e9
echo "start_op_ns = $&start_op_ns"
echo "start_ramp_ns = $&start_ramp_ns"
echo "swing_at_end = $&swing_end"
.endc
.end
