ota1 differential DC transfer in its P2 configuration, for the error model
.include benches/ota1_open_rig.sp

.control
set num_threads=1
alterparam ph=0
reset
op
let o1cm = (v(o1p)+v(o1m))/2 - v(vcm)
echo "bias check: O1 CM - VCM = $&o1cm V"

* TRANSFER
* One input is swept, so the common mode moves by half a millivolt at most.
dc vinp -1.5m 1.5m 5u
let out = v(o1p)-v(o1m)
let gain = abs(deriv(out)/deriv(v(g1p)-v(g1m)))
wrdata transfer.txt out gain
let low = vecmin(out)
let high = vecmax(out)
echo "swing_low_v = $&low"
echo "swing_high_v = $&high"
.endc
.end
