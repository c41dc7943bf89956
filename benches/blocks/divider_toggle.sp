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
let ok = 1
meas tran top max v(i49) from=6n to=10n
meas tran bottom min v(i49) from=6n to=10n
meas tran topq max v(q49) from=6n to=10n
meas tran bottomq min v(q49) from=6n to=10n
if top < vh or bottom > vl or topq < vh or bottomq > vl
  let ok = 0
else
  meas tran rise1 when v(i49)=$&vm rise=1 td=6n
  meas tran rise2 when v(i49)=$&vm rise=2 td=6n
  meas tran rise3 when v(i49)=$&vm rise=3 td=6n
  meas tran riseq when v(q49)=$&vm rise=1 td=$&rise1
  let clock = 1/4.9e9
  if abs(rise2-rise1-2*clock) > 0.05*clock or abs(rise3-rise2-2*clock) > 0.05*clock
    let ok = 0
  end
  if abs(riseq-rise1-0.5*clock) > 0.25*clock
    let ok = 0
  end
end
if ok = 1 and first_fail = 0
  let toggle_max = 4.9
end
if ok = 0 and first_fail = 0
  let first_fail = 4.9
end
let ok = 1
meas tran top max v(i50) from=6n to=10n
meas tran bottom min v(i50) from=6n to=10n
meas tran topq max v(q50) from=6n to=10n
meas tran bottomq min v(q50) from=6n to=10n
if top < vh or bottom > vl or topq < vh or bottomq > vl
  let ok = 0
else
  meas tran rise1 when v(i50)=$&vm rise=1 td=6n
  meas tran rise2 when v(i50)=$&vm rise=2 td=6n
  meas tran rise3 when v(i50)=$&vm rise=3 td=6n
  meas tran riseq when v(q50)=$&vm rise=1 td=$&rise1
  let clock = 1/5.0e9
  if abs(rise2-rise1-2*clock) > 0.05*clock or abs(rise3-rise2-2*clock) > 0.05*clock
    let ok = 0
  end
  if abs(riseq-rise1-0.5*clock) > 0.25*clock
    let ok = 0
  end
end
if ok = 1 and first_fail = 0
  let toggle_max = 5.0
end
if ok = 0 and first_fail = 0
  let first_fail = 5.0
end
let ok = 1
meas tran top max v(i51) from=6n to=10n
meas tran bottom min v(i51) from=6n to=10n
meas tran topq max v(q51) from=6n to=10n
meas tran bottomq min v(q51) from=6n to=10n
if top < vh or bottom > vl or topq < vh or bottomq > vl
  let ok = 0
else
  meas tran rise1 when v(i51)=$&vm rise=1 td=6n
  meas tran rise2 when v(i51)=$&vm rise=2 td=6n
  meas tran rise3 when v(i51)=$&vm rise=3 td=6n
  meas tran riseq when v(q51)=$&vm rise=1 td=$&rise1
  let clock = 1/5.1e9
  if abs(rise2-rise1-2*clock) > 0.05*clock or abs(rise3-rise2-2*clock) > 0.05*clock
    let ok = 0
  end
  if abs(riseq-rise1-0.5*clock) > 0.25*clock
    let ok = 0
  end
end
if ok = 1 and first_fail = 0
  let toggle_max = 5.1
end
if ok = 0 and first_fail = 0
  let first_fail = 5.1
end
let ok = 1
meas tran top max v(i52) from=6n to=10n
meas tran bottom min v(i52) from=6n to=10n
meas tran topq max v(q52) from=6n to=10n
meas tran bottomq min v(q52) from=6n to=10n
if top < vh or bottom > vl or topq < vh or bottomq > vl
  let ok = 0
