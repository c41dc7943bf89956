divider_skew: true-to-complement skew, clock-to-output delay, edges and supply power at 4.9 GHz
* from its operating point; the shaper inputs sit on their own supply, so vsupply carries the divider alone
.param fclk=4.9e9

.subckt shaper_input in vdd vss
xn out in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp out in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends

vsupply vdd 0 {vdd}
vshaper vddshaper 0 {vdd}
vckp ckpsource 0 pulse(0 {vdd} 0 25p 25p {0.5/fclk-25p} {1/fclk})
vckn cknsource 0 pulse({vdd} 0 0 25p 25p {0.5/fclk-25p} {1/fclk})
rckp ckpsource ckp 100
rckn cknsource ckn 100
xdivider ckp ckn i ib q qb vdd 0 divider
xloadi i vddshaper 0 shaper_input
xloadib ib vddshaper 0 shaper_input
xloadq q vddshaper 0 shaper_input
xloadqb qb vddshaper 0 shaper_input

.control
save v(vdd) v(ckp) v(ckn) v(i) v(ib) v(q) v(qb) i(vsupply)
tran 1p 14n 0 2p
let vm = 0.5*v(vdd)[0]
let vh = 0.9*v(vdd)[0]
let vl = 0.1*v(vdd)[0]
let clock = 1/4.9e9
* edges after 10 ns; the true and complement edges of one event lie within a half clock
meas tran irise when v(i)=$&vm rise=1 td=10n
let before = irise-50p
meas tran ibfall when v(ib)=$&vm fall=1 td=$&before
meas tran ifall when v(i)=$&vm fall=1 td=$&irise
let before = ifall-50p
meas tran ibrise when v(ib)=$&vm rise=1 td=$&before
meas tran qrise when v(q)=$&vm rise=1 td=$&irise
let before = qrise-50p
meas tran qbfall when v(qb)=$&vm fall=1 td=$&before
meas tran qfall when v(q)=$&vm fall=1 td=$&qrise
let before = qfall-50p
meas tran qbrise when v(qb)=$&vm rise=1 td=$&before
let skew_i_rise = (irise-ibfall)*1e12
let skew_i_fall = (ifall-ibrise)*1e12
let skew_q_rise = (qrise-qbfall)*1e12
let skew_q_fall = (qfall-qbrise)*1e12
let skew_i_ps = abs(skew_i_rise)
if abs(skew_i_fall) > skew_i_ps
  let skew_i_ps = abs(skew_i_fall)
end
let skew_q_ps = abs(skew_q_rise)
if abs(skew_q_fall) > skew_q_ps
  let skew_q_ps = abs(skew_q_fall)
end
echo "skew_i_ps = $&skew_i_ps"
echo "skew_q_ps = $&skew_q_ps"
* i moves after ckp rises, q after ckn rises
let before = irise-clock
meas tran ckpbefore when v(ckp)=$&vm rise=1 td=$&before
let before = qrise-clock
meas tran cknbefore when v(ckn)=$&vm rise=1 td=$&before
let delay_i_ps = (irise-ckpbefore)*1e12
let delay_q_ps = (qrise-cknbefore)*1e12
echo "delay_i_ps = $&delay_i_ps"
echo "delay_q_ps = $&delay_q_ps"
* quarter-period timing of q against i
let quarter_error_ps = (qrise-irise-0.5*clock)*1e12
echo "quarter_error_ps = $&quarter_error_ps"
* 10 to 90 % edges of i
let before = irise-clock
meas tran rise10 when v(i)=$&vl rise=1 td=$&before
meas tran rise90 when v(i)=$&vh rise=1 td=$&rise10
meas tran fall90 when v(i)=$&vh fall=1 td=$&irise
meas tran fall10 when v(i)=$&vl fall=1 td=$&fall90
let edge_rise_ps = (rise90-rise10)*1e12
let edge_fall_ps = (fall10-fall90)*1e12
echo "edge_rise_ps = $&edge_rise_ps"
echo "edge_fall_ps = $&edge_fall_ps"
* twenty lo periods
let before = irise-40*clock
meas tran supply avg i(vsupply) from=$&before to=$&irise
let power_mw = -supply*v(vdd)[0]*1e3
echo "power_mw = $&power_mw"
.endc
.end
