ota1 differential loop gain with integrator load, P1 and P2 configurations
.include circuits/bias.sp
.include circuits/ota1.sp
.include circuits/sc1.sp
.include circuits/trim.sp
.include circuits/ota2.sp
.include circuits/sc2.sp
.include circuits/int2.sp

* PHASE LEVELS
* ph = 1 holds the P1 configuration, ph = 0 the P2 configuration.
.param ph=0
.param vp1={ph*vdd} vp2={(1-ph)*vdd}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vrp vrpx 0 1.35
vrn vrnx 0 0.45
vcm vcmx 0 0.9
rrp vrpx vrefp 100
rrn vrnx vrefn 100
rcm vcmx vcm 100
crp vrefp 0 10n
crn vrefn 0 10n
ccm vcm 0 10n
vip inpx 0 0.9
vim inmx 0 0.9
rip inpx inp 500
rim inmx inm 500

* PHASES
vp1 p1 0 {vp1}
vp1b p1b 0 {vdd-vp1}
vp1d p1d 0 {vp1}
vp1db p1db 0 {vdd-vp1}
vp2 p2 0 {vp2}
vp2b p2b 0 {vdd-vp2}
vp2d p2d 0 {vp2}
vp2db p2db 0 {vdd-vp2}
vsp1p sp1p 0 {vdd}
vsn1p sn1p 0 {vp2}
vsp1m sp1m 0 {vdd-vp2}
vsn1m sn1m 0 0
vspd2p spd2p 0 {vdd}
vsnd2p snd2p 0 {vp1}
vspd2m spd2m 0 {vdd-vp1}
vsnd2m snd2m 0 0
vcal cal 0 0
vrst rst 0 0
vrstn rstn 0 {vdd}
vt0 t0 0 0
vt5 t5 0 {vdd}

* FIRST INTEGRATOR, LOOP BROKEN AT THE OTA INPUTS
xb ibias vcmi vbn1 vbnc1 vbpc1 vbp1 ib2 vrefp vrefn vdd 0 bias
xo g1p g1m o1p o1m vcm vbn1 vbnc1 vbpc1 vbp1 cmc p1 p1b p2 p2b vdd 0 ota1
xs inp inm vcm vrefp vrefn vcmi s1p s1m g1r g1rm o1p o1m p1 p1b p1d p1db p2 p2b p2d p2db
+ sp1p sn1p sp1m sn1m cal rst rstn vdd 0 sc1
xt t0 t0 t0 t0 t0 t5 s1p s1m vrefp vrefn p1 p1b p2 p2b vdd 0 trim
vinp g1p g1r dc 0 ac 0.5
vinm g1m g1rm dc 0 ac -0.5

* NEXT STAGE
x2 o1p o1m o2p o2m vcm vrefp vrefn ib2 p1 p1b p1d p1db p2 p2b p2d p2db spd2p snd2p spd2m snd2m
+ rst rstn vdd 0 int2

* DC PATHS
* Capacitor-only nodes are held at their operating level by a bench inductor, a short at DC
* and more than 60 TOhm at 10 Hz. A 1 TOhm resistor cannot hold them, because an off lvt
* switch leaks about 100 pA. The CMFB line follows the charge balance of its switched
* capacitors, CMC = VBP1 + (O1 common mode - VCM).
lg1p g1r vcmi 1e12
lg1m g1rm vcmi 1e12
ls1p s1p vrefn 1e12
ls1m s1m vrefn 1e12
ecmc cmcx 0 vol='v(vbp1)+(v(o1p)+v(o1m))/2-v(vcm)'
lcmc cmcx cmc 1e12

.control
set num_threads=1
setplot const
let pm_worst = 1000
let ugf_mhz = 0
let gain_db = 0
let fail = 0
foreach phase 1 0
  alterparam ph=$phase
  reset
  op
  let g1cm = (v(g1r)+v(g1rm))/2 - v(vcmi)
  let o1cm = (v(o1p)+v(o1m))/2 - v(vcm)
  let leak = abs(i(lg1p)) + abs(i(lg1m))
  echo "bias check, phase $phase: G1 - VCMI = $&g1cm V, O1 CM - VCM = $&o1cm V, DC path current $&leak A"
  if leak > 1e-8
    echo "bias check failed: something other than leakage holds G1 away from VCMI"
    let const.fail = 1
  end
  if abs(g1cm) > 0.01
    echo "bias check failed: G1 is not within 10 mV of VCMI"
    let const.fail = 1
  end
  if abs(o1cm) > 0.01
    echo "bias check failed: O1 common mode is not within 10 mV of VCM"
    let const.fail = 1
  end
  ac dec 40 100 10g
  let loop = -(v(g1r)-v(g1rm))/(v(g1p)-v(g1m))
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  let gain = -1e30
  let ugf = -1e30
  let phu = -1e30
  meas ac gain find loopdb at=1k
  meas ac ugf when loopdb=0 fall=1
  meas ac phu find loopph when loopdb=0 fall=1
  let pm = 180 + phu
  if (gain < -1e29) | (ugf < -1e29) | (phu < -1e29)
    echo "phase $phase: the unity-gain point was not found"
    let const.fail = 1
  end
  echo "phase $phase: gain $&gain dB, unity gain at $&ugf Hz, margin $&pm deg"
  set pmv = "$&pm"
  set ugv = "$&ugf"
  set gnv = "$&gain"
  setplot const
  if $pmv < pm_worst
    let pm_worst = $pmv
    let ugf_mhz = $ugv/1e6
    let gain_db = $gnv
  end
end
setplot const
if fail = 0
  echo "pm_deg = $&pm_worst"
  echo "ugf_mhz = $&ugf_mhz"
  echo "gain_db = $&gain_db"
end
.endc
.end
