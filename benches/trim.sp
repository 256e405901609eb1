signed trim shifts of the first integrator: range, the steps at the major carries and at mid code, and the bit weights
.include benches/int1_rig.sp
.param rstcycles=3 yalt=1

* SEQUENCE
* As in the offset bench, the first cycle after reset integrates +0.45 V, so x1 alternates
* about zero, and the first window follows a recovery of 6 cycles (within 0.003 mV of 24
* cycles on every step at ss_cold, nominal). TRIM then steps through
* twelve codes, 4 cycles each. A code is set in P1, when every trim unit's rail sits at
* VREFN and its far node is being reset, so the step of that cycle already carries the
* shift, to within 1 % at ff_hot, and no step is skipped. Neighbours are read in adjacent
* windows, so the reading's slow drift after reset leaves each step almost untouched.
.param recovery=6
.param first={rstcycles+recovery}
.param ud=0.45 ustep1=-0.45 tstep1={rstcycles*tclk+0.75*tclk}
.param tcodes={(first+4)*tclk+0.25*tclk} tcode={4*tclk}
.param code1=31 code2=32 code3=33 code4=34 code5=36 code6=40
.param code7=48 code8=47 code9=15 code10=16 code11=0 code12=63
.csparam first={first}
.csparam tstop={(first+48)*tclk}
.csparam code1={code1} code2={code2} code3={code3} code4={code4} code5={code5} code6={code6}
.csparam code7={code7} code8={code8} code9={code9} code10={code10} code11={code11} code12={code12}

* A reading needs x1 steps to about a microvolt, 1e-5 of the 0.18 V step, so the relative
* tolerance is tightened tenfold. At the default tolerance a 20 ns step cap moved the
* readings by up to 0.2 mV; with 1e-4 it stays within 0.01 mV of a 2 ns cap
* (doc/notes/bench-steps-offset-trim-dc-model.md).
.options reltol=1e-4

.control
set num_threads=1
tran 2n $&tstop 0 20n
let x1 = v(o1p)-v(o1m)

* INPUT SEEN AT EACH CODE
* x1 moves by a1 (u - y VREF) each cycle and y alternates, so the mean of four steps over
* the mean of their magnitudes is the input that the integrator sees, in units of full
* scale. A failed measure keeps its sentinel, and then no figure is printed.
let codes = vector(12)
let codes[0] = code1
let codes[1] = code2
let codes[2] = code3
let codes[3] = code4
let codes[4] = code5
let codes[5] = code6
let codes[6] = code7
let codes[7] = code8
let codes[8] = code9
let codes[9] = code10
let codes[10] = code11
let codes[11] = code12
* The steps below read the codes by their places in this order.
let lost = (codes[0] ne 31) | (codes[1] ne 32) | (codes[2] ne 33) | (codes[6] ne 48)
let lost = lost | (codes[7] ne 47) | (codes[8] ne 15) | (codes[9] ne 16) | (codes[10] ne 0) | (codes[11] ne 63)
if lost > 0
  echo "the code order is not the one that the steps below read"
end
let inputs = vector(12)
let gains = vector(12)
let sign = vector(4)
let sign = 1 - 2*(sign - 2*floor(sign/2))
let n = 0
while n < 12
  let samples = vector(5)
  let k = 0
  while k < 5
    let t = (first + 4*n - 1 + k)*1u + 0.99u
    let xk = -1e30
    meas tran xk find x1 at=$&t
    let samples[k] = xk
    let k = k + 1
  end
  let steps = samples[1,4] - samples[0,3]
  let inputs[n] = 1000*0.9*mean(steps)/abs(mean(steps*sign))
  let gains[n] = abs(mean(steps*sign))/0.9
  if vecmin(samples) < -1e29
    let lost = lost + 1
  end
  let n = n + 1
end

* STEPS AND RANGE
* A higher code must read as a higher input. The calibration leaves half the largest step
* plus the count error, so every step is printed for the model.
let step_mv = inputs[2] - inputs[1]
let step_15_mv = inputs[9] - inputs[8]
let step_31_mv = inputs[1] - inputs[0]
let step_47_mv = inputs[6] - inputs[7]
let low_mv = inputs[10] - inputs[1]
let high_mv = inputs[11] - inputs[1]
let steps = vector(4)
let steps[0] = step_mv
let steps[1] = step_15_mv
let steps[2] = step_31_mv
let steps[3] = step_47_mv
let step_min_mv = vecmin(steps)
let step_max_mv = vecmax(steps)
let a1 = mean(gains)
if lost > 0
  echo "a sample of x1 was not measured: no steps or range reported"
else
  let n = 0
  while n < 12
    let code = codes[n]
    let input = inputs[n]
    echo "input_mv_$&code = $&input"
    let n = n + 1
  end
  echo "a1 = $&a1"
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
