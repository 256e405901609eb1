charge-transfer gain Cs1/Ci1 of sc1 through its P2 switches
.include circuits/sc1.sp

* Two copies of sc1 sit in the P2 configuration of a low bit, with S1 held at the
* VREFN level. xa takes a differential signal on its references, so the current into
* S1 comes through the reference switches and Cs1. xb takes it on O1, so the current
* comes through Ci1 and the P2 switch. The drives are differential because the rows
* of the array couple each summing node a little to the other side's plates, and
* that coupling subtracts in normal operation.

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vrpa vrpax 0 dc 1.35 ac 1 180
rrpa vrpax vrefpa 100
vrpb vrpbx 0 1.35
rrpb vrpbx vrefpb 100
vcm vcmx 0 0.9
rcm vcmx vcm 100
vcmi vcmix 0 0.6
rcmi vcmix vcmi 100
vrna vrnax 0 dc 0.45 ac 1
rrna vrnax vrefna 100
vrnb vrnbx 0 0.45
rrnb vrnbx vrefnb 100
vin inx 0 0.9
rinp inx inp 500
rinm inx inm 500

* P2 LEVELS
* The P bottom plate is on VREFN and the M bottom plate on VREFP, as after Y = 0.
* The input and reset switches are open.
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1d p1d 0 0
vp1db p1db 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp2d p2d 0 {vdd}
vp2db p2db 0 0
vsp1p sp1p 0 {vdd}
vsn1p sn1p 0 {vdd}
vsp1m sp1m 0 0
vsn1m sn1m 0 0
vcal cal 0 0
vrst rst 0 0
vrstn rstn 0 {vdd}

* SUMMING NODES AND OUTPUTS
vs1pa s1pax 0 0.45
rs1pa s1pax s1pa 100
vs1ma s1max 0 0.45
rs1ma s1max s1ma 100
vs1pb s1pbx 0 0.45
rs1pb s1pbx s1pb 100
vs1mb s1mbx 0 0.45
rs1mb s1mbx s1mb 100
rg1pa vcmi g1pa 100
rg1ma vcmi g1ma 100
rg1pb vcmi g1pb 100
rg1mb vcmi g1mb 100
ro1pa vcm o1pa 100
ro1ma vcm o1ma 100
vo1pb o1pbx 0 dc 0.9 ac 1
ro1pb o1pbx o1pb 100
vo1mb o1mbx 0 dc 0.9 ac 1 180
ro1mb o1mbx o1mb 100

* DEVICES UNDER TEST
xa inp inm vcm vrefpa vrefna vcmi s1pa s1ma g1pa g1ma o1pa o1ma p1 p1b p1d p1db p2 p2b p2d p2db
+ sp1p sn1p sp1m sn1m cal rst rstn vdd 0 sc1
xb inp inm vcm vrefpb vrefnb vcmi s1pb s1mb g1pb g1mb o1pb o1mb p1 p1b p1d p1db p2 p2b p2d p2db
+ sp1p sn1p sp1m sn1m cal rst rstn vdd 0 sc1

.control
set num_threads=1
save i(vs1pa) i(vs1ma) i(vs1pb) i(vs1mb) v(vrefna) v(vrefpa) v(o1pb) v(o1mb)
ac lin 1 10k 10k
let ref_drive = (v(vrefna) - v(vrefpa))/2
let out_drive = (v(o1pb) - v(o1mb))/2
let cs_p = mag(i(vs1pa)/ref_drive)
let cs_m = mag(i(vs1ma)/ref_drive)
let ci_p = mag(i(vs1pb)/out_drive)
let ci_m = mag(i(vs1mb)/out_drive)
let found = (cs_p gt 0) and (cs_m gt 0) and (ci_p gt 0) and (ci_m gt 0)
if found
  let gain_p = cs_p/ci_p
  let gain_m = cs_m/ci_m
  let gain = gain_p
  if abs(gain_m - 0.2) > abs(gain_p - 0.2)
    let gain = gain_m
  end
  let cs1_pf = cs_p/(2*pi*10k)*1e12
  let ci1_pf = ci_p/(2*pi*10k)*1e12
  echo "cs1_p_pf = $&cs1_pf"
  echo "ci1_p_pf = $&ci1_pf"
  echo "gain_p = $&gain_p"
  echo "gain_m = $&gain_m"
  echo "gain = $&gain"
else
  echo "a summing-node current is missing: no gain reported"
end
.endc
.end
