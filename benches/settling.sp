settling of the first integrator in P2 to 0.05 percent of its output step
.include benches/int1_rig.sp
* Half scale in and the bit held low give steps of 0.3 of full scale, and the fifth
* cycle after reset lands x1 at 0.54 V differential, the largest step in normal use.
.param ud=0.45 rstcycles=3 yalt=0 ylevel=0

.control
set num_threads=1
tran 0.5n 5.2u
let x1 = v(o1p)-v(o1m)
let half = vdd/2
let t_p1 = -1
let t_start = -1
let t_stop = -1
let t_settle = -1
meas tran t_p1 when v(p1)=half fall=1 from=4.4u
meas tran t_start when v(p2)=half rise=1 from=4.4u
meas tran t_stop when v(p2)=half fall=1 from=4.6u
let t_final = t_stop - 5n
meas tran x_start find x1 at=$&t_p1
meas tran x_final find x1 at=$&t_final
let err = abs(x1 - x_final)
let band = 0.0005*abs(x_final - x_start)
meas tran t_settle when err=$&band cross=LAST from=$&t_start to=$&t_final
let settle_ns = (t_settle - t_start)*1e9
let step_v = x_final - x_start
* A failed measure keeps its sentinel of -1, and then no figure is printed.
if (t_p1 > 0) & (t_start > 0) & (t_stop > 0) & (t_settle > 0)
  echo "step_v = $&step_v"
  echo "settle_ns = $&settle_ns"
else
  echo "an edge or the settling point was not found: no settling time reported"
end
.endc
.end
