signed trim shifts of the first integrator: range, the step at mid code, and the bit weights
.include benches/int1_rig.sp
.param rstcycles=3 yalt=1

* SEQUENCE
* As in the offset bench, the first cycle after reset integrates +0.45 V, so x1 alternates
* about zero, and the first window follows a recovery of 2 cycles. TRIM then steps through
* eight codes, 2 cycles each: mid code, each bit set or cleared alone from it, and the top
* code. A code is set in P1, when every trim unit's rail sits at VREFN and its far node is
* being reset, so the step of that cycle already carries the shift, to within 1 % at
* ff_hot, and no step is skipped. The carries over mismatch are read by the trim_carry
* bench.
.param recovery=2
.param first={rstcycles+recovery}
.param ud=0.45 ustep1=-0.45 tstep1={rstcycles*tclk+0.75*tclk}
.param tcodes={(first+2)*tclk+0.25*tclk} tcode={2*tclk}
.param code1=32 code2=33 code3=34 code4=36 code5=40 code6=48 code7=0 code8=63
.csparam first={first}
.csparam tstop={(first+16)*tclk}
.csparam code1={code1} code2={code2} code3={code3} code4={code4} code5={code5} code6={code6}
.csparam code7={code7} code8={code8}

* A reading needs x1 steps to about a microvolt, 1e-5 of the 0.18 V step, so the relative
* tolerance is tightened tenfold. At the default tolerance a 20 ns step cap moved the
* readings by up to 0.2 mV; with 1e-4 it stays within 0.01 mV of a 2 ns cap
* (doc/notes/bench-steps-offset-trim-dc-model.md). KLU takes about 16 % less CPU time
* (doc/notes/ci-cpu-budget.md).
.options reltol=1e-4 klu

.control
set num_threads=1
tran 2n $&tstop 0 20n
let x1 = v(o1p)-v(o1m)

* INPUT SEEN AT EACH CODE
* x1 moves by a1 (u - y VREF) each cycle and y alternates, so the mean of two steps over
* the mean of their magnitudes is the input that the integrator sees, in units of full
* scale. A failed measure keeps its sentinel, and then no figure is printed.
let codes = vector(8)
let codes[0] = code1
let codes[1] = code2
let codes[2] = code3
let codes[3] = code4
let codes[4] = code5
let codes[5] = code6
let codes[6] = code7
let codes[7] = code8
* The figures below read the codes by their places in this order.
let lost = (codes[0] ne 32) | (codes[1] ne 33) | (codes[6] ne 0) | (codes[7] ne 63)
if lost > 0
  echo "the code order is not the one that the figures below read"
end
let inputs = vector(8)
let gains = vector(8)
let sign = vector(2)
let sign = 1 - 2*(sign - 2*floor(sign/2))
let n = 0
while n < 8
  let samples = vector(3)
  let k = 0
  while k < 3
    let t = (first + 2*n - 1 + k)*1u + 0.99u
    let xk = -1e30
    meas tran xk find x1 at=$&t
    let samples[k] = xk
    let k = k + 1
  end
  let steps = samples[1,2] - samples[0,1]
  let inputs[n] = 1000*0.9*mean(steps)/abs(mean(steps*sign))
  let gains[n] = abs(mean(steps*sign))/0.9
  if vecmin(samples) < -1e29
    let lost = lost + 1
  end
  let n = n + 1
end

* STEP AND RANGE
* A higher code must read as a higher input.
let step_mv = inputs[1] - inputs[0]
let low_mv = inputs[6] - inputs[0]
let high_mv = inputs[7] - inputs[0]
let a1 = mean(gains)
if lost > 0
  echo "a sample of x1 was not measured: no step or range reported"
else
  let n = 0
  while n < 8
    let code = codes[n]
    let input = inputs[n]
    echo "input_mv_$&code = $&input"
    let n = n + 1
  end
  echo "a1 = $&a1"
  echo "step_mv = $&step_mv"
  echo "shift_low_mv = $&low_mv"
  echo "shift_high_mv = $&high_mv"
  if (step_mv > 0) & (low_mv < 0) & (high_mv > 0)
    let range_mv = -low_mv
    if high_mv < range_mv
      let range_mv = high_mv
    end
    echo "range_mv = $&range_mv"
  else
    echo "trim polarity is reversed: no range reported"
  end
end
.endc
.end
