ota1 open-loop differential DC gain, inputs at VCMI, outputs at their working common mode
.include benches/ota1_open_rig.sp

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