else
  meas tran rise1 when v(i52)=$&vm rise=1 td=6n
  meas tran rise2 when v(i52)=$&vm rise=2 td=6n
  meas tran rise3 when v(i52)=$&vm rise=3 td=6n
  meas tran riseq when v(q52)=$&vm rise=1 td=$&rise1
  let clock = 1/5.2e9
  if abs(rise2-rise1-2*clock) > 0.05*clock or abs(rise3-rise2-2*clock) > 0.05*clock
    let ok = 0
  end
  if abs(riseq-rise1-0.5*clock) > 0.25*clock
    let ok = 0
  end
end
if ok = 1 and first_fail = 0
  let toggle_max = 5.2
end
if ok = 0 and first_fail = 0
  let first_fail = 5.2
end
let ok = 1
meas tran top max v(i53) from=6n to=10n
meas tran bottom min v(i53) from=6n to=10n
meas tran topq max v(q53) from=6n to=10n
meas tran bottomq min v(q53) from=6n to=10n
if top < vh or bottom > vl or topq < vh or bottomq > vl
  let ok = 0
else
  meas tran rise1 when v(i53)=$&vm rise=1 td=6n
  meas tran rise2 when v(i53)=$&vm rise=2 td=6n
  meas tran rise3 when v(i53)=$&vm rise=3 td=6n
  meas tran riseq when v(q53)=$&vm rise=1 td=$&rise1
  let clock = 1/5.3e9
  if abs(rise2-rise1-2*clock) > 0.05*clock or abs(rise3-rise2-2*clock) > 0.05*clock
    let ok = 0
  end
  if abs(riseq-rise1-0.5*clock) > 0.25*clock
    let ok = 0
  end
end
if ok = 1 and first_fail = 0
  let toggle_max = 5.3
end
if ok = 0 and first_fail = 0
  let first_fail = 5.3
end
let ok = 1
meas tran top max v(i54) from=6n to=10n
meas tran bottom min v(i54) from=6n to=10n
meas tran topq max v(q54) from=6n to=10n
meas tran bottomq min v(q54) from=6n to=10n
if top < vh or bottom > vl or topq < vh or bottomq > vl
  let ok = 0
else
  meas tran rise1 when v(i54)=$&vm rise=1 td=6n
  meas tran rise2 when v(i54)=$&vm rise=2 td=6n
  meas tran rise3 when v(i54)=$&vm rise=3 td=6n
  meas tran riseq when v(q54)=$&vm rise=1 td=$&rise1
  let clock = 1/5.4e9
  if abs(rise2-rise1-2*clock) > 0.05*clock or abs(rise3-rise2-2*clock) > 0.05*clock
    let ok = 0
  end
  if abs(riseq-rise1-0.5*clock) > 0.25*clock
    let ok = 0
  end
end
if ok = 1 and first_fail = 0
  let toggle_max = 5.4
end
if ok = 0 and first_fail = 0
  let first_fail = 5.4
end
let ok = 1
meas tran top max v(i55) from=6n to=10n
meas tran bottom min v(i55) from=6n to=10n
meas tran topq max v(q55) from=6n to=10n
meas tran bottomq min v(q55) from=6n to=10n
if top < vh or bottom > vl or topq < vh or bottomq > vl
  let ok = 0
else
  meas tran rise1 when v(i55)=$&vm rise=1 td=6n
  meas tran rise2 when v(i55)=$&vm rise=2 td=6n
  meas tran rise3 when v(i55)=$&vm rise=3 td=6n
  meas tran riseq when v(q55)=$&vm rise=1 td=$&rise1
  let clock = 1/5.5e9
  if abs(rise2-rise1-2*clock) > 0.05*clock or abs(rise3-rise2-2*clock) > 0.05*clock
    let ok = 0
  end
  if abs(riseq-rise1-0.5*clock) > 0.25*clock
    let ok = 0
  end
end
if ok = 1 and first_fail = 0
  let toggle_max = 5.5
end
if ok = 0 and first_fail = 0
  let first_fail = 5.5
end
let ok = 1
meas tran top max v(i56) from=6n to=10n
meas tran bottom min v(i56) from=6n to=10n
meas tran topq max v(q56) from=6n to=10n
meas tran bottomq min v(q56) from=6n to=10n
if top < vh or bottom > vl or topq < vh or bottomq > vl
  let ok = 0
