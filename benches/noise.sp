noise of the first integrator, input referred, with CDS and kT/C
.include circuits/bias.sp
.include circuits/ota1.sp
.include circuits/sc1.sp
.include circuits/trim.sp
.include circuits/ota2.sp
.include circuits/sc2.sp
.include circuits/int2.sp

* PHASE LEVELS
* ph = 1 holds the P1 configuration, ph = 0 the P2 configuration. In P2 the Cs1 bottom
* plates stay on the input switches (vp1d), so the input source refers the noise.
.param ph=0
.param vp1={ph*vdd} vp2={(1-ph)*vdd} vp1d={vdd}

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
vid inpx inmx dc 0 ac 1
rip inpx inp 500
rim inmx inm 500

* PHASES
vp1 p1 0 {vp1}
vp1b p1b 0 {vdd-vp1}
vp1d p1d 0 {vp1d}
vp1db p1db 0 {vdd-vp1d}
vp2 p2 0 {vp2}
vp2b p2b 0 {vdd-vp2}
vp2d p2d 0 {vp2}
vp2db p2db 0 {vdd-vp2}
vsp1p sp1p 0 {vdd}
vsn1p sn1p 0 0
vsp1m sp1m 0 {vdd}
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
xb ibias vcmi vbn1 vbnc1 vbpc1 vbp1 ib2 vrefp vrefn vdd 0 bias
xo g1p g1m o1p o1m vcm vbn1 vbnc1 vbpc1 vbp1 cmc p1 p1b p2 p2b vdd 0 ota1
xs inp inm vcm vrefp vrefn vcmi s1p s1m g1p g1m o1p o1m p1 p1b p1d p1db p2 p2b p2d p2db
+ sp1p sn1p sp1m sn1m cal rst rstn vdd 0 sc1
xt t0 t0 t0 t0 t0 t5 s1p s1m vrefp vrefn p1 p1b p2 p2b vdd 0 trim

* NEXT STAGE
x2 o1p o1m o2p o2m vcm vrefp vrefn ib2 p1 p1b p1d p1db p2 p2b p2d p2db spd2p snd2p spd2m snd2m
+ rst rstn vdd 0 int2

* CAPACITANCE AT THIS CORNER
* Four units, as in Cs1 and in C_DS, for the kT/C part.
vcap capx 0 dc 0 ac 1
xu0 capx 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xu1 capx 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xu2 capx 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xu3 capx 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* DC PATHS
* Capacitor-only nodes are held at their operating level by a bench inductor, a short at DC
* and more than 60 TOhm at 10 Hz. A 1 TOhm resistor cannot hold them, because an off lvt
* switch leaks about 100 pA. The CMFB line follows the charge balance of its switched
* capacitors, CMC = VBP1 + (O1 common mode - VCM).
lg1p g1p vcmi 1e12
lg1m g1m vcmi 1e12
ls1p s1p vrefn 1e12
ls1m s1m vrefn 1e12
ecmc cmcx 0 vol='v(vbp1)+(v(o1p)+v(o1m))/2-v(vcm)'
lcmc cmcx cmc 1e12

.control
set num_threads=1
set wr_singlescale
let fail = 0
echo "temp_c = $temp"

* P2: density at the input for the CDS part, and the sampled noise on S1
* After a noise run the integrated plot is current, and its spectrum is the plot before it.
alterparam ph=0
reset
op
let g1cm = (v(g1p)+v(g1m))/2 - v(vcmi)
let o1cm = (v(o1p)+v(o1m))/2 - v(vcm)
let leak = abs(i(lg1p)) + abs(i(lg1m))
echo "bias check, P2: G1 - VCMI = $&g1cm V, O1 CM - VCM = $&o1cm V, DC path current $&leak A"
if abs(g1cm) > 0.01
  echo "bias check failed: G1 is not within 10 mV of VCMI"
  let const.fail = 1
end
if abs(o1cm) > 0.01
  echo "bias check failed: O1 common mode is not within 10 mV of VCM"
  let const.fail = 1
end
if leak > 1e-8
  echo "bias check failed: something other than leakage holds G1 away from VCMI"
  let const.fail = 1
end
ac lin 1 1meg 1meg
let cunit4 = abs(i(vcap))/(2*pi*1e6)
echo "cs1_f = $&cunit4"
noise v(o1p,o1m) vid dec 20 10 1k
setplot noise1
wrdata noise_density.txt inoise_spectrum
noise v(s1p,s1m) vid dec 20 1k 10g
echo "p2_sampled_v = $&onoise_total"

* P1: the OTA noise that C_DS keeps at the end of P1, with the input switches on
alterparam ph=1
reset
op
let g1cm = (v(g1p)+v(g1m))/2 - v(vcmi)
let o1cm = (v(o1p)+v(o1m))/2 - v(vcm)
let leak = abs(i(lg1p)) + abs(i(lg1m))
echo "bias check, P1: G1 - VCMI = $&g1cm V, O1 CM - VCM = $&o1cm V, DC path current $&leak A"
if abs(g1cm) > 0.01
  echo "bias check failed: G1 is not within 10 mV of VCMI"
  let const.fail = 1
end
if abs(o1cm) > 0.01
  echo "bias check failed: O1 common mode is not within 10 mV of VCM"
  let const.fail = 1
end
if leak > 1e-8
  echo "bias check failed: something other than leakage holds G1 away from VCMI"
  let const.fail = 1
end
noise v(g1p,g1m) vid dec 20 1k 10g
echo "p1_sampled_v = $&onoise_total"
setplot const
if fail = 0
  echo "bias_ok = 1"
end
.endc
.end
