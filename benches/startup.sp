start-up from a supply ramp with every capacitor uncharged
.include circuits/bias.sp
.include circuits/ota1.sp
.include circuits/sc1.sp
.include circuits/trim.sp
.include circuits/ota2.sp
.include circuits/sc2.sp
.include circuits/comparator.sp
.include circuits/clkgen.sp
.include circuits/refsel.sp
.include circuits/int1.sp
.include circuits/int2.sp
.include circuits/olenta_core.sp
.include benches/core_rig.sp
.param ud=0 rstcycles=20 start=0 tramp=10u

* KLU solves the matrix in about 16 % less CPU time (doc/notes/ci-cpu-budget.md)
.options klu

.control
set num_threads=1
* The step is capped at 20 ns (doc/notes/bench-steps-core.md, doc/notes/ci-cpu-budget.md).
tran 2n 60u 0 20n uic
let cm1 = (v(xcore.o1p)+v(xcore.o1m))/2
let cm2 = (v(xcore.o2p)+v(xcore.o2m))/2
* A failed measure keeps its sentinel, and then no figure is printed.
let lost = 0
let cm1_end = -1e30
let cm2_end = -1e30
meas tran cm1_end find cm1 at=59.99u
meas tran cm2_end find cm2 at=59.99u

* Last P2 end where a common mode is more than 10 mV from its final level
let t_cm = 0
let k = 10
while k < 59
  let t = k*1u + 0.99u
  let cm1_k = -1e30
  let cm2_k = -1e30
  meas tran cm1_k find cm1 at=$&t
  meas tran cm2_k find cm2 at=$&t
  if (cm1_k < -1e29) | (cm2_k < -1e29)
    let lost = lost + 1
  end
  if (abs(cm1_k - cm1_end) > 10m) | (abs(cm2_k - cm2_end) > 10m)
    let t_cm = t + 1u
  end
  let k = k + 1
end

* Bits after reset: the stream must hold both levels and never stick for 16 cycles
let half = vdd/2
let previous = -1
let run = 0
let longest = 0
let changes = 0
let t_toggle = 0
let k = 20
while k < 60
  let t = k*1u + 0.95u
  let bit_k = -1e30
  meas tran bit_k find v(bs) at=$&t
  if bit_k < -1e29
    let lost = lost + 1
  end
  let bit = bit_k > half
  if bit = previous
    let run = run + 1
  else
    let run = 1
    if previous >= 0
      let changes = changes + 1
      if changes = 2
        let t_toggle = t
      end
    end
  end
  if run > longest
    let longest = run
  end
  let previous = bit
  let k = k + 1
end
echo "cm1_end = $&cm1_end"
echo "cm2_end = $&cm2_end"
echo "longest_run = $&longest"
if (lost = 0) & (cm1_end > -1e29) & (cm2_end > -1e29) & (changes >= 2) & (longest < 16)
  let settle = t_cm
  if t_toggle > settle
    let settle = t_toggle
  end
  let settle_us = settle*1e6
  echo "settle_us = $&settle_us"
else
  echo "a sample was not measured, or the bitstream does not toggle after reset: no start-up time reported"
end
.endc
.end
