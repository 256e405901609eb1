* comparator decision time and kickback with 1 mV inputs
.include circuits/clkgen.sp
.include circuits/comparator.sp
.include circuits/refsel.sp
.csparam vdd={vdd}

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclk clk_src 0 pulse({vdd} 0 0.5u 2n 2n 498n 1u)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 0.2u 0 0.202u {vdd})
rrst rst_src rst_n 1k

* INPUT
* -1 mV, then +1 mV and -1 mV again, each step in the middle of P1. The 1 kOhm and 1 pF
* stand for the second integrator output.
vinp inp_src 0 pwl(0 0.8995 1.25u 0.8995 1.252u 0.9005 2.25u 0.9005 2.252u 0.8995)
vinm inm_src 0 pwl(0 0.9005 1.25u 0.9005 1.252u 0.8995 2.25u 0.8995 2.252u 0.9005)
rinp inp_src o2p 1k
rinm inm_src o2m 1k
cinp o2p 0 1p
cinm o2m 0 1p

* DUT AND ITS NEIGHBOURS
xclk clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db cmpclk rst vdd 0 clkgen
xcmp o2p o2m cmpclk y yb vdd 0 comparator
xref y yb p1d p1db p2 p2d p2db rst_n sp1p sn1p sp1m sn1m spd2p snd2p spd2m snd2m bs vdd 0 refsel
.nodeset v(y)=0 v(yb)={vdd}

* LOADS
cp1 p1 0 250f
cp1b p1b 0 250f
cp1d p1d 0 250f
cp1db p1db 0 250f
cp2 p2 0 250f
cp2b p2b 0 250f
cp2d p2d 0 250f
cp2db p2db 0 250f
crst rst 0 50f
csp1p sp1p 0 30f
csn1p sn1p 0 30f
csp1m sp1m 0 30f
csn1m sn1m 0 30f
cspd2p spd2p 0 30f
csnd2p snd2p 0 30f
cspd2m spd2m 0 30f
csnd2m snd2m 0 30f
cbs bs 0 20f

* A loose reltol lets the 1 mV decisions go wrong.
.options reltol=1e-4
.tran 0.1n 2.6u 0 0.5n

.control
save cmpclk y yb p2d o2p o2m
run
let half = vdd/2
let high = 0.9*vdd
let low = 0.1*vdd

* DECISIONS
let clk_plus = -1
let y_rise = -1
let p2d_plus = -1
let clk_minus = -1
let y_fall = -1
let p2d_minus = -1
meas tran clk_plus when v(cmpclk)=half rise=1 td=1.4u
meas tran y_rise when v(y)=high rise=1 td=1.4u
meas tran p2d_plus when v(p2d)=half rise=1 td=1.4u
meas tran clk_minus when v(cmpclk)=half rise=1 td=2.4u
meas tran y_fall when v(y)=low fall=1 td=2.4u
meas tran p2d_minus when v(p2d)=half rise=1 td=2.4u
let found = (clk_plus gt 0) and (y_rise gt 0) and (p2d_plus gt 0)
let found = found and (clk_minus gt 0) and (y_fall gt 0) and (p2d_minus gt 0)
let found = found and (y_rise gt clk_plus) and (y_fall gt clk_minus)

* STATE AT THE END OF EACH EVALUATION
let y_plus = -10
let yb_plus = -10
let y_minus = -10
let yb_minus = -10
meas tran y_plus find v(y) at=1.95u
meas tran yb_plus find v(yb) at=1.95u
meas tran y_minus find v(y) at=2.59u
meas tran yb_minus find v(yb) at=2.59u
let right = (y_plus gt high) and (yb_plus lt low) and (yb_plus gt -1)
let right = right and (y_minus lt low) and (y_minus gt -1) and (yb_minus gt high)

* KICKBACK WHILE THE INPUT IS STILL
let kick_p = abs(v(o2p) - 0.9005)
let kick_m = abs(v(o2m) - 0.8995)
let kick_p_max = -1
let kick_m_max = -1
meas tran kick_p_max max kick_p from=1.3u to=2.24u
meas tran kick_m_max max kick_m from=1.3u to=2.24u
let found = found and (kick_p_max ge 0) and (kick_m_max ge 0)

if found and right
  let rise_ns = (y_rise - clk_plus)*1e9
  let fall_ns = (y_fall - clk_minus)*1e9
  let decision = (rise_ns gt fall_ns)*rise_ns + (rise_ns le fall_ns)*fall_ns
  let slack_plus = (p2d_plus - y_rise)*1e9
  let slack_minus = (p2d_minus - y_fall)*1e9
  let slack = (slack_plus lt slack_minus)*slack_plus + (slack_plus ge slack_minus)*slack_minus
  let kick = 1e3*((kick_p_max gt kick_m_max)*kick_p_max + (kick_p_max le kick_m_max)*kick_m_max)
  echo "decision_rise_ns = $&rise_ns"
  echo "decision_fall_ns = $&fall_ns"
  echo "decision_ns = $&decision"
  echo "y_slack_ns = $&slack"
  echo "kickback_mv = $&kick"
else
  echo "comparator: missing edge or wrong decision, no figures"
end
.endc

.end
