* STIMULUS PARAMETERS
* ud is a differential DC input and amp a differential sine amplitude, both in volts.
* The sine starts at the end of reset, at phase degrees.
.param ud=0 amp=0 fin=3906.25 phase=0 rstcycles=3 vcal=0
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
vip inpy 0 sin({0.9+ud/2} {amp/2} {fin} {rstcycles*tclk} 0 {phase})
vim inmy 0 sin({0.9-ud/2} {-amp/2} {fin} {rstcycles*tclk} 0 {phase})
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
.include benches/trim_word.sp
