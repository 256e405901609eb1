OTA1 CMFB recovery from a common-mode step of more than 100 mV on the int1 outputs
.include benches/int1_rig.sp
.param ud=0 rstcycles=3 yalt=1
.param tstep=10.75u

* COMMON-MODE STEP
* Two equal bench capacitors put the same charge on both outputs.
vstep stepx 0 pwl(0 0 {tstep} 0 {tstep+1n} 1)
cstp stepx o1p 0.3p
cstm stepx o1m 0.3p

.control
set num_threads=1
* The step is capped at 20 ns (doc/notes/bench-steps-core.md, doc/notes/ci-cpu-budget.md).
tran 2n 30u 0 20n
let cm = (v(o1p)+v(o1m))/2
* A failed measure keeps its sentinel, and then no figure is printed.
let lost = 0
let cm_before = -1e30
let cm_peak = -1e30
let cm_p1 = -1e30
let cm_p2 = -1e30
meas tran cm_before find cm at=10.7u
meas tran cm_peak max cm from=10.75u to=11u
let cm_step_mv = 1000*(cm_peak - cm_before)
echo "cm_step_mv = $&cm_step_mv"

* CM at the end of every half cycle, against its own phase's settled level
meas tran cm_p1 find cm at=29.49u
meas tran cm_p2 find cm at=29.99u
let t_last = 10.75u
let k = 0
while k < 38
  let t = 11.49u + k*0.5u
  let cmk = -1e30
  meas tran cmk find cm at=$&t
  if cmk < -1e29
    let lost = lost + 1
  end
  let settled = cm_p1
  if k - 2*floor(k/2) > 0
    let settled = cm_p2
  end
  if abs(cmk - settled) > 5m
    let t_last = t
  end
  let k = k + 1
end
let recovery_us = (t_last + 0.5u - 10.75u)*1e6
if (lost = 0) & (cm_before > -1e29) & (cm_peak > -1e29) & (cm_p1 > -1e29) & (cm_p2 > -1e29)
  if cm_step_mv > 100
    echo "recovery_us = $&recovery_us"
  else
    echo "the step put less than 100 mV on the outputs: no recovery reported"
  end
else
  echo "a common-mode sample was not measured: no recovery reported"
end
.endc
.end
