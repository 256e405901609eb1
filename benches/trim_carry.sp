trim steps at the major carries, from the charge that sc1 and the trim block move into held summing nodes
.include circuits/sc1.sp
.include circuits/trim.sp

* The carries come from the units and switches of the trim array, so over mismatch they are
* read without the OTAs. S1, G1 and O1 are held at their working levels, the bit alternates,
* and the charge that each P2 moves into S1P and S1M is read. As in the first-integrator trim
* deck, the input that a code stands for is the mean charge of two cycles of opposite bits
* over half their difference, times 0.9 V, so the reading carries sc1's own Cs1 with its
* wiring.
.param tclk=1u trise=2n td=7n tno=8n

* SUPPLIES, REFERENCES AND HELD NODES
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
vcmi vcmix 0 0.6
rcmi vcmix vcmi 100
vip inpx 0 0.9
rip inpx inp 500
vim inmx 0 0.9
rim inmx inm 500
vg1p g1px 0 0.6
rg1p g1px g1p 100
vg1m g1mx 0 0.6
rg1m g1mx g1m 100
vo1p o1px 0 0.9
ro1p o1px o1p 100
vo1m o1mx 0 0.9
ro1m o1mx o1m 100
vs1p s1px 0 0.45
rs1p s1px s1p 100
vs1m s1mx 0 0.45
rs1m s1mx s1m 100

* PHASES
* P1 and P2 with their delayed phases, td and tno as clkgen makes them.
.param tp2={tclk/2+td+tno} width={tclk/2-td-tno-trise}
vp1 p1x 0 pulse(0 {vdd} {td+tno} {trise} {trise} {width} {tclk})
vp1b p1bx 0 pulse({vdd} 0 {td+tno} {trise} {trise} {width} {tclk})
vp1d p1dx 0 pulse(0 {vdd} {td+tno} {trise} {trise} {width+td} {tclk})
vp1db p1dbx 0 pulse({vdd} 0 {td+tno} {trise} {trise} {width+td} {tclk})
vp2 p2x 0 pulse(0 {vdd} {tp2} {trise} {trise} {width} {tclk})
vp2b p2bx 0 pulse({vdd} 0 {tp2} {trise} {trise} {width} {tclk})
vp2d p2dx 0 pulse(0 {vdd} {tp2} {trise} {trise} {width+td} {tclk})
vp2db p2dbx 0 pulse({vdd} 0 {tp2} {trise} {trise} {width+td} {tclk})
rp1 p1x p1 100
rp1b p1bx p1b 100
rp1d p1dx p1d 100
rp1db p1dbx p1db 100
rp2 p2x p2 100
rp2b p2bx p2b 100
rp2d p2dx p2d 100
rp2db p2dbx p2db 100

* REFERENCE SELECTS
* The bit is high in cycles 0 and 2, so the P side takes VREFP and the M side VREFN in
* their P2D, and low in cycles 1 and 3. Cycles 2 and 3 give the charge of a reference step.
* From cycle 4 on neither reference is selected and the bottom plates float in P2, so a
* P2 moves the trim charge alone and a looser tolerance reads it.
.param wd={width+td}
.func low(o) {o+tp2}
vsp1p sp1px 0 pwl(0 {vdd} {low(0)} {vdd} {low(0)+trise} 0 {low(0)+trise+wd} 0 {low(0)+2*trise+wd} {vdd}
+ {low(2*tclk)} {vdd} {low(2*tclk)+trise} 0 {low(2*tclk)+trise+wd} 0 {low(2*tclk)+2*trise+wd} {vdd})
vsn1p sn1px 0 pwl(0 0 {low(tclk)} 0 {low(tclk)+trise} {vdd} {low(tclk)+trise+wd} {vdd} {low(tclk)+2*trise+wd} 0
+ {low(3*tclk)} 0 {low(3*tclk)+trise} {vdd} {low(3*tclk)+trise+wd} {vdd} {low(3*tclk)+2*trise+wd} 0)
vsp1m sp1mx 0 pwl(0 {vdd} {low(tclk)} {vdd} {low(tclk)+trise} 0 {low(tclk)+trise+wd} 0 {low(tclk)+2*trise+wd} {vdd}
+ {low(3*tclk)} {vdd} {low(3*tclk)+trise} 0 {low(3*tclk)+trise+wd} 0 {low(3*tclk)+2*trise+wd} {vdd})
vsn1m sn1mx 0 pwl(0 0 {low(0)} 0 {low(0)+trise} {vdd} {low(0)+trise+wd} {vdd} {low(0)+2*trise+wd} 0
+ {low(2*tclk)} 0 {low(2*tclk)+trise} {vdd} {low(2*tclk)+trise+wd} {vdd} {low(2*tclk)+2*trise+wd} 0)
rsp1p sp1px sp1p 100
rsn1p sn1px sn1p 100
rsp1m sp1mx sp1m 100
rsn1m sn1mx sn1m 100

