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

.include benches/sources.sp

* BIT
* With yalt = 1 the bit alternates from the first cycle after reset, otherwise it stays at
* ylevel. The bit moves 3 ns after CLK falls, which is after P1 has fallen and before P2
* rises, as the comparator's output does.
.param yalt=1 ylevel=0
.param tydelay={rstcycles*tclk + tclk/2 + 3n}
* Y is high in the first cycle after reset, then alternates when yalt = 1.
vy yx 0 pulse({(1-yalt)*ylevel*vdd} {(yalt+(1-yalt)*ylevel)*vdd} {tydelay} {trise} {trise} {tclk-trise} {2*tclk})
vyb ybx 0 pulse({(1-(1-yalt)*ylevel)*vdd} {(1-yalt-(1-yalt)*ylevel)*vdd} {tydelay} {trise} {trise} {tclk-trise} {2*tclk})
ry yx y 200
ryb ybx yb 200

* CIRCUIT
xclk clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db cmpclk rst vdd 0 clkgen
xref y yb p1d p1db p2 p2d p2db rst_n sp1p sn1p sp1m sn1m spd2p snd2p spd2m snd2m bs vdd 0 refsel
xb ibias vcmi vbn1 vbnc1 vbpc1 vbp1 ib2 vrefp vrefn vdd 0 bias
xi inp inm o1p o1m vcm vrefp vrefn vcmi vbn1 vbnc1 vbpc1 vbp1 t0 t1 t2 t3 t4 t5
+ cal rst rst_n p1 p1b p1d p1db p2 p2b p2d p2db sp1p sn1p sp1m sn1m vdd 0 int1
x2 o1p o1m o2p o2m vcm vrefp vrefn ib2 p1 p1b p1d p1db p2 p2b p2d p2db spd2p snd2p spd2m snd2m
+ rst rst_n vdd 0 int2
cbs bs 0 20f
