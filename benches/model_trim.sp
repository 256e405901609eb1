offset and trim bit weights of the first integrator, for the error model
.include benches/int1_rig.sp
.param ud=0 rstcycles=2 yalt=1

.control
set num_threads=1
setplot const
let lost = 0

* INPUT SEEN AT EACH CODE
* Each code other than 32 gives one bit's signed weight against code 32. x1 moves by
* a1 (u - y VREF) and y alternates, so four steps give both u and a1. The samples are
* those of the trim bench, because the first two steps after reset read about 5 % high.
* The offset itself is read from code 32 after 13 cycles, since the common-mode recovery
* after reset reads several mV off in the early window at ff_hot.
let settled_mv = 0
let settled_lost = 0
let settled_run = 0
foreach code 32 33 34 36 40 48 0
  alterparam code=$code
  reset
  if $code = 32
    tran 2n 18u
    let x1 = v(o1p)-v(o1m)
    let xl0 = -1e30
    let xl1 = -1e30
    let xl2 = -1e30
    meas tran xl0 find x1 at=15.99u
    meas tran xl1 find x1 at=16.99u
    meas tran xl2 find x1 at=17.99u
    let later = (xl1 - xl0) + (xl2 - xl1)
    let swing = abs((xl1 - xl0) - (xl2 - xl1))
    let const.settled_mv = 1000*0.9*later/swing
    let const.settled_lost = (xl0 lt -1e29) | (xl1 lt -1e29) | (xl2 lt -1e29)
    let const.settled_run = 1
  else
    tran 2n 8u
  end
  let x1 = v(o1p)-v(o1m)
  let samples = vector(5)
  let k = 0
  while k < 5
    let t = (k+3)*1u + 0.99u
    let xk = -1e30
    meas tran xk find x1 at=$&t
    let samples[k] = xk
    let k = k + 1
  end
  let steps = samples[1,4] - samples[0,3]
  let sign = vector(4)
  let sign = 1 - 2*(sign - 2*floor(sign/2))
  let input_mv = 1000*0.9*mean(steps)/abs(mean(steps*sign))
  let a1 = abs(mean(steps*sign))/0.9
  let bad = vecmin(samples) lt -1e29
  set inv = "$&input_mv"
  set a1v = "$&a1"
  set badv = "$&bad"
  setplot const
  if $badv > 0
    let lost = lost + 1
  else
    echo "input_mv_$code = $inv"
    echo "a1_$code = $a1v"
  end
end

setplot const
if lost > 0
  echo "model_trim: a sample of x1 was not measured"
end
if settled_run > 0
  if settled_lost > 0
    echo "model_trim: a late sample of x1 was not measured"
  else
    echo "offset_mv = $&settled_mv"
  end
end
.endc
.end
