input transmission gate on-resistance and sampling time constant across the input range
.include circuits/sc1.sp

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vrp vrpx 0 1.35
vrn vrnx 0 0.45
vcm vcmx 0 0.9
rrp vrpx vrefp 100
rrn vrnx vrefn 100
rcm vcmx vcm 100
crp vrefp 0 10n
crn vrefn 0 10n
ccm vcm 0 10n
vcmi vcmi 0 0.75

* P1 SAMPLING STATE
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp1d p1d 0 {vdd}
vp1db p1db 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vp2d p2d 0 0
vp2db p2db 0 {vdd}
vsp1p sp1p 0 {vdd}
vsn1p sn1p 0 0
vsp1m sp1m 0 {vdd}
vsn1m sn1m 0 0
vcal cal 0 0
vrst rst 0 0
vrstn rstn 0 {vdd}

* INPUT AND LOADS
* The OTA side is held at its P1 levels. S1 is the P1 reset level and G1 the replica level.
vin inpx 0 dc 0.9 ac 1
rin inpx inp 50
vinm inmx 0 0.9
rinm inmx inm 50
vo1 o1 0 0.9
xs inp inm vcm vrefp vrefn vcmi s1p s1m g1p g1m o1 o1 p1 p1b p1d p1db p2 p2b p2d p2db
+ sp1p sn1p sp1m sn1m cal rst rstn vdd 0 sc1
cg1p g1p 0 0.1p
cg1m g1m 0 0.1p

.control
set num_threads=1
let level = vector(19)*0.05 + 0.45
let ron = level*0
let tau = level*0
let index = 0
while index < length(level)
  let v = level[index]
  alter vin dc = v
  ac lin 1 1meg 1meg
  let ratio = v(inp)/v(xs.b1p)
  let t = imag(ratio)/(2*pi*1e6)
  let c = imag(-i(vin)/v(inp))/(2*pi*1e6)
  let const.tau[const.index] = t
  let const.ron[const.index] = t/c
  destroy
  let index = index + 1
end
let tau_ns = tau*1e9
let ron_kohm = ron/1000
print level ron_kohm tau_ns > ron.txt
let worst = vecmax(tau_ns)
let ron_max = vecmax(ron_kohm)
echo "rc_ns = $&worst"
echo "ron_max_kohm = $&ron_max"
.endc
.end
