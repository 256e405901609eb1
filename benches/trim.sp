signed trim shifts of the first integrator, codes 32, 33, 0 and 63
.include benches/int1_rig.sp
.param ud=0 rstcycles=3 yalt=1

.control
set num_threads=1
setplot const
let shifts = vector(4)
let n = 0
let lost = 0
foreach code 32 33 0 63
  alterparam code=$code
  reset
  tran 2n 12u
  let x1 = v(o1p)-v(o1m)
  let samples = vector(7)
  let k = 0
  while k < 7
    let t = (k+5)*1u + 0.99u
    let xk = -1e30
    meas tran xk find x1 at=$&t
    let samples[k] = xk
    let k = k + 1
  end
  let steps = samples[1,6] - samples[0,5]
  let sign = vector(6)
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

* A higher code must read as a higher input.
setplot const
let step_mv = shifts[1] - shifts[0]
let low_mv = shifts[2] - shifts[0]
let high_mv = shifts[3] - shifts[0]
echo "step_mv = $&step_mv"
echo "shift_low_mv = $&low_mv"
echo "shift_high_mv = $&high_mv"
if lost > 0
  echo "a sample of x1 was not measured: no range reported"
else
  if (step_mv > 0) & (low_mv < 0) & (high_mv > 0)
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
