.include circuits/bias.sp
.include circuits/ota1.sp
.include circuits/sc1.sp
.include circuits/trim.sp
.include circuits/ota2.sp
.include circuits/sc2.sp
.include circuits/int2.sp

* PHASE LEVELS
* ph = 1 holds the P1 configuration, ph = 0 the P2 configuration. With p1dhold = 1 the
* Cs1 bottom plates stay on the input switches in P2 too, and with refs = 0 the reference
* switches stay open, so an input source can refer the noise. injac drives the loop-break
* sources at the OTA inputs and inac the differential input.
.param ph=0 p1dhold=0 refs=1 injac=0 inac=0
.param vp1={ph*vdd} vp2={(1-ph)*vdd}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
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
vic inmx 0 0.9
vid inpx inmx dc 0 ac {inac}
rip inpx inp 500
rim inmx inm 500

* PHASES
vp1 p1 0 {vp1}
vp1b p1b 0 {vdd-vp1}
vp1d p1d 0 {max(ph, p1dhold)*vdd}
vp1db p1db 0 {vdd-max(ph, p1dhold)*vdd}
vp2 p2 0 {vp2}
vp2b p2b 0 {vdd-vp2}
vp2d p2d 0 {vp2}
vp2db p2db 0 {vdd-vp2}
vsp1p sp1p 0 {vdd}
vsn1p sn1p 0 {refs*vp2}
vsp1m sp1m 0 {vdd-refs*vp2}
vsn1m sn1m 0 0
vspd2p spd2p 0 {vdd}
vsnd2p snd2p 0 {vp1}
vspd2m spd2m 0 {vdd-vp1}
vsnd2m snd2m 0 0
vcal cal 0 0
vrst rst 0 0
vrstn rstn 0 {vdd}
vt0 t0 0 0
vt5 t5 0 {vdd}

* FIRST INTEGRATOR
* The loop can be broken at the OTA inputs, between g1r on the switch side and g1p, by a
* voltage and a current injection. ota1 has a supply source of its own, so its current
* can be checked.
xb ibias vcmi vbn1 vbnc1 vbpc1 vbp1 ib2 vrefp vrefn vdd 0 bias
vdo vdd vddo 0
xo g1p g1m o1p o1m vcm vbn1 vbnc1 vbpc1 vbp1 cmc p1 p1b p2 p2b rst rstn vddo 0 ota1
xs inp inm vcm vrefp vrefn vcmi s1p s1m g1r g1rm o1p o1m p1 p1b p1d p1db p2 p2b p2d p2db
+ sp1p sn1p sp1m sn1m cal rst rstn vdd 0 sc1
xt t0 t0 t0 t0 t0 t5 s1p s1m vrefp vrefn p1 p1b p2 p2b vdd 0 trim
vinp g1p g1r dc 0 ac {injac/2}
vinm g1m g1rm dc 0 ac {injac/2} 180
iinp 0 g1r dc 0 ac 0
iinm 0 g1rm dc 0 ac 0 180

* NEXT STAGE
x2 o1p o1m o2p o2m vcm vrefp vrefn ib2 p1 p1b p1d p1db p2 p2b p2d p2db spd2p snd2p spd2m snd2m
+ rst rstn vdd 0 int2

* DC PATHS
* Capacitor-only nodes are held at their operating level by a bench inductor, a short at DC
* and more than 60 TOhm at 10 Hz. A 1 TOhm resistor cannot hold them, because an off lvt
* switch leaks about 100 pA. The CMFB line follows the charge balance of its switched
* capacitors, CMC = VBP1 + (O1 common mode - VCM). The inductors hold G1 at VCMI by
* construction, so the benches check the OTA itself: its supply current against the tail
* mirror and the drain-source voltages of the tail and the input pair.
lg1p g1r vcmi 1e12
lg1m g1rm vcmi 1e12
ls1p s1p vrefn 1e12
ls1m s1m vrefn 1e12
* ecmc is held above 0.2 V. Unclamped, it can take CMC below ground, where the P1 refresh
* switches conduct from their sources and pull VBP1 down with it, and the operating point
* then settles with O1 near ground (seen at sf, 1.62 V, -40 C). In the circuit CMC is a
* capacitor node between the load gates and never leaves the rails.
ecmc cmcx 0 vol='max(0.2, v(vbp1)+(v(o1p)+v(o1m))/2-v(vcm))'
lcmc cmcx cmc 1e12
