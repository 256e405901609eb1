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

  * BIAS CHECK
  * The extracted ota1 renumbers its devices, so the pair is judged by node voltages and
  * by the OTA's own supply current, which must match the tail mirror (40/9 of the 10.4 uA
  * that bias sends into the tail diode).
  let o1cm = (v(o1p)+v(o1m))/2 - v(vcm)
  let leak = abs(i(lg1p)) + abs(i(lg1m))
  let iota = i(vdo)
  let vtail = v(xo.tail)
  let vpair = ((v(xo.d1p) lt v(xo.d1m))*v(xo.d1p) + (v(xo.d1p) ge v(xo.d1m))*v(xo.d1m)) - vtail
  echo "bias check, phase $phase: O1 CM - VCM = $&o1cm V, ota1 current $&iota A, tail $&vtail V, pair Vds $&vpair V, DC path current $&leak A"
  if abs(o1cm) > 0.01
    echo "bias check failed: O1 common mode is not within 10 mV of VCM"
    let const.fail = 1
  end
  if abs(iota/(40/9*10.4u) - 1) > 0.2
    echo "bias check failed: ota1 current is more than 20 % from the tail mirror"
    let const.fail = 1
  end
  if (vtail < 0.1) | (vpair < 0.1)
    echo "bias check failed: the tail or the input pair has less than 0.1 V across it"
    let const.fail = 1
  end
  if leak > 1e-8
    echo "bias check failed: something other than leakage holds G1 away from VCMI"
    let const.fail = 1
  end

  * LOOP GAIN
  * Voltage and current injection at the break, combined as Middlebrook's double injection,
  * because the gate side faces C_DS and C_A and is not a high enough impedance for
  * voltage injection alone.
  alter vinp acmag = 0.5
  alter vinm acmag = 0.5
  alter iinp acmag = 0
  alter iinm acmag = 0
  ac dec 40 100 10g
  let tv = -(v(g1r)-v(g1rm))/(v(g1p)-v(g1m))
  let adb = db(tv)
  set vplot = $curplot
  alter vinp acmag = 0
  alter vinm acmag = 0
  alter iinp acmag = 0.5
  alter iinm acmag = 0.5
  ac dec 40 100 10g
  let iforward = i(vinm) - i(vinp)
  let ti = (1 - iforward)/iforward
  let tv = {$vplot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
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
