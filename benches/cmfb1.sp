OTA1 common-mode feedback recovery from a common-mode step on the outputs
.include benches/int1_rig.sp
.param ud=0 rstcycles=3 yalt=1
.param tstep=10.75u

* COMMON-MODE STEP
* Two equal bench capacitors put the same charge on both outputs.
vstep stepx 0 pwl(0 0 {tstep} 0 {tstep+1n} 1)
cstp stepx o1p 0.2p
cstm stepx o1m 0.2p

.control
set num_threads=1
tran 2n 30u
let cm = (v(o1p)+v(o1m))/2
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
  meas tran cmk find cm at=$&t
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
echo "recovery_us = $&recovery_us"
.endc
.end
