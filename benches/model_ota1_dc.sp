ota1 differential DC transfer in its P2 configuration, for the error model
.include benches/ota1_open_rig.sp

.control
set num_threads=1
setplot const
let fail = 0
let low = 0
let high = 0
alterparam ph=0
reset
op

* BIAS CHECK
* As in the loop and noise benches: a transfer taken off its working point is not the OTA's.
let o1cm = (v(o1p)+v(o1m))/2 - v(vcm)
let iota = -i(vdda)
echo "bias check: O1 CM - VCM = $&o1cm V, ota1 current $&iota A"
if abs(o1cm) > 0.01
  echo "bias check failed: O1 common mode is not within 10 mV of VCM"
  let const.fail = 1
end
if abs(iota/(40/9*10u) - 1) > 0.2
  echo "bias check failed: ota1 current is more than 20 % from the tail mirror"
  let const.fail = 1
end

* TRANSFER
* One input is swept, so the common mode moves by half a millivolt at most.
dc vinp -1.5m 1.5m 5u
let out = v(o1p)-v(o1m)
let gain = abs(deriv(out)/deriv(v(g1p)-v(g1m)))
wrdata transfer.txt out gain
let const.low = vecmin(out)
let const.high = vecmax(out)
setplot const
if fail = 0
  echo "swing_low_v = $&low"
  echo "swing_high_v = $&high"
end
.endc
.end
