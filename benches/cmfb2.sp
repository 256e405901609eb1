OTA2 CMFB recovery from a common-mode step of more than 100 mV on the int2 outputs
.include circuits/bias.sp
.include circuits/ota2.sp
.include circuits/sc2.sp
.include circuits/int2.sp
.include circuits/clkgen.sp
.include circuits/comparator.sp
.include circuits/refsel.sp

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

* CLOCK AND RESET
* Reset is held for the first two cycles.
VCLK clks 0 pulse(0 {vdd} 2n 2n 2n 498n 1u)
RCLK clks clk 100
VRSTN rstns 0 pwl(0 0 1.99u 0 1.992u {vdd})
RRSTN rstns rst_n 100
XCLK clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db cmpclk rst vdd 0 clkgen

* BIT
* Y alternates from cycle to cycle, changing early in P2 as the comparator's would, so x2
* stays near zero with x1 = 0 and every pattern repeats after two cycles.
VY ys 0 pulse(0 {vdd} 520n 2n 2n 998n 2u)
VYB ybs 0 pulse({vdd} 0 520n 2n 2n 998n 2u)
RY ys y 100
RYB ybs yb 100
XREF y yb p1d p1db p2 p2d p2db rst_n sp1p sn1p sp1m sn1m spd2p snd2p spd2m snd2m bs vdd 0 refsel

* FIRST INTEGRATOR OUTPUT
VO1P o1ps 0 0.9
RO1P o1ps o1p 2k
VO1M o1ms 0 0.9
RO1M o1ms o1m 2k

XINT o1p o1m o2p o2m vcm vrefp vrefn ib2 p1 p1b p1d p1db p2 p2b p2d p2db
+ spd2p snd2p spd2m snd2m rst rst_n vdd 0 int2

* COMPARATOR
XCMP o2p o2m cmpclk cmpy cmpyb vdd 0 comparator

* COMMON-MODE STEP
.param tstep = 19.25u
VSTEP stps 0 pwl(0 0 {tstep} 0 {tstep + 2n} 0.4)
RSTEP stps stp 100
CSTP stp o2p 0.2p
CSTM stp o2m 0.2p

* The output CM wanders by a millivolt from cycle to cycle at the default reltol.
.option reltol=1e-4

.control
set num_threads=1
save v(o2p) v(o2m)
* The step is capped at 10 ns (doc/notes/bench-steps-core.md).
tran 1n 29.25u 0 10n
let cmout = (v(o2p) + v(o2m))/2
linearize cmout

* Recovery is judged against the settled waveform of the two cycles before the step,
* repeated, because the clock edges kick the output CM by tens of mV in every cycle.
* Samples are 1 ns apart and n0 is tstep. The last window must stay inside the band, so a
* recovery longer than 8 us prints no figure.
let period = 2000
let n0 = 19250
let windows = 5
let settled = cmout[n0 - period, n0 - 1]
let drift = vecmax(abs(settled - cmout[n0 - 2*period, n0 - period - 1]))
let index = vector(period) + 1
let last = 0
let peak = 0
let k = 0
repeat $&windows
  let error = cmout[n0 + k*period, n0 + (k + 1)*period - 1] - settled
  let peak = max(peak, vecmax(abs(error)))
  let over = vecmax((abs(error) gt 0.005)*index)
  if over > 0
    let last = k*period + over
  end
  let k = k + 1
end
let drift_mv = 1000*drift
let peak_mv = 1000*peak
echo "cmfb2: drift before the step $&drift_mv mV, peak CM error $&peak_mv mV"
if drift > 0.001
  echo "cmfb2: output CM not settled before the step, no recovery printed"
else
  if peak < 0.1
    echo "cmfb2: the step put less than 100 mV on the outputs, no recovery printed"
  else
    if last > (windows - 1)*period
      echo "cmfb2: output CM still outside 5 mV at the end, no recovery printed"
    else
      let recovery_us = last/1000
      echo "recovery_us = $&recovery_us"
    end
  end
end
.endc
.end
