divider_toggle: highest clock at which the divider still divides, one copy a frequency from 4.9 to 6.6 GHz
* each copy starts from its operating point; it divides when i and q swing within 10 % of both rails,
* i has a period of two clocks twice over, and q lags i by one clock half period

.subckt shaper_input in vdd vss
xn out in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp out in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends

.subckt clocked_divider i q vdd vss fclk=4.9e9
vckp ckpsource vss pulse(0 {vdd} 0 25p 25p {0.5/fclk-25p} {1/fclk})
vckn cknsource vss pulse({vdd} 0 0 25p 25p {0.5/fclk-25p} {1/fclk})
rckp ckpsource ckp 100
rckn cknsource ckn 100
xdivider ckp ckn i ib q qb vdd vss divider
xloadi i vdd vss shaper_input
xloadib ib vdd vss shaper_input
xloadq q vdd vss shaper_input
xloadqb qb vdd vss shaper_input
.ends

vsupply vdd 0 {vdd}
x49 i49 q49 vdd 0 clocked_divider fclk=4.9e9
x50 i50 q50 vdd 0 clocked_divider fclk=5.0e9
x51 i51 q51 vdd 0 clocked_divider fclk=5.1e9
x52 i52 q52 vdd 0 clocked_divider fclk=5.2e9
x53 i53 q53 vdd 0 clocked_divider fclk=5.3e9
x54 i54 q54 vdd 0 clocked_divider fclk=5.4e9
x55 i55 q55 vdd 0 clocked_divider fclk=5.5e9
x56 i56 q56 vdd 0 clocked_divider fclk=5.6e9
x57 i57 q57 vdd 0 clocked_divider fclk=5.7e9
x58 i58 q58 vdd 0 clocked_divider fclk=5.8e9
x59 i59 q59 vdd 0 clocked_divider fclk=5.9e9
x60 i60 q60 vdd 0 clocked_divider fclk=6.0e9
x61 i61 q61 vdd 0 clocked_divider fclk=6.1e9
x62 i62 q62 vdd 0 clocked_divider fclk=6.2e9
x63 i63 q63 vdd 0 clocked_divider fclk=6.3e9
x64 i64 q64 vdd 0 clocked_divider fclk=6.4e9
x65 i65 q65 vdd 0 clocked_divider fclk=6.5e9
x66 i66 q66 vdd 0 clocked_divider fclk=6.6e9
.control
save v(vdd) v(i49) v(q49) v(i50) v(q50) v(i51) v(q51) v(i52) v(q52) v(i53) v(q53) v(i54) v(q54) v(i55) v(q55) v(i56) v(q56) v(i57) v(q57) v(i58) v(q58) v(i59) v(q59) v(i60) v(q60) v(i61) v(q61) v(i62) v(q62) v(i63) v(q63) v(i64) v(q64) v(i65) v(q65) v(i66) v(q66)
tran 1p 10n 0 2p
let vh = 0.9*v(vdd)[0]
let vl = 0.1*v(vdd)[0]
let vm = 0.5*v(vdd)[0]
let toggle_max = 0
let first_fail = 0
* f is the clock in units of 0.1 GHz
foreach f 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66
  let ok = 1
  meas tran top max v(i$f) from=6n to=10n
  meas tran bottom min v(i$f) from=6n to=10n
  meas tran topq max v(q$f) from=6n to=10n
  meas tran bottomq min v(q$f) from=6n to=10n
  if top < vh or bottom > vl or topq < vh or bottomq > vl
    let ok = 0
  else
    meas tran rise1 when v(i$f)=$&vm rise=1 td=6n
    meas tran rise2 when v(i$f)=$&vm rise=2 td=6n
    meas tran rise3 when v(i$f)=$&vm rise=3 td=6n
    meas tran riseq when v(q$f)=$&vm rise=1 td=$&rise1
    let clock = 1/($f*1e8)
    if abs(rise2-rise1-2*clock) > 0.05*clock or abs(rise3-rise2-2*clock) > 0.05*clock
      let ok = 0
    end
    if abs(riseq-rise1-0.5*clock) > 0.25*clock
      let ok = 0
    end
  end
  if ok = 1 and first_fail = 0
    let toggle_max = $f/10
  end
  if ok = 0 and first_fail = 0
    let first_fail = $f/10
  end
end
echo "toggle_max_ghz = $&toggle_max"
echo "first_fail_ghz = $&first_fail"
.endc
.end