else
  meas tran rise1 when v(i56)=$&vm rise=1 td=6n
  meas tran rise2 when v(i56)=$&vm rise=2 td=6n
  meas tran rise3 when v(i56)=$&vm rise=3 td=6n
  meas tran riseq when v(q56)=$&vm rise=1 td=$&rise1
  let clock = 1/5.6e9
  if abs(rise2-rise1-2*clock) > 0.05*clock or abs(rise3-rise2-2*clock) > 0.05*clock
    let ok = 0
  end
  if abs(riseq-rise1-0.5*clock) > 0.25*clock
    let ok = 0
  end
end
if ok = 1 and first_fail = 0
  let toggle_max = 5.6
end
if ok = 0 and first_fail = 0
  let first_fail = 5.6
end
let ok = 1
meas tran top max v(i57) from=6n to=10n
meas tran bottom min v(i57) from=6n to=10n
meas tran topq max v(q57) from=6n to=10n
meas tran bottomq min v(q57) from=6n to=10n
if top < vh or bottom > vl or topq < vh or bottomq > vl
  let ok = 0
else
  meas tran rise1 when v(i57)=$&vm rise=1 td=6n
  meas tran rise2 when v(i57)=$&vm rise=2 td=6n
  meas tran rise3 when v(i57)=$&vm rise=3 td=6n
  meas tran riseq when v(q57)=$&vm rise=1 td=$&rise1
  let clock = 1/5.7e9
  if abs(rise2-rise1-2*clock) > 0.05*clock or abs(rise3-rise2-2*clock) > 0.05*clock
    let ok = 0
  end
  if abs(riseq-rise1-0.5*clock) > 0.25*clock
    let ok = 0
  end
end
if ok = 1 and first_fail = 0
  let toggle_max = 5.7
end
if ok = 0 and first_fail = 0
  let first_fail = 5.7
end
let ok = 1
meas tran top max v(i58) from=6n to=10n
meas tran bottom min v(i58) from=6n to=10n
meas tran topq max v(q58) from=6n to=10n
meas tran bottomq min v(q58) from=6n to=10n
if top < vh or bottom > vl or topq < vh or bottomq > vl
  let ok = 0
else
  meas tran rise1 when v(i58)=$&vm rise=1 td=6n
  meas tran rise2 when v(i58)=$&vm rise=2 td=6n
  meas tran rise3 when v(i58)=$&vm rise=3 td=6n
  meas tran riseq when v(q58)=$&vm rise=1 td=$&rise1
  let clock = 1/5.8e9
  if abs(rise2-rise1-2*clock) > 0.05*clock or abs(rise3-rise2-2*clock) > 0.05*clock
    let ok = 0
  end
  if abs(riseq-rise1-0.5*clock) > 0.25*clock
    let ok = 0
  end
end
if ok = 1 and first_fail = 0
  let toggle_max = 5.8
end
if ok = 0 and first_fail = 0
  let first_fail = 5.8
end
let ok = 1
meas tran top max v(i59) from=6n to=10n
meas tran bottom min v(i59) from=6n to=10n
meas tran topq max v(q59) from=6n to=10n
meas tran bottomq min v(q59) from=6n to=10n
if top < vh or bottom > vl or topq < vh or bottomq > vl
  let ok = 0
else
  meas tran rise1 when v(i59)=$&vm rise=1 td=6n
  meas tran rise2 when v(i59)=$&vm rise=2 td=6n
  meas tran rise3 when v(i59)=$&vm rise=3 td=6n
  meas tran riseq when v(q59)=$&vm rise=1 td=$&rise1
  let clock = 1/5.9e9
  if abs(rise2-rise1-2*clock) > 0.05*clock or abs(rise3-rise2-2*clock) > 0.05*clock
    let ok = 0
  end
  if abs(riseq-rise1-0.5*clock) > 0.25*clock
    let ok = 0
  end