* CALIBRATION SHORT AND RESET OFF
vcal cal 0 0
vrst rst 0 0
vrstn rst_n 0 {vdd}

* TRIM
* Seven codes, one cycle each from cycle 5, changed in P1 as the calibration logic changes
* TRIM. Every trim node is reset in P1, so a code's first P2 already carries its charge.
* Cycle 4 is not read: Ci1's floating plate still brings 0.2 % of the last reference step.
.include benches/trim_word.sp
.param tcodes={6.25*tclk} tcode={tclk}
.param code1=31 code2=32 code3=33 code4=48 code5=47 code6=15 code7=16
.csparam code1={code1} code2={code2} code3={code3} code4={code4} code5={code5} code6={code6} code7={code7}
.csparam tstop={12*tclk+td+tno}

xsc inp inm vcm vrefp vrefn vcmi s1p s1m g1p g1m o1p o1m p1 p1b p1d p1db p2 p2b p2d p2db
+ sp1p sn1p sp1m sn1m cal rst rst_n vdd 0 sc1
xtrim t0 t1 t2 t3 t4 t5 s1p s1m vrefp vrefn p1 p1b p2 p2b vdd 0 trim

.options reltol=3e-5

.control
set num_threads=1
save vs1p#branch vs1m#branch
tran 1n $&tstop 0 10n

* CHARGE OF EACH P2
* From the gap before P2 rises to the gap before the next P1 rises, read as the charge into
* S1M less that into S1P. A failed measure keeps its sentinel, and then no figure is printed.
let codes = vector(7)
let codes[0] = code1
let codes[1] = code2
let codes[2] = code3
let codes[3] = code4
let codes[4] = code5
let codes[5] = code6
let codes[6] = code7
let lost = ((codes[0] ne 31) | (codes[1] ne 32) | (codes[2] ne 33) | (codes[3] ne 48))
let lost = lost + ((codes[4] ne 47) | (codes[5] ne 15) | (codes[6] ne 16))
let charges = vector(9)
let cycles = vector(9) + 3
let cycles[0] = 2
let cycles[1] = 3
let n = 0
while n < 9
  let from = cycles[n]*1u + 0.5u + 11n
  let to = (cycles[n] + 1)*1u + 11n
  let qp = -1e30
  let qm = -1e30
  meas tran qp integ vs1p#branch from=$&from to=$&to
  meas tran qm integ vs1m#branch from=$&from to=$&to
  if (qp < -1e29) | (qm < -1e29)
    let lost = lost + 1
  end
  let charges[n] = qm - qp
  let n = n + 1
end

* INPUT SEEN AT EACH CODE
* Bits of opposite sign move 2 Cs1 0.9 V between them.
let reference = (charges[1] - charges[0])/2
let inputs = 1000*0.9*charges[2,8]/reference

* STEPS
let step_31_mv = inputs[1] - inputs[0]
let step_mv = inputs[2] - inputs[1]
let step_47_mv = inputs[3] - inputs[4]
let step_15_mv = inputs[6] - inputs[5]
let steps = vector(4)
let steps[0] = step_mv
let steps[1] = step_15_mv
let steps[2] = step_31_mv
let steps[3] = step_47_mv
let step_min_mv = vecmin(steps)
let step_max_mv = vecmax(steps)
let cs1_pf = 1e12*reference/0.9
if lost > 0
  echo "a charge was not measured or the code order is not the one read: no steps reported"
else
  echo "cs1_pf = $&cs1_pf"
  let n = 0
  while n < 7
    let code = codes[n]
    let input = inputs[n]
    echo "input_mv_$&code = $&input"
    let n = n + 1
  end
  echo "step_mv = $&step_mv"
  echo "step_15_mv = $&step_15_mv"
  echo "step_31_mv = $&step_31_mv"
  echo "step_47_mv = $&step_47_mv"
  echo "step_min_mv = $&step_min_mv"
  echo "step_max_mv = $&step_max_mv"
end
.endc
.end
