ota1 differential loop gain with integrator load, P1 and P2 configurations
.include benches/int1_phase_rig.sp
.param injac=1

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
