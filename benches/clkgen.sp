* clkgen phase timing: t_d and t_no of both phases
.include circuits/clkgen.sp
.include circuits/comparator.sp
.csparam vdd={vdd}

* SUPPLY AND INPUTS
* CLK starts high, so the comparator begins in precharge.
vdd vdd 0 {vdd}
vclk clk_src 0 pulse({vdd} 0 0.5u 2n 2n 498n 1u)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 0.2u 0 0.202u {vdd})
rrst rst_src rst_n 1k
vcm cm_src 0 0.9
rinp cm_src o2p 1k
rinm cm_src o2m 1k

* DUT AND LOADS
xclk clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db cmpclk rst vdd 0 clkgen
xcmp o2p o2m cmpclk y yb vdd 0 comparator
cp1 p1 0 250f
cp1b p1b 0 250f
cp1d p1d 0 250f
cp1db p1db 0 250f
cp2 p2 0 250f
cp2b p2b 0 250f
cp2d p2d 0 250f
cp2db p2db 0 250f
crst rst 0 50f
cinp o2p 0 1p
cinm o2m 0 1p
cy y 0 10f
cyb yb 0 10f

.tran 0.1n 3.1u 0 0.5n

.control
save p1 p1d p2 p2d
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
meas tran p1_fall when v(p1)=half fall=1 td=2.4u
meas tran p1d_fall when v(p1d)=half fall=1 td=2.4u
meas tran p2_rise when v(p2)=half rise=1 td=2.4u
meas tran p2d_rise when v(p2d)=half rise=1 td=2.4u
meas tran p2_fall when v(p2)=half fall=1 td=2.9u
meas tran p2d_fall when v(p2d)=half fall=1 td=2.9u
meas tran p1_rise when v(p1)=half rise=1 td=2.9u
meas tran p1d_rise when v(p1d)=half rise=1 td=2.9u
let found = (p1_fall gt 0) and (p1d_fall gt 0) and (p2_rise gt 0) and (p2d_rise gt 0)
let found = found and (p2_fall gt 0) and (p2d_fall gt 0) and (p1_rise gt 0) and (p1d_rise gt 0)

* t_no ends at whichever of the next main and delayed phases rises first.

* OVERLAP OVER EVERY CYCLE
let main_low = (v(p1) lt v(p2))*v(p1) + (v(p1) ge v(p2))*v(p2)
let delayed_low = (v(p1d) lt v(p2d))*v(p1d) + (v(p1d) ge v(p2d))*v(p2d)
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
