mixcore: least gap between adjacent lo phases at the switch gates, core fed by the divider

.param flo=2.45e9

vsupply vdd 0 {vdd}

* clock, 25 ps edges behind 100 ohm each side
vckp ckpsource 0 pulse(0 {vdd} 0 25p 25p {0.5/(2*flo)-25p} {1/(2*flo)})
vckn cknsource 0 pulse({vdd} 0 0 25p 25p {0.5/(2*flo)-25p} {1/(2*flo)})
rckp ckpsource ckp 100
rckn cknsource ckn 100

xdivider ckp ckn i ib q qb vdd 0 divider
xcore i ib q qb rfp rfn hip hin hqp hqn vdd 0 mixcore

* rf source idle, 500 ohm each leg at 0 V
rrfp rfp 0 500
rrfn rfn 0 500

* filter inputs, 50 kohm each side
xrip hip 0 0 rppd w=0.5u l=98.2u
xrin hin 0 0 rppd w=0.5u l=98.2u
xrqp hqp 0 0 rppd w=0.5u l=98.2u
xrqn hqn 0 0 rppd w=0.5u l=98.2u

.control
save v(vdd) v(xcore.lo0) v(xcore.lo90) v(xcore.lo180) v(xcore.lo270)
tran 1p 6.5n
let period = 1/2.45e9
let half = v(vdd)[0]/2
let settled = 1.5n
let cycles = 10

* boundaries in phase order, each rise of a phase against the nearest fall of the one before
let least = period
let found = 0
foreach boundary 1 2 3 4
  if $boundary = 1
    let before = v(xcore.lo0)
    let after = v(xcore.lo90)
  end
  if $boundary = 2
    let before = v(xcore.lo90)
    let after = v(xcore.lo180)
  end
  if $boundary = 3
    let before = v(xcore.lo180)
    let after = v(xcore.lo270)
  end
  if $boundary = 4
    let before = v(xcore.lo270)
    let after = v(xcore.lo0)
  end
  let n = 1
  while n <= cycles
    let rise_s = 0
    let fall_s = 0
    meas tran rise_s when after=0.3 rise=$&n from=$&settled
    if rise_s > 0
      let search = rise_s - period/2
      meas tran fall_s when before=0.3 fall=1 from=$&search
    end
    if fall_s > 0
      let found = found + 1
      if rise_s - fall_s < least
        let least = rise_s - fall_s
      end
    end
    let n = n + 1
  end
end

* duty of lo0 at half swing
let width = 0
let counted = 0
let n = 1
while n <= cycles
  let up_s = 0
  let down_s = 0
  meas tran up_s when v(xcore.lo0)=$&half rise=$&n from=$&settled
  if up_s > 0
    meas tran down_s when v(xcore.lo0)=$&half fall=1 from=$&up_s
  end
  if down_s > 0
    let width = width + down_s - up_s
    let counted = counted + 1
  end
  let n = n + 1
end

* no figure unless every boundary and pulse was found
if found = 4*cycles
  let lo_gap_ps = least*1e12
  echo "lo_gap_ps = $&lo_gap_ps"
else
  echo "lo boundaries found: $&found of 40"
end
if counted = cycles
  let duty = width/(period*cycles)
  echo "duty = $&duty"
end
.endc
.end
