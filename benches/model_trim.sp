offset and trim bit weights of the first integrator, for the error model
.include benches/int1_rig.sp
.param ud=0 rstcycles=2 yalt=1

.control
set num_threads=1
setplot const
let lost = 0

* INPUT SEEN AT EACH CODE
* Code 32 gives the offset, each other code one bit's signed weight. x1 moves by
* a1 (u - y VREF) and y alternates, so four steps give both u and a1. The samples are
* those of the trim bench, because the first two steps after reset read about 5 % high.
foreach code 32 33 34 36 40 48 0
  alterparam code=$code
  reset
  tran 2n 8u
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
.endc
.end
