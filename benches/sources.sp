* STIMULUS PARAMETERS
* ud is a differential DC input and amp a differential sine amplitude, both in volts.
* The sine starts at the end of reset.
.param ud=0 amp=0 fin=3906.25 rstcycles=3 vcal=0 code=32
.param tclk=1u trise=2n
* start = 0 ramps the supply and the references up from zero over tramp.
.param start=1 tramp=1n

* SUPPLIES AND REFERENCES
vdd vdd 0 pwl(0 {start*vdd} {tramp} {vdd})
ibias vdd ibias 10u
vrp vrpx 0 pwl(0 {start*1.35} {tramp} 1.35)
vrn vrnx 0 pwl(0 {start*0.45} {tramp} 0.45)
vcm vcmx 0 pwl(0 {start*0.9} {tramp} 0.9)
rrp vrpx vrefp 100
rrn vrnx vrefn 100
rcm vcmx vcm 100
crp vrefp 0 10n
crn vrefn 0 10n
ccm vcm 0 10n

* INPUT
* ustep1 and ustep2 are differential steps added to ud at tstep1 and tstep2. The default
* times lie after every run, so the input stays at ud.
.param ustep1=0 tstep1=1 ustep2=0 tstep2=2
vip inpy 0 sin({0.9+ud/2} {amp/2} {fin} {rstcycles*tclk})
vim inmy 0 sin({0.9-ud/2} {-amp/2} {fin} {rstcycles*tclk})
vsp inpx inpy pwl(0 0 {tstep1} 0 {tstep1+trise} {ustep1/2} {tstep2} {ustep1/2} {tstep2+trise} {ustep2/2})
vsm inmx inmy pwl(0 0 {tstep1} 0 {tstep1+trise} {-ustep1/2} {tstep2} {-ustep1/2} {tstep2+trise} {-ustep2/2})
rip inpx inp 500
rim inmx inm 500

