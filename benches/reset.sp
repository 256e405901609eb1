integrator states and output common modes at the first P1 after a reset of the datasheet's length
.include benches/int1_rig.sp
.param ud=0 rstcycles=3 yalt=1

* FULL START
* The integrators start near full scale and OTA1's CMFB line far from its level, as a reset
* in mid-conversion finds them, so the reset must empty them and restore the common modes.
.ic v(o1p)=1.15 v(o1m)=0.65 v(o2p)=1.3 v(o2m)=0.5 v(xi.cmc)=0.6

.control
set num_threads=1
tran 1n 3.52u 0 2n
let half = vdd/2
let cm1 = (v(o1p)+v(o1m))/2 - v(vcm)
let x1 = v(o1p)-v(o1m)
let cm2 = (v(o2p)+v(o2m))/2 - v(vcm)
let x2 = v(o2p)-v(o2m)
let cmc = v(xi.cmc) - v(vbp1)

* INSTANTS
* The first P1 starts with the state that int2 samples as P2 falls, and the OTA is back at
* its P1 level by the time P1 falls.
let t_release = -1
let t_start = -1
let t_end = -1
meas tran t_release when v(rst_n)=half rise=1
meas tran t_start when v(p2)=half fall=1 from=$&t_release
meas tran t_end when v(p1)=half fall=1 from=$&t_start
let t_a = t_start - 1n
let t_b = t_end - 1n

* SAMPLES
let cm1_a = -1e30
let cm1_b = -1e30
let x1_a = -1e30
let cm2_a = -1e30
let cm2_b = -1e30
let x2_a = -1e30
let cmc_a = -1e30
let x1_0 = -1e30
let x2_0 = -1e30
meas tran x1_0 find x1 at=0
meas tran x2_0 find x2 at=0
meas tran cm1_a find cm1 at=$&t_a
meas tran cm1_b find cm1 at=$&t_b
meas tran x1_a find x1 at=$&t_a
meas tran cm2_a find cm2 at=$&t_a
meas tran cm2_b find cm2 at=$&t_b
meas tran x2_a find x2 at=$&t_a
meas tran cmc_a find cmc at=$&t_a

* A failed measure keeps its sentinel, and then no figure is printed.
* The start counts only if the initial state reached both integrators.
let lost = (abs(x1_0) lt 0.4) + (abs(x2_0) lt 0.6) + (cm1_a lt -1e29) + (cm1_b lt -1e29) + (x1_a lt -1e29) + (cm2_a lt -1e29) + (cm2_b lt -1e29) + (x2_a lt -1e29) + (cmc_a lt -1e29)
if (t_release > 0) & (t_start > 0) & (t_end > 0) & (lost = 0)
  let o1_cm_mv = 1000*max(abs(cm1_a), abs(cm1_b))
  let x1_mv = 1000*abs(x1_a)
  let o2_cm_mv = 1000*max(abs(cm2_a), abs(cm2_b))
  let x2_mv = 1000*abs(x2_a)
  let cmc_mv = 1000*cmc_a
  echo "o1_cm_mv = $&o1_cm_mv"
  echo "x1_mv = $&x1_mv"
  echo "o2_cm_mv = $&o2_cm_mv"
  echo "x2_mv = $&x2_mv"
  echo "cmc_mv = $&cmc_mv"
  echo "x1 at the start $&x1_0 V, x2 $&x2_0 V"
else
  echo "an edge or a sample was not found, or the integrators did not start full: no figure reported"
end
.endc
.end
