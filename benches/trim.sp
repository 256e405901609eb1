signed trim shifts of the first integrator: range, and the steps at the major carries and at mid code
.include benches/int1_rig.sp
.param ud=0 rstcycles=2 yalt=1

.control
set num_threads=1
setplot const
let shifts = vector(9)
let n = 0
let lost = 0

* SHIFT AT EACH CODE
* x1 moves by a1 (u - y) each cycle and y alternates, so the mean of four steps over the
* mean of their magnitudes is the input that the integrator sees, in units of full scale.
foreach code 32 33 15 16 31 47 48 0 63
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
  let offset = 1000*0.9*mean(steps)/abs(mean(steps*sign))
  echo "code $code: offset $&offset mV"
  let bad = vecmin(samples) lt -1e29
  set offv = "$&offset"
  set badv = "$&bad"
  setplot const
  let shifts[n] = $offv
  let lost = lost + $badv
  let n = n + 1
end

* STEPS AND RANGE
* A higher code must read as a higher input. The calibration leaves half the largest step
* plus the count error, so every step is printed for the model.
setplot const
let step_mv = shifts[1] - shifts[0]
let step_15_mv = shifts[3] - shifts[2]
let step_31_mv = shifts[0] - shifts[4]
let step_47_mv = shifts[6] - shifts[5]
let low_mv = shifts[7] - shifts[0]
let high_mv = shifts[8] - shifts[0]
let steps = vector(4)
let steps[0] = step_mv
let steps[1] = step_15_mv
let steps[2] = step_31_mv
let steps[3] = step_47_mv
let step_min_mv = vecmin(steps)
let step_max_mv = vecmax(steps)
if lost > 0
  echo "a sample of x1 was not measured: no steps or range reported"
else
  echo "step_mv = $&step_mv"
  echo "step_15_mv = $&step_15_mv"
  echo "step_31_mv = $&step_31_mv"
  echo "step_47_mv = $&step_47_mv"
  echo "step_min_mv = $&step_min_mv"
  echo "step_max_mv = $&step_max_mv"
  echo "shift_low_mv = $&low_mv"
  echo "shift_high_mv = $&high_mv"
  if (step_min_mv > 0) & (low_mv < 0) & (high_mv > 0)
    let range_mv = -low_mv
    if high_mv < range_mv
      let range_mv = high_mv
    end
    echo "range_mv = $&range_mv"
  else
    echo "trim polarity is reversed or not monotonic: no range reported"
  end
end
.endc
.end
