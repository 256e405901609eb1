ota1 open-loop differential DC gain, inputs at VCMI, outputs at their working common mode
.include circuits/bias.sp
.include circuits/ota1.sp

* ph = 1 holds the CMFB switches in their P1 configuration, ph = 0 in P2.
.param ph=1
.param vp1={ph*vdd} vp2={(1-ph)*vdd}

* SUPPLIES, BIAS AND REFERENCES
* The OTA has its own supply source, so its current is measured apart from the bias block's.
vdd vdd 0 {vdd}
vdda vdda vdd 0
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
xb ibias vcmi vbn1 vbnc1 vbpc1 vbp1 ib2 vrefp vrefn vdd 0 bias
* ota2's bias leg, sunk at about its working level
vib2 ib2 0 0.6

* PHASES (held)
vp1 p1 0 {vp1}
vp1b p1b 0 {vdd-vp1}
vp2 p2 0 {vp2}
vp2b p2b 0 {vdd-vp2}

* INPUTS
* Both inputs sit at the VCMI that the bias makes; the AC source is differential.
vinp g1p vcmi dc 0 ac 0.5
vinm g1m vcmi dc 0 ac -0.5

* OTA AND LOAD
* About the integrator's load on each output: Ci1 and the next stage's sampling network.
xo g1p g1m o1p o1m vcm vbn1 vbnc1 vbpc1 vbp1 cmc p1 p1b p2 p2b vdda 0 ota1
cl1 o1p 0 1p
cl2 o1m 0 1p

* DC PATH OF THE CMFB LINE
* As in benches/int1_phase_rig.sp: the CMFB line follows the charge balance of its switched
* capacitors, CMC = VBP1 + (O1 common mode - VCM), held by a bench inductor (a short at DC,
* more than 60 TOhm at 10 Hz), because an off lvt switch leaks about 100 pA and a 1 TOhm
* resistor would let that leakage set the line.
ecmc cmcx 0 vol='v(vbp1)+(v(o1p)+v(o1m))/2-v(vcm)'
lcmc cmcx cmc 1e12

.control
set num_threads=1
setplot const
let gain_worst = 1e30
let fail = 0
foreach phase 1 0
  alterparam ph=$phase
  reset
  op
  let o1cm = (v(o1p)+v(o1m))/2 - v(vcm)
  let o1dm = v(o1p)-v(o1m)
  let iota = abs(i(vdda))
  echo "bias check, phase $phase: O1 CM - VCM = $&o1cm V, O1P - O1M = $&o1dm V, OTA supply $&iota A"
  if abs(o1cm) > 0.01
    echo "bias check failed: O1 common mode is not within 10 mV of VCM"
    let const.fail = 1
  end
  if abs(o1dm) > 0.05
    echo "bias check failed: the outputs are more than 50 mV apart with no differential input"
    let const.fail = 1
  end
  if (iota < 25u) | (iota > 90u)
    echo "bias check failed: the OTA draws $&iota A, outside 25 to 90 uA"
    let const.fail = 1
  end
  ac dec 20 1 1g
  let adm = (v(o1p)-v(o1m))/(v(g1p)-v(g1m))
  let admdb = db(adm)
  let g10 = -1e30
  let g100 = -1e30
  meas ac g10 find admdb at=10
  meas ac g100 find admdb at=100
  if (g10 < -1e29) | (g100 < -1e29)
    echo "phase $phase: the gain was not measured"
    let const.fail = 1
  else
    * at DC the gain must be flat: 10 Hz and 100 Hz agree within 0.1 dB
    if abs(g10 - g100) > 0.1
      echo "phase $phase: 10 Hz is not yet on the DC plateau ($&g10 against $&g100 dB)"
      let const.fail = 1
    end
  end
  echo "phase $phase: differential gain $&g10 dB at 10 Hz"
  set gv = "$&g10"
  setplot const
  if $gv < gain_worst
    let gain_worst = $gv
  end
end
setplot const
if fail = 0
  echo "gain_db = $&gain_worst"
end
.endc
.end