* CLOCK, RESET, CALIBRATION AND TRIM
vclk clkx 0 pulse(0 {vdd} 0 {trise} {trise} {tclk/2-trise} {tclk})
rclk clkx clk 100
vrstn rstnx 0 pwl(0 0 {rstcycles*tclk-20n} 0 {rstcycles*tclk-20n+trise} {vdd})
rrstn rstnx rst_n 100
* CAL_SHORT starts at vcal and is high from tcalon to tcaloff; the default times lie after
* every run.
.param tcalon=1 tcaloff=2
vcal calx 0 pwl(0 {vcal*vdd} {tcalon} {vcal*vdd} {tcalon+trise} {vdd} {tcaloff} {vdd} {tcaloff+trise} {vcal*vdd})
rcal calx cal 100
* TRIM
* code is the trim word. A deck that steps TRIM sets code1 to code12: code1 holds until
* tcodes, and each next code follows tcode later. The default tcodes lies after every run.
.param tcodes=1 tcode=1u
.param code1={code} code2={code} code3={code} code4={code} code5={code} code6={code}
.param code7={code} code8={code} code9={code} code10={code} code11={code} code12={code}
.func bit(c, n) {floor(c/pow(2,n)) - 2*floor(c/pow(2,n+1))}
vt0 t0x 0 pwl(0 {bit(code1,0)*vdd}
+ {tcodes} {bit(code1,0)*vdd} {tcodes+trise} {bit(code2,0)*vdd} {tcodes+1*tcode} {bit(code2,0)*vdd} {tcodes+1*tcode+trise} {bit(code3,0)*vdd}
+ {tcodes+2*tcode} {bit(code3,0)*vdd} {tcodes+2*tcode+trise} {bit(code4,0)*vdd} {tcodes+3*tcode} {bit(code4,0)*vdd} {tcodes+3*tcode+trise} {bit(code5,0)*vdd}
+ {tcodes+4*tcode} {bit(code5,0)*vdd} {tcodes+4*tcode+trise} {bit(code6,0)*vdd} {tcodes+5*tcode} {bit(code6,0)*vdd} {tcodes+5*tcode+trise} {bit(code7,0)*vdd}
+ {tcodes+6*tcode} {bit(code7,0)*vdd} {tcodes+6*tcode+trise} {bit(code8,0)*vdd} {tcodes+7*tcode} {bit(code8,0)*vdd} {tcodes+7*tcode+trise} {bit(code9,0)*vdd}
+ {tcodes+8*tcode} {bit(code9,0)*vdd} {tcodes+8*tcode+trise} {bit(code10,0)*vdd} {tcodes+9*tcode} {bit(code10,0)*vdd} {tcodes+9*tcode+trise} {bit(code11,0)*vdd}
+ {tcodes+10*tcode} {bit(code11,0)*vdd} {tcodes+10*tcode+trise} {bit(code12,0)*vdd})
vt1 t1x 0 pwl(0 {bit(code1,1)*vdd}
+ {tcodes} {bit(code1,1)*vdd} {tcodes+trise} {bit(code2,1)*vdd} {tcodes+1*tcode} {bit(code2,1)*vdd} {tcodes+1*tcode+trise} {bit(code3,1)*vdd}
+ {tcodes+2*tcode} {bit(code3,1)*vdd} {tcodes+2*tcode+trise} {bit(code4,1)*vdd} {tcodes+3*tcode} {bit(code4,1)*vdd} {tcodes+3*tcode+trise} {bit(code5,1)*vdd}
+ {tcodes+4*tcode} {bit(code5,1)*vdd} {tcodes+4*tcode+trise} {bit(code6,1)*vdd} {tcodes+5*tcode} {bit(code6,1)*vdd} {tcodes+5*tcode+trise} {bit(code7,1)*vdd}
+ {tcodes+6*tcode} {bit(code7,1)*vdd} {tcodes+6*tcode+trise} {bit(code8,1)*vdd} {tcodes+7*tcode} {bit(code8,1)*vdd} {tcodes+7*tcode+trise} {bit(code9,1)*vdd}
+ {tcodes+8*tcode} {bit(code9,1)*vdd} {tcodes+8*tcode+trise} {bit(code10,1)*vdd} {tcodes+9*tcode} {bit(code10,1)*vdd} {tcodes+9*tcode+trise} {bit(code11,1)*vdd}
+ {tcodes+10*tcode} {bit(code11,1)*vdd} {tcodes+10*tcode+trise} {bit(code12,1)*vdd})
vt2 t2x 0 pwl(0 {bit(code1,2)*vdd}
+ {tcodes} {bit(code1,2)*vdd} {tcodes+trise} {bit(code2,2)*vdd} {tcodes+1*tcode} {bit(code2,2)*vdd} {tcodes+1*tcode+trise} {bit(code3,2)*vdd}
+ {tcodes+2*tcode} {bit(code3,2)*vdd} {tcodes+2*tcode+trise} {bit(code4,2)*vdd} {tcodes+3*tcode} {bit(code4,2)*vdd} {tcodes+3*tcode+trise} {bit(code5,2)*vdd}
+ {tcodes+4*tcode} {bit(code5,2)*vdd} {tcodes+4*tcode+trise} {bit(code6,2)*vdd} {tcodes+5*tcode} {bit(code6,2)*vdd} {tcodes+5*tcode+trise} {bit(code7,2)*vdd}
+ {tcodes+6*tcode} {bit(code7,2)*vdd} {tcodes+6*tcode+trise} {bit(code8,2)*vdd} {tcodes+7*tcode} {bit(code8,2)*vdd} {tcodes+7*tcode+trise} {bit(code9,2)*vdd}
+ {tcodes+8*tcode} {bit(code9,2)*vdd} {tcodes+8*tcode+trise} {bit(code10,2)*vdd} {tcodes+9*tcode} {bit(code10,2)*vdd} {tcodes+9*tcode+trise} {bit(code11,2)*vdd}
+ {tcodes+10*tcode} {bit(code11,2)*vdd} {tcodes+10*tcode+trise} {bit(code12,2)*vdd})
vt3 t3x 0 pwl(0 {bit(code1,3)*vdd}
+ {tcodes} {bit(code1,3)*vdd} {tcodes+trise} {bit(code2,3)*vdd} {tcodes+1*tcode} {bit(code2,3)*vdd} {tcodes+1*tcode+trise} {bit(code3,3)*vdd}
+ {tcodes+2*tcode} {bit(code3,3)*vdd} {tcodes+2*tcode+trise} {bit(code4,3)*vdd} {tcodes+3*tcode} {bit(code4,3)*vdd} {tcodes+3*tcode+trise} {bit(code5,3)*vdd}
+ {tcodes+4*tcode} {bit(code5,3)*vdd} {tcodes+4*tcode+trise} {bit(code6,3)*vdd} {tcodes+5*tcode} {bit(code6,3)*vdd} {tcodes+5*tcode+trise} {bit(code7,3)*vdd}
+ {tcodes+6*tcode} {bit(code7,3)*vdd} {tcodes+6*tcode+trise} {bit(code8,3)*vdd} {tcodes+7*tcode} {bit(code8,3)*vdd} {tcodes+7*tcode+trise} {bit(code9,3)*vdd}
+ {tcodes+8*tcode} {bit(code9,3)*vdd} {tcodes+8*tcode+trise} {bit(code10,3)*vdd} {tcodes+9*tcode} {bit(code10,3)*vdd} {tcodes+9*tcode+trise} {bit(code11,3)*vdd}
+ {tcodes+10*tcode} {bit(code11,3)*vdd} {tcodes+10*tcode+trise} {bit(code12,3)*vdd})
vt4 t4x 0 pwl(0 {bit(code1,4)*vdd}
+ {tcodes} {bit(code1,4)*vdd} {tcodes+trise} {bit(code2,4)*vdd} {tcodes+1*tcode} {bit(code2,4)*vdd} {tcodes+1*tcode+trise} {bit(code3,4)*vdd}
+ {tcodes+2*tcode} {bit(code3,4)*vdd} {tcodes+2*tcode+trise} {bit(code4,4)*vdd} {tcodes+3*tcode} {bit(code4,4)*vdd} {tcodes+3*tcode+trise} {bit(code5,4)*vdd}
+ {tcodes+4*tcode} {bit(code5,4)*vdd} {tcodes+4*tcode+trise} {bit(code6,4)*vdd} {tcodes+5*tcode} {bit(code6,4)*vdd} {tcodes+5*tcode+trise} {bit(code7,4)*vdd}
+ {tcodes+6*tcode} {bit(code7,4)*vdd} {tcodes+6*tcode+trise} {bit(code8,4)*vdd} {tcodes+7*tcode} {bit(code8,4)*vdd} {tcodes+7*tcode+trise} {bit(code9,4)*vdd}
+ {tcodes+8*tcode} {bit(code9,4)*vdd} {tcodes+8*tcode+trise} {bit(code10,4)*vdd} {tcodes+9*tcode} {bit(code10,4)*vdd} {tcodes+9*tcode+trise} {bit(code11,4)*vdd}
+ {tcodes+10*tcode} {bit(code11,4)*vdd} {tcodes+10*tcode+trise} {bit(code12,4)*vdd})
vt5 t5x 0 pwl(0 {bit(code1,5)*vdd}
+ {tcodes} {bit(code1,5)*vdd} {tcodes+trise} {bit(code2,5)*vdd} {tcodes+1*tcode} {bit(code2,5)*vdd} {tcodes+1*tcode+trise} {bit(code3,5)*vdd}
+ {tcodes+2*tcode} {bit(code3,5)*vdd} {tcodes+2*tcode+trise} {bit(code4,5)*vdd} {tcodes+3*tcode} {bit(code4,5)*vdd} {tcodes+3*tcode+trise} {bit(code5,5)*vdd}
+ {tcodes+4*tcode} {bit(code5,5)*vdd} {tcodes+4*tcode+trise} {bit(code6,5)*vdd} {tcodes+5*tcode} {bit(code6,5)*vdd} {tcodes+5*tcode+trise} {bit(code7,5)*vdd}
+ {tcodes+6*tcode} {bit(code7,5)*vdd} {tcodes+6*tcode+trise} {bit(code8,5)*vdd} {tcodes+7*tcode} {bit(code8,5)*vdd} {tcodes+7*tcode+trise} {bit(code9,5)*vdd}
+ {tcodes+8*tcode} {bit(code9,5)*vdd} {tcodes+8*tcode+trise} {bit(code10,5)*vdd} {tcodes+9*tcode} {bit(code10,5)*vdd} {tcodes+9*tcode+trise} {bit(code11,5)*vdd}
+ {tcodes+10*tcode} {bit(code11,5)*vdd} {tcodes+10*tcode+trise} {bit(code12,5)*vdd})
rt0 t0x t0 1k
rt1 t1x t1 1k
rt2 t2x t2 1k
rt3 t3x t3 1k
rt4 t4x t4 1k
rt5 t5x t5 1k
