.include circuits/bias.sp
.include circuits/ota1.sp
.include circuits/sc1.sp
.include circuits/trim.sp
.include circuits/int1.sp
.include circuits/ota2.sp
.include circuits/sc2.sp
.include circuits/int2.sp
.include circuits/clkgen.sp
.include circuits/refsel.sp
.include circuits/sebuf.sp

* STIMULUS PARAMETERS
* vin is the buffer's DC input. With yalt = 1 the bit alternates from the first cycle after
* reset, otherwise it stays at ylevel. The bit moves 3 ns after CLK falls, as the
* comparator's output does.
.param vin=0.55 rstcycles=3 yalt=1 ylevel=0
.param tclk=1u trise=2n
.param tydelay={rstcycles*tclk + tclk/2 + 3n}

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

* CLOCK, RESET, BIT AND TRIM
vclk clkx 0 pulse(0 {vdd} 0 {trise} {trise} {tclk/2-trise} {tclk})
rclk clkx clk 100
vrstn rstnx 0 pwl(0 0 {rstcycles*tclk-20n} 0 {rstcycles*tclk-20n+trise} {vdd})
rrstn rstnx rst_n 100
vy yx 0 pulse({(1-yalt)*ylevel*vdd} {(yalt+(1-yalt)*ylevel)*vdd} {tydelay} {trise} {trise} {tclk-trise} {2*tclk})
vyb ybx 0 pulse({(1-(1-yalt)*ylevel)*vdd} {(1-yalt-(1-yalt)*ylevel)*vdd} {tydelay} {trise} {trise} {tclk-trise} {2*tclk})
ry yx y 200
ryb ybx yb 200
vcal cal 0 0
.param code=32
.include benches/trim_word.sp

* BUFFER
vin vin 0 {vin}
ven en 0 {vdd}
venb enb 0 0
vcb calb 0 0
vdb vdd vddb 0
xbuf vin inp inm vcm vrefp vrefn ibias en enb calb vddb 0 sebuf
* The poly resistors' voltage terms can lead the operating point to a false solution, so
* the gain network starts from its working levels.
.nodeset v(xbuf.nm)=0.7 v(xbuf.np)=0.7 v(xbuf.cms)=0.9 v(xbuf.vf)={vin} v(xbuf.vzf)=0.55
+ v(xbuf.xop)=0.9 v(xbuf.xom)=0.9 v(inp)=0.9 v(inm)=0.9

* MODULATOR
xclk clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db cmpclk rst vdd 0 clkgen
xref y yb p1d p1db p2 p2d p2db rst_n sp1p sn1p sp1m sn1m spd2p snd2p spd2m snd2m bs vdd 0 refsel
xb ibias vcmi vbn1 vbnc1 vbpc1 vbp1 ib2 vrefp vrefn vdd 0 bias
xi inp inm o1p o1m vcm vrefp vrefn vcmi vbn1 vbnc1 vbpc1 vbp1 t0 t1 t2 t3 t4 t5
+ cal rst rst_n p1 p1b p1d p1db p2 p2b p2d p2db sp1p sn1p sp1m sn1m vdd 0 int1
x2 o1p o1m o2p o2m vcm vrefp vrefn ib2 p1 p1b p1d p1db p2 p2b p2d p2db spd2p snd2p spd2m snd2m
+ rst rst_n vdd 0 int2
