clkgen phase timing in the whole modulator: t_d and t_no of both phases
.include circuits/bias.sp
.include circuits/ota1.sp
.include circuits/sc1.sp
.include circuits/trim.sp
.include circuits/ota2.sp
.include circuits/sc2.sp
.include circuits/comparator.sp
.include circuits/refsel.sp
.include circuits/int1.sp
.include circuits/int2.sp
.include circuits/olenta_core.sp
.include circuits/clkgen.sp
.csparam vdd={vdd}

* LOADS
* The phases drive their real loads, every switch gate of the modulator, so the core runs
* at a zero input with its bench sources.
.include benches/core_rig.sp

.tran 0.1n 3.1u 0 0.5n

.control
save v(xcore.p1) v(xcore.p1d) v(xcore.p2) v(xcore.p2d)
run
let half = vdd/2

* EDGES OF THE LAST CYCLE
let p1_fall = -1
let p1d_fall = -1
let p2_rise = -1
let p2d_rise = -1
let p2_fall = -1
let p2d_fall = -1
let p1_rise = -1
let p1d_rise = -1
meas tran p1_fall when v(xcore.p1)=half fall=1 td=2.4u
meas tran p1d_fall when v(xcore.p1d)=half fall=1 td=2.4u
meas tran p2_rise when v(xcore.p2)=half rise=1 td=2.4u
meas tran p2d_rise when v(xcore.p2d)=half rise=1 td=2.4u
meas tran p2_fall when v(xcore.p2)=half fall=1 td=2.9u
meas tran p2d_fall when v(xcore.p2d)=half fall=1 td=2.9u
meas tran p1_rise when v(xcore.p1)=half rise=1 td=2.9u
meas tran p1d_rise when v(xcore.p1d)=half rise=1 td=2.9u
let found = (p1_fall gt 0) and (p1d_fall gt 0) and (p2_rise gt 0) and (p2d_rise gt 0)
let found = found and (p2_fall gt 0) and (p2d_fall gt 0) and (p1_rise gt 0) and (p1d_rise gt 0)

* t_no ends at whichever of the next main and delayed phases rises first.

* OVERLAP OVER EVERY CYCLE
let main_low = (v(xcore.p1) lt v(xcore.p2))*v(xcore.p1) + (v(xcore.p1) ge v(xcore.p2))*v(xcore.p2)
let delayed_low = (v(xcore.p1d) lt v(xcore.p2d))*v(xcore.p1d) + (v(xcore.p1d) ge v(xcore.p2d))*v(xcore.p2d)
let main_both = 10
let delayed_both = 10
meas tran main_both max main_low from=0.3u to=3.1u
meas tran delayed_both max delayed_low from=0.3u to=3.1u
let apart = (main_both lt half) and (delayed_both lt half)

if found and apart
  let t_d_p1 = (p1d_fall - p1_fall)*1e9
  let t_d_p2 = (p2d_fall - p2_fall)*1e9
  let next_p2 = (p2_rise lt p2d_rise)*p2_rise + (p2_rise ge p2d_rise)*p2d_rise
  let next_p1 = (p1_rise lt p1d_rise)*p1_rise + (p1_rise ge p1d_rise)*p1d_rise
  let t_no_p1 = (next_p2 - p1d_fall)*1e9
  let t_no_p2 = (next_p1 - p2d_fall)*1e9
  let t_d = (t_d_p1 lt t_d_p2)*t_d_p1 + (t_d_p1 ge t_d_p2)*t_d_p2
  let t_no = (t_no_p1 lt t_no_p2)*t_no_p1 + (t_no_p1 ge t_no_p2)*t_no_p2
  let dead_p1 = t_d_p1 + t_no_p1
  let dead_p2 = t_d_p2 + t_no_p2
  let dead = (dead_p1 gt dead_p2)*dead_p1 + (dead_p1 le dead_p2)*dead_p2
  echo "t_d_p1_ns = $&t_d_p1"
  echo "t_d_p2_ns = $&t_d_p2"
  echo "t_no_p1_ns = $&t_no_p1"
  echo "t_no_p2_ns = $&t_no_p2"
  echo "t_d_ns = $&t_d"
  echo "t_no_ns = $&t_no"
  echo "dead_ns = $&dead"
else
  echo "clkgen: phase edges missing or phases overlap, no figures"
end
.endc

.end
