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
vrst rst 0 0
vrstn rstn 0 {vdd}

* INPUTS
* Both inputs sit at the VCMI that the bias makes; the AC source is differential.
vinp g1p vcmi dc 0 ac 0.5
vinm g1m vcmi dc 0 ac -0.5

* OTA AND LOAD
* About the integrator's load on each output: Ci1 and the next stage's sampling network.
xo g1p g1m o1p o1m vcm vbn1 vbnc1 vbpc1 vbp1 cmc p1 p1b p2 p2b rst rstn vdda 0 ota1
cl1 o1p 0 1p
cl2 o1m 0 1p

* DC PATH OF THE CMFB LINE
* As in benches/int1_phase_rig.sp: the CMFB line follows the charge balance of its switched
* capacitors, CMC = VBP1 + (O1 common mode - VCM), held by a bench inductor (a short at DC,
* more than 60 TOhm at 10 Hz), because an off lvt switch leaks about 100 pA and a 1 TOhm
* resistor would let that leakage set the line.
ecmc cmcx 0 vol='v(vbp1)+(v(o1p)+v(o1m))/2-v(vcm)'
lcmc cmcx cmc 1e12
