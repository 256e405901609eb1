input offset of the first integrator before trim, input at common mode, bit alternating
.include benches/int1_rig.sp
.param ud=0 rstcycles=3 yalt=1

.control
set num_threads=1
tran 2n 12u
let x1 = v(o1p)-v(o1m)

* x1 at the end of P2, cycles 5 to 11
let samples = vector(7)
let k = 0
while k < 7
  let t = (k+5)*1u + 0.99u
  let xk = -1e30
  meas tran xk find x1 at=$&t
  let samples[k] = xk
  let k = k + 1
end

* A failed measure keeps its sentinel, and then no figure is printed.
* Two cycles of opposite bits add 2 a1 u, and their difference is 2 a1 times full scale.
let steps = samples[1,6] - samples[0,5]
let sign = vector(6)
let sign = 1 - 2*(sign - 2*floor(sign/2))
let common = mean(steps)
let alternate = abs(mean(steps*sign))
let offset_mv = 1000*0.9*common/alternate
let a1 = alternate/0.9
if vecmin(samples) > -1e29
  echo "a1 = $&a1"
  echo "offset_mv = $&offset_mv"
else
  echo "a sample of x1 was not measured: no offset reported"
end
.endc
.end
