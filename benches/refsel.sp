* refsel reference selects: overlap of VREFP and VREFN switches, bitstream latch
.include circuits/clkgen.sp
.include circuits/comparator.sp
.include circuits/refsel.sp
.csparam vdd={vdd}

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclk clk_src 0 pulse({vdd} 0 0.5u 2n 2n 498n 1u)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 0.2u 0 0.202u {vdd})
rrst rst_src rst_n 1k

* COMPARATOR INPUT
* 1 mV of either sign, so that Y arrives as late as it can. The bits decided at 0.5 us,
* 1.5 us and so on are 0 1 0 0 1 1 0.
vinp inp_src 0 pwl(0 0.8995 1.25u 0.8995 1.252u 0.9005 2.25u 0.9005 2.252u 0.8995 3.25u 0.8995
+ 4.25u 0.8995 4.252u 0.9005 5.25u 0.9005 6.25u 0.9005 6.252u 0.8995)
vinm inm_src 0 pwl(0 0.9005 1.25u 0.9005 1.252u 0.8995 2.25u 0.8995 2.252u 0.9005 3.25u 0.9005
+ 4.25u 0.9005 4.252u 0.8995 5.25u 0.8995 6.25u 0.8995 6.252u 0.9005)
rinp inp_src o2p 1k
rinm inm_src o2m 1k
cinp o2p 0 1p
cinm o2m 0 1p

* DUT AND ITS NEIGHBOURS
xclk clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db cmpclk rst vdd 0 clkgen
xcmp o2p o2m cmpclk y yb vdd 0 comparator
xref y yb p1d p1db p2 p2d p2db rst_n sp1p sn1p sp1m sn1m spd2p snd2p spd2m snd2m bs vdd 0 refsel
.nodeset v(y)=0 v(yb)={vdd}

* LOADS
cp1 p1 0 250f
cp1b p1b 0 250f
cp1d p1d 0 250f
cp1db p1db 0 250f
cp2 p2 0 250f
cp2b p2b 0 250f
cp2d p2d 0 250f
cp2db p2db 0 250f
crst rst 0 50f
csp1p sp1p 0 30f
csn1p sn1p 0 30f
csp1m sp1m 0 30f
csn1m sn1m 0 30f
cspd2p spd2p 0 30f
csnd2p snd2p 0 30f
cspd2m spd2m 0 30f
csnd2m snd2m 0 30f
cbs bs 0 20f

* A loose reltol lets the 1 mV decisions of the comparator go wrong.
.options reltol=1e-4
.tran 0.1n 7.1u 0 0.5n

.control
save p2d sp1p sn1p sp1m sn1m spd2p snd2p spd2m snd2m bs
run
let half = vdd/2

* EVERY SELECT MUST SWITCH
let p2d_up = -1
let sp1p_on = -1
let sn1p_on = -1
let sp1m_on = -1
let sn1m_on = -1
let spd2p_on = -1
let snd2p_on = -1
let spd2m_on = -1
let snd2m_on = -1
meas tran p2d_up when v(p2d)=half rise=1 td=1.4u
meas tran sp1p_on when v(sp1p)=half fall=1 td=1.4u
meas tran sn1p_on when v(sn1p)=half rise=1 td=2.4u
meas tran sp1m_on when v(sp1m)=half fall=1 td=2.4u
meas tran sn1m_on when v(sn1m)=half rise=1 td=1.4u
meas tran spd2p_on when v(spd2p)=half fall=1 td=1.9u
meas tran snd2p_on when v(snd2p)=half rise=1 td=2.9u
meas tran spd2m_on when v(spd2m)=half fall=1 td=2.9u
meas tran snd2m_on when v(snd2m)=half rise=1 td=1.9u
let found = (p2d_up gt 0) and (sp1p_on gt 0) and (sn1p_on gt 0) and (sp1m_on gt 0)
let found = found and (sn1m_on gt 0) and (spd2p_on gt 0) and (snd2p_on gt 0)
let found = found and (spd2m_on gt 0) and (snd2m_on gt 0)

* OVERLAP, EACH HALF CYCLE SEPARATELY
* A switch counts as on from the vdd/2 crossing of its gate.
let both_p1 = (v(sp1p) lt half)*(v(sn1p) gt half)
let both_m1 = (v(sp1m) lt half)*(v(sn1m) gt half)
let both_p2 = (v(spd2p) lt half)*(v(snd2p) gt half)
let both_m2 = (v(spd2m) lt half)*(v(snd2m) gt half)
let overlap = 0
let windows = 0
let k = 1
while k lt 14
  let start = k*0.5e-6
  let stop = start + 0.5e-6
  foreach pair both_p1 both_m1 both_p2 both_m2
    let span = -1
    meas tran span integ $pair from=$&start to=$&stop
    if span ge 0
      let windows = windows + 1
    end
    if span gt overlap
      let overlap = span
    end
  end
  let k = k + 1
end

* BITSTREAM, RESET AND THE LATCHED BITS
let bits = 0*vector(7)
let bits[1] = 1
let bits[4] = 1
let bits[5] = 1
let bs_errors = 0
let bs_reset = 10
meas tran bs_reset find v(bs) at=0.1u
if bs_reset gt half
  let bs_errors = bs_errors + 1
end
let k = 0
while k lt 7
  let sample_time = (k + 0.95)*1e-6
  let bs_now = 10
  meas tran bs_now find v(bs) at=$&sample_time
  let bs_bit = bs_now gt half
  if bs_bit ne bits[k]
    let bs_errors = bs_errors + 1
  end
  let k = k + 1
end

if found and (windows eq 52)
  let overlap_ns = overlap*1e9
  let delay_p = (sp1p_on - p2d_up)*1e9
  let delay_m = (sn1m_on - p2d_up)*1e9
  let select_delay = (delay_p gt delay_m)*delay_p + (delay_p le delay_m)*delay_m
  echo "overlap_ns = $&overlap_ns"
  echo "select_delay_ns = $&select_delay"
  echo "bs_errors = $&bs_errors"
else
  echo "refsel: a select never switched or a window is missing, no figures"
end
.endc

.end