end
if ok = 1 and first_fail = 0
  let toggle_max = 5.9
end
if ok = 0 and first_fail = 0
  let first_fail = 5.9
end
let ok = 1
meas tran top max v(i60) from=6n to=10n
meas tran bottom min v(i60) from=6n to=10n
meas tran topq max v(q60) from=6n to=10n
meas tran bottomq min v(q60) from=6n to=10n
if top < vh or bottom > vl or topq < vh or bottomq > vl
  let ok = 0
else
  meas tran rise1 when v(i60)=$&vm rise=1 td=6n
  meas tran rise2 when v(i60)=$&vm rise=2 td=6n
  meas tran rise3 when v(i60)=$&vm rise=3 td=6n
  meas tran riseq when v(q60)=$&vm rise=1 td=$&rise1
  let clock = 1/6.0e9
  if abs(rise2-rise1-2*clock) > 0.05*clock or abs(rise3-rise2-2*clock) > 0.05*clock
    let ok = 0
  end
  if abs(riseq-rise1-0.5*clock) > 0.25*clock
    let ok = 0
  end
end
if ok = 1 and first_fail = 0
  let toggle_max = 6.0
end
if ok = 0 and first_fail = 0
  let first_fail = 6.0
end
let ok = 1
meas tran top max v(i61) from=6n to=10n
meas tran bottom min v(i61) from=6n to=10n
meas tran topq max v(q61) from=6n to=10n
meas tran bottomq min v(q61) from=6n to=10n
if top < vh or bottom > vl or topq < vh or bottomq > vl
  let ok = 0
else
  meas tran rise1 when v(i61)=$&vm rise=1 td=6n
  meas tran rise2 when v(i61)=$&vm rise=2 td=6n
  meas tran rise3 when v(i61)=$&vm rise=3 td=6n
  meas tran riseq when v(q61)=$&vm rise=1 td=$&rise1
  let clock = 1/6.1e9
  if abs(rise2-rise1-2*clock) > 0.05*clock or abs(rise3-rise2-2*clock) > 0.05*clock
    let ok = 0
  end
  if abs(riseq-rise1-0.5*clock) > 0.25*clock
    let ok = 0
  end
end
if ok = 1 and first_fail = 0
  let toggle_max = 6.1
end
if ok = 0 and first_fail = 0
  let first_fail = 6.1
end
let ok = 1
meas tran top max v(i62) from=6n to=10n
meas tran bottom min v(i62) from=6n to=10n
meas tran topq max v(q62) from=6n to=10n
meas tran bottomq min v(q62) from=6n to=10n
if top < vh or bottom > vl or topq < vh or bottomq > vl
  let ok = 0
else
  meas tran rise1 when v(i62)=$&vm rise=1 td=6n
  meas tran rise2 when v(i62)=$&vm rise=2 td=6n
  meas tran rise3 when v(i62)=$&vm rise=3 td=6n
  meas tran riseq when v(q62)=$&vm rise=1 td=$&rise1
  let clock = 1/6.2e9
  if abs(rise2-rise1-2*clock) > 0.05*clock or abs(rise3-rise2-2*clock) > 0.05*clock
    let ok = 0
  end
  if abs(riseq-rise1-0.5*clock) > 0.25*clock
    let ok = 0
  end
end
if ok = 1 and first_fail = 0
  let toggle_max = 6.2
end
if ok = 0 and first_fail = 0
  let first_fail = 6.2
end
let ok = 1
meas tran top max v(i63) from=6n to=10n
meas tran bottom min v(i63) from=6n to=10n
meas tran topq max v(q63) from=6n to=10n
meas tran bottomq min v(q63) from=6n to=10n
if top < vh or bottom > vl or topq < vh or bottomq > vl
  let ok = 0
