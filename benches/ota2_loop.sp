OTA2 differential loop gain in the P1 and P2 configurations of int2
.include circuits/bias.sp
.include circuits/ota2.sp
.include circuits/sc2.sp
.include circuits/comparator.sp

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VCMS vcms 0 0.9
RCM vcms vcm 100
CCM vcm 0 10n
VREFPS vrefps 0 1.35
RREFP vrefps vrefp 100
CREFP vrefp 0 10n
VREFNS vrefns 0 0.45
RREFN vrefns vrefn 100
CREFN vrefn 0 10n
XBIAS ibias vcmi vbn1 vbnc1 vbpc1 vbp1 ib2 vrefp vrefn vdd 0 bias

* PHASE LEVELS
* ph = 1 holds the P1 configuration with YL = 1, ph = 0 the P2 configuration.
.param ph = 1
VP1 p1s 0 {ph*vdd}
VP1B p1bs 0 {(1-ph)*vdd}
VP2 p2s 0 {(1-ph)*vdd}
VP2B p2bs 0 {ph*vdd}
VSPP spps 0 {(1-ph)*vdd}
VSNP snps 0 0
VSPM spms 0 {vdd}
VSNM snms 0 {ph*vdd}
VRST rsts 0 0
VRSTN rstns 0 {vdd}
RP1 p1s p1 100
RP1D p1s p1d 100
RP1B p1bs p1b 100
RP1DB p1bs p1db 100
RP2 p2s p2 100
RP2D p2s p2d 100
RP2B p2bs p2b 100
RP2DB p2bs p2db 100
RSPP spps spd2p 100
RSNP snps snd2p 100
RSPM spms spd2m 100
RSNM snms snd2m 100
RRST rsts rst 100
RRSTN rstns rst_n 100

* FIRST INTEGRATOR OUTPUT
VO1P o1ps 0 0.9
RO1P o1ps o1p 2k
VO1M o1ms 0 0.9
RO1M o1ms o1m 2k

* INT2 WITH THE LOOP OPENED AT THE OTA INPUTS
XOTA g2po g2mo o2p o2m vcm ib2 p1 p1b p2 p2b rst vdd 0 ota2
XSC o1p o1m g2p g2m o2p o2m vcm vrefp vrefn p1 p1b p1d p1db p2 p2b p2d p2db
+ spd2p snd2p spd2m snd2m rst rst_n vdd 0 sc2
VINJP g2po g2p dc 0 ac 0.5
VINJM g2mo g2m dc 0 ac 0.5 180
IINJP 0 g2p dc 0 ac 0
IINJM 0 g2m dc 0 ac 0 180

* COMPARATOR
* CMPCLK is held low in both configurations, because a decided StrongARM has no symmetric
* operating point.
VCMPCLK cmpclks 0 0
RCMPCLK cmpclks cmpclk 100
XCMP o2p o2m cmpclk y yb vdd 0 comparator

* DC PATHS FOR CAPACITOR-ONLY NODES
* Each is a bench inductor, a short at DC and more than 60 TOhm at 10 Hz, because junction
* leakage at ff_hot reaches picoamperes and would move a node on 1 TOhm by volts. CMC follows
* the charge balance of the refresh capacitors, CMC = IB2 + (O2 common mode - VCM).
LDGP g2p vcm 1e12
LDGM g2m vcm 1e12
ECMC cmcref 0 vol = 'v(ib2) + (v(o2p) + v(o2m))/2 - v(vcm)'
LDCMC cmcref xota.cmc 1e12
* Through ECMC and an open CMFB switch the op can also settle with IB2 below ground and no
* bias current, so the solver is started near the working point.
.nodeset v(ib2) = 0.7 v(xota.cmc) = 0.7

.control
set num_threads=1
save v(g2p) v(g2m) v(g2po) v(g2mo) v(o2p) v(o2m) v(vcm) i(vinjp) i(vinjm)
let pm_worst = 1000
let ugf_worst = 0
let gain_worst = 1000
let valid = 0
foreach cfg 1 2
  if $cfg = 1
    alterparam ph = 1
  else
    alterparam ph = 0
  end
  reset
  op
  let g2_err = 1000*((v(g2p) + v(g2m))/2 - v(vcm))
  let o2_err = 1000*((v(o2p) + v(o2m))/2 - v(vcm))
  echo "P$cfg: G2 CM - VCM $&g2_err mV, O2 CM - VCM $&o2_err mV"
  set bias_ok = 1
  if abs(g2_err) > 10
    echo "ota2_loop: G2 common mode more than 10 mV from VCM in P$cfg, no margin printed"
    set bias_ok = 0
  end
  if abs(o2_err) > 10
    echo "ota2_loop: O2 common mode more than 10 mV from VCM in P$cfg, no margin printed"
    set bias_ok = 0
  end

  * Voltage and current injection, combined as Middlebrook's double injection, because the
  * gate is not a high enough impedance next to Ci2 for voltage injection alone.
  alter vinjp acmag = 0.5
  alter vinjm acmag = 0.5
  alter iinjp acmag = 0
  alter iinjm acmag = 0
  ac dec 40 10 1g
  let tv = -(v(g2p) - v(g2m))/(v(g2po) - v(g2mo))
  let adb = db((v(o2p) - v(o2m))/(v(g2po) - v(g2mo)))
  set vplot = $curplot
  alter vinjp acmag = 0
  alter vinjm acmag = 0
  alter iinjp acmag = 0.5
  alter iinjm acmag = 0.5
  ac dec 40 10 1g
  let iforward = i(vinjm) - i(vinjp)
  let ti = (1 - iforward)/iforward
  let tv = {$vplot}.tv
  let tloop = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(tloop)
  let tph = 180/pi*cph(tloop)
  let ugf_p{$cfg}_hz = -1
  let phase_p{$cfg}_deg = 1000
  meas ac ugf_p{$cfg}_hz when tdb = 0 fall = 1
  meas ac phase_p{$cfg}_deg find tph at = ugf_p{$cfg}_hz
  let ugf_now = ugf_p{$cfg}_hz
  let pm_now = 180 + phase_p{$cfg}_deg
  let gain_now = {$vplot}.adb[0]
  set found = 0
  if ugf_now > 0 and pm_now < 360
    echo "P$cfg: margin $&pm_now deg at $&ugf_now Hz, OTA gain $&gain_now dB"
    set found = 1
    set pm_now = "$&pm_now"
    set ugf_now = "$&ugf_now"
    set gain_now = "$&gain_now"
  else
    echo "ota2_loop: no unity-gain crossing in P$cfg"
  end

  * Keep the worse loop in the const plot, which outlives the analyses.
  setplot const
  if $found = 1 and $bias_ok = 1
    let valid = valid + 1
    if $pm_now < pm_worst
      let pm_worst = $pm_now
      let ugf_worst = $ugf_now/1e6
    end
    if $gain_now < gain_worst
      let gain_worst = $gain_now
    end
  end
end

setplot const
if valid = 2
  echo "pm_deg = $&pm_worst"
  echo "ugf_mhz = $&ugf_worst"
  echo "gain_db = $&gain_worst"
end
.endc
.end
