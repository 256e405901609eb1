charge of the trim MSB over the LSB, read through the M bridge at S1M
.include circuits/trim.sp

.param code=0
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}

* SUPPLIES AND REFERENCES
* VREFP carries the AC drive, so it has no decoupling capacitor.
vdd vdd 0 {vdd}
vrp vrpx 0 dc 1.35 ac 1
vrn vrnx 0 0.45
rrp vrpx vrefp 100
rrn vrnx vrefn 100
crn vrefn 0 10n

* P2 STATE
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* TRIM WORD
vt0 trim0 0 {b0*vdd}
vt1 trim1 0 {b1*vdd}
vt2 trim2 0 {b2*vdd}
vt3 trim3 0 {b3*vdd}
vt4 trim4 0 {b4*vdd}
vt5 trim5 0 {b5*vdd}

* SUMMING NODES
* Both S1 nodes sit at the VREFN reset level. The current in vs1m is the M-side charge per volt.
vs1p s1px 0 0.45
rs1p s1px s1p 100
vs1m s1mx 0 0.45
rs1m s1mx s1m 100

xdut trim0 trim1 trim2 trim3 trim4 trim5 s1p s1m vrefp vrefn p1 p1b p2 p2b vdd 0 trim

.control
set num_threads=1
setplot const
let charge = vector(3)
let index = 0

* The charge of a bit is the change from code 0 when that bit alone is set, so the
* rail wiring and the P array, which follows the complement, drop out.
foreach code 0 1 32
  alterparam code=$code
  reset
  ac lin 1 10k 10k
  let q = i(vs1m)/(2*pi*10e3)
  let qi = imag(q)
  let qr = real(q)
  set qiv = "$&qi"
  set qrv = "$&qr"
  setplot const
  let charge[index] = $qiv
  let index = index + 1
  echo "code $code: S1M charge $qiv C/V (in phase part $qrv)"
end

setplot const
let lsb = charge[1] - charge[0]
let msb = charge[2] - charge[0]
if abs(lsb) > 0
  let ratio = msb/lsb
  let lsb_ff = abs(lsb)*1e15
  let msb_ff = abs(msb)*1e15
  echo "lsb_ff = $&lsb_ff"
  echo "msb_ff = $&msb_ff"
  echo "msb_lsb_ratio = $&ratio"
else
  echo "no LSB charge measured: no ratio reported"
end
.endc
.end