else
  meas tran rise1 when v(i63)=$&vm rise=1 td=6n
  meas tran rise2 when v(i63)=$&vm rise=2 td=6n
  meas tran rise3 when v(i63)=$&vm rise=3 td=6n
  meas tran riseq when v(q63)=$&vm rise=1 td=$&rise1
  let clock = 1/6.3e9
  if abs(rise2-rise1-2*clock) > 0.05*clock or abs(rise3-rise2-2*clock) > 0.05*clock
    let ok = 0
  end
  if abs(riseq-rise1-0.5*clock) > 0.25*clock
    let ok = 0
  end
end
if ok = 1 and first_fail = 0
  let toggle_max = 6.3
end
if ok = 0 and first_fail = 0
  let first_fail = 6.3
end
let ok = 1
meas tran top max v(i64) from=6n to=10n
meas tran bottom min v(i64) from=6n to=10n
meas tran topq max v(q64) from=6n to=10n
meas tran bottomq min v(q64) from=6n to=10n
if top < vh or bottom > vl or topq < vh or bottomq > vl
  let ok = 0
else
  meas tran rise1 when v(i64)=$&vm rise=1 td=6n
  meas tran rise2 when v(i64)=$&vm rise=2 td=6n
  meas tran rise3 when v(i64)=$&vm rise=3 td=6n
  meas tran riseq when v(q64)=$&vm rise=1 td=$&rise1
  let clock = 1/6.4e9
  if abs(rise2-rise1-2*clock) > 0.05*clock or abs(rise3-rise2-2*clock) > 0.05*clock
    let ok = 0
  end
  if abs(riseq-rise1-0.5*clock) > 0.25*clock
    let ok = 0
  end
end
if ok = 1 and first_fail = 0
  let toggle_max = 6.4
end
if ok = 0 and first_fail = 0
  let first_fail = 6.4
end
let ok = 1
meas tran top max v(i65) from=6n to=10n
meas tran bottom min v(i65) from=6n to=10n
meas tran topq max v(q65) from=6n to=10n
meas tran bottomq min v(q65) from=6n to=10n
if top < vh or bottom > vl or topq < vh or bottomq > vl
  let ok = 0
else
  meas tran rise1 when v(i65)=$&vm rise=1 td=6n
  meas tran rise2 when v(i65)=$&vm rise=2 td=6n
  meas tran rise3 when v(i65)=$&vm rise=3 td=6n
  meas tran riseq when v(q65)=$&vm rise=1 td=$&rise1
  let clock = 1/6.5e9
  if abs(rise2-rise1-2*clock) > 0.05*clock or abs(rise3-rise2-2*clock) > 0.05*clock
    let ok = 0
  end
  if abs(riseq-rise1-0.5*clock) > 0.25*clock
    let ok = 0
  end
end
if ok = 1 and first_fail = 0
  let toggle_max = 6.5
end
if ok = 0 and first_fail = 0
  let first_fail = 6.5
end
let ok = 1
meas tran top max v(i66) from=6n to=10n
meas tran bottom min v(i66) from=6n to=10n
meas tran topq max v(q66) from=6n to=10n
meas tran bottomq min v(q66) from=6n to=10n
if top < vh or bottom > vl or topq < vh or bottomq > vl
  let ok = 0
else
  meas tran rise1 when v(i66)=$&vm rise=1 td=6n
  meas tran rise2 when v(i66)=$&vm rise=2 td=6n
  meas tran rise3 when v(i66)=$&vm rise=3 td=6n
  meas tran riseq when v(q66)=$&vm rise=1 td=$&rise1
  let clock = 1/6.6e9
  if abs(rise2-rise1-2*clock) > 0.05*clock or abs(rise3-rise2-2*clock) > 0.05*clock
    let ok = 0
  end
  if abs(riseq-rise1-0.5*clock) > 0.25*clock
    let ok = 0
  end
end
if ok = 1 and first_fail = 0
  let toggle_max = 6.6
end
if ok = 0 and first_fail = 0
  let first_fail = 6.6
end
echo "toggle_max_ghz = $&toggle_max"
echo "first_fail_ghz = $&first_fail"
.endc
.end
