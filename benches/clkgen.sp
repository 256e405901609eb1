clock timing at the sampling switch gates of both integrators, in normal mode and under the calibration short
.include circuits/bias.sp
.include circuits/ota1.sp
.include circuits/sc1.sp
.include circuits/trim.sp
.include circuits/ota2.sp
.include circuits/sc2.sp
.include circuits/comparator.sp
.include circuits/refsel.sp
.include circuits/int1.sp
.include circuits/int2.sp
.include circuits/olenta_core.sp
.include circuits/clkgen.sp
.csparam vdd={vdd}

* LOADS
* The phases drive their real loads, every switch gate of the modulator, and the core
* converts a zero input, so the bit toggles and both reference selects of each side move.
.include benches/core_rig.sp
.param rstcycles=1

* CALIBRATION SHORT
* CAL_SHORT rises in P2 of the fourth cycle, while P1D is low, so cycles 2 and 3 are timed
* in normal mode and cycles 5 and 6 with ENC and ENCB driving the Cs1 bottom plates.
.param tcalon=4.6u

* THRESHOLD PROBES
* A switch conducts once its gate passes the level of the node it switches by its own
* threshold. Each probe is a diode-connected copy of a switch type, its source at the
* switched level, carrying 100 nA per square, so its gate gives that level at this corner.
* The probes stand apart from the core and are fed by bench sources only.
vsn45 sn45 0 0.45
vsn90 sn90 0 0.9
vsp90 sp90 0 0.9
vsp135 sp135 0 1.35
ilvt45 vdd gl45 {100n/0.15}
xlvt45 gl45 gl45 sn45 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
ilvt90 vdd gl90 {100n/0.15}
xlvt90 gl90 gl90 sn90 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
in45 vdd gn45 {100n/0.15}
xn45 gn45 gn45 sn45 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
ip90 gp90 0 {100n/0.15}
xp90 gp90 gp90 sp90 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
ip135 gp135 0 {100n/0.15}
xp135 gp135 gp135 sp135 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The edges are timed by the truncation error at a tenfold reltol, not by a step cap: with a
* 5 ns cap every figure lies within 0.05 ns of a run capped at 0.1 ns, in a seventh of the
* CPU time of a 0.2 ns cap (doc/notes/ci-cpu-budget.md).
.options klu reltol=1e-4
.tran 0.1n 7.2u 0 5n

.control
save v(xcore.p1) v(xcore.p1b) v(xcore.p1d) v(xcore.p1db) v(xcore.p2) v(xcore.p2b) v(xcore.p2d) v(xcore.p2db)
save v(xcore.sp1p) v(xcore.sn1p) v(xcore.sp1m) v(xcore.sn1m)
save v(xcore.spd2p) v(xcore.snd2p) v(xcore.spd2m) v(xcore.snd2m)
save v(xcore.xi1.xsc.eni) v(xcore.xi1.xsc.enib) v(xcore.xi1.xsc.enc) v(xcore.xi1.xsc.encb)
save v(gl45) v(gl90) v(gn45) v(gp90) v(gp135)
run
let half = vdd/2

* SWITCH LEVELS
let on_lvt45 = -1e30
let on_lvt90 = -1e30
let on_n45 = -1e30
let on_p90 = -1e30
let on_p135 = -1e30
meas tran on_lvt45 find v(gl45) at=1u
meas tran on_lvt90 find v(gl90) at=1u
meas tran on_n45 find v(gn45) at=1u
meas tran on_p90 find v(gp90) at=1u
meas tran on_p135 find v(gp135) at=1u
* A PMOS level can lie below ground (sf, 1.62 V, -40 C at 0.9 V), and then that device
* never conducts at its node, so only the sentinels are tested here.
let levels = (on_lvt45 gt -1e29) and (on_lvt90 gt -1e29) and (on_n45 gt -1e29) and (on_p90 gt -1e29) and (on_p135 gt -1e29)
echo "switch levels: lvt at 0.45 V $&on_lvt45, lvt at 0.9 V $&on_lvt90, nfet at 0.45 V $&on_n45, pfet at 0.9 V $&on_p90, pfet at 1.35 V $&on_p135"

* CONDUCTION MARGINS
* Each margin is positive while at least one switch of its group conducts, so a group
* turns off where its margin falls through zero and on where it rises through zero. A
* margin named first is the smaller of two bottom plates' margins, so it falls through
* zero where the first of them opens, which is where t_d is taken.
* Cs1: top plate S1 to VREFN in P1 and S1 to Ci1 in P2, bottom plate on the input TG or
* the VCM TG of the calibration short in P1 and on a reference switch of either side in P2.
* Only one of the two P1 groups is ever driven, so the larger margin is the one that moves.
let s1_top1 = v(xcore.p1) - on_lvt45
let s1_top2 = v(xcore.p2) - on_lvt45
let eni_n = v(xcore.xi1.xsc.eni) - on_lvt90
let eni_p = on_p90 - v(xcore.xi1.xsc.enib)
let eni = (eni_n gt eni_p)*eni_n + (eni_n le eni_p)*eni_p
let enc_n = v(xcore.xi1.xsc.enc) - on_lvt90
let enc_p = on_p90 - v(xcore.xi1.xsc.encb)
let enc = (enc_n gt enc_p)*enc_n + (enc_n le enc_p)*enc_p
let s1_bot1 = (eni gt enc)*eni + (eni le enc)*enc
let refp_n = v(xcore.sn1p) - on_n45
let refp_p = on_p135 - v(xcore.sp1p)
let refm_n = v(xcore.sn1m) - on_n45
let refm_p = on_p135 - v(xcore.sp1m)
let ref_p = (refp_n gt refp_p)*refp_n + (refp_n le refp_p)*refp_p
let ref_m = (refm_n gt refm_p)*refm_n + (refm_n le refm_p)*refm_p
let s1_bot2 = (ref_p gt ref_m)*ref_p + (ref_p le ref_m)*ref_m
let s1_bot2_first = (ref_p lt ref_m)*ref_p + (ref_p ge ref_m)*ref_m

* Cs2 and Cd2: top plate to G2 in P1 and to VCM in P2 (TGs), Cs2 bottom plate to VCM in
* P1D and to O1 in P2D, Cd2 bottom plate to a reference in P1D and to VCM in P2D.
let t1_n = v(xcore.p1) - on_lvt90
let t1_p = on_p90 - v(xcore.p1b)
let s2_top1 = (t1_n gt t1_p)*t1_n + (t1_n le t1_p)*t1_p
let t2_n = v(xcore.p2) - on_lvt90
let t2_p = on_p90 - v(xcore.p2b)
let s2_top2 = (t2_n gt t2_p)*t2_n + (t2_n le t2_p)*t2_p
let b1_n = v(xcore.p1d) - on_lvt90
let b1_p = on_p90 - v(xcore.p1db)
let b1 = (b1_n gt b1_p)*b1_n + (b1_n le b1_p)*b1_p
let d2p_n = v(xcore.snd2p) - on_lvt45
let d2p_p = on_p135 - v(xcore.spd2p)
let d2m_n = v(xcore.snd2m) - on_lvt45
let d2m_p = on_p135 - v(xcore.spd2m)
let d2p = (d2p_n gt d2p_p)*d2p_n + (d2p_n le d2p_p)*d2p_p
let d2m = (d2m_n gt d2m_p)*d2m_n + (d2m_n le d2m_p)*d2m_p
let d2 = (d2p gt d2m)*d2p + (d2p le d2m)*d2m
let s2_bot1 = (b1 gt d2)*b1 + (b1 le d2)*d2
let s2_bot1_first = (b1 lt d2)*b1 + (b1 ge d2)*d2
let b2_n = v(xcore.p2d) - on_lvt90
let b2_p = on_p90 - v(xcore.p2db)
let s2_bot2 = (b2_n gt b2_p)*b2_n + (b2_n le b2_p)*b2_p

* EDGES
* Two cycles of conversion in each mode, so both values of the bit are seen. In each
* transition the top plate opens, then every bottom plate (t_d to the first of them), then
* the next phase's first switch closes (t_no from the last bottom plate). Entries 0 to 3
* of the worst vectors are normal mode, 4 to 7 the calibration short.
let t_d = 1e30
let t_no = 1e30
let lost = 0
let worst_d = vector(8)
let worst_no = vector(8)
let worst_d = worst_d + 1e30
let worst_no = worst_no + 1e30
foreach cycle 2 3 5 6
  foreach edge 1 2
    let start = $cycle*1u + ($edge - 1)*0.5u + 0.4u
    let stop = start + 0.2u
    let top_off = -1
    let bot1_off = -1
    let bot1_first = -1
    let next1_on = -1
    let next1b_on = -1
    let top2_off = -1
    let bot2_off = -1
    let bot2_first = -1
    let next2_on = -1
    let next2b_on = -1
    if $edge = 1
      meas tran top_off when s1_top1=0 fall=1 from=$&start to=$&stop
      meas tran bot1_off when s1_bot1=0 fall=1 from=$&start to=$&stop
      meas tran bot1_first when s1_bot1=0 fall=1 from=$&start to=$&stop
      meas tran next1_on when s1_top2=0 rise=1 from=$&start to=$&stop
      meas tran next1b_on when s1_bot2=0 rise=1 from=$&start to=$&stop
      meas tran top2_off when s2_top1=0 fall=1 from=$&start to=$&stop
      meas tran bot2_off when s2_bot1=0 fall=1 from=$&start to=$&stop
      meas tran bot2_first when s2_bot1_first=0 fall=1 from=$&start to=$&stop
      meas tran next2_on when s2_top2=0 rise=1 from=$&start to=$&stop
      meas tran next2b_on when s2_bot2=0 rise=1 from=$&start to=$&stop
    else
      meas tran top_off when s1_top2=0 fall=1 from=$&start to=$&stop
      meas tran bot1_off when s1_bot2=0 fall=1 from=$&start to=$&stop
      meas tran bot1_first when s1_bot2_first=0 fall=1 from=$&start to=$&stop
      meas tran next1_on when s1_top1=0 rise=1 from=$&start to=$&stop
      meas tran next1b_on when s1_bot1=0 rise=1 from=$&start to=$&stop
      meas tran top2_off when s2_top2=0 fall=1 from=$&start to=$&stop
      meas tran bot2_off when s2_bot2=0 fall=1 from=$&start to=$&stop
      meas tran bot2_first when s2_bot2=0 fall=1 from=$&start to=$&stop
      meas tran next2_on when s2_top1=0 rise=1 from=$&start to=$&stop
      meas tran next2b_on when s2_bot1=0 rise=1 from=$&start to=$&stop
    end
    let seen = (top_off gt 0) and (bot1_off gt 0) and (next1_on gt 0) and (next1b_on gt 0)
    let seen = seen and (top2_off gt 0) and (bot2_off gt 0) and (next2_on gt 0) and (next2b_on gt 0)
    let seen = seen and (bot1_first gt 0) and (bot2_first gt 0)
    if seen
      let next1 = (next1_on lt next1b_on)*next1_on + (next1_on ge next1b_on)*next1b_on
      let next2 = (next2_on lt next2b_on)*next2_on + (next2_on ge next2b_on)*next2b_on
      let d1 = (bot1_first - top_off)*1e9
      let no1 = (next1 - bot1_off)*1e9
      let d2 = (bot2_first - top2_off)*1e9
      let no2 = (next2 - bot2_off)*1e9
      echo "cycle $cycle edge $edge: int1 t_d $&d1 ns t_no $&no1 ns, int2 t_d $&d2 ns t_no $&no2 ns"
      let k = ($edge - 1)*2 + 4*($cycle gt 4)
      if d1 < worst_d[k]
        let worst_d[k] = d1
      end
      if no1 < worst_no[k]
        let worst_no[k] = no1
      end
      if d2 < worst_d[k+1]
        let worst_d[k+1] = d2
      end
      if no2 < worst_no[k+1]
        let worst_no[k+1] = no2
      end
    else
      echo "cycle $cycle edge $edge: a switch edge was not found"
      let lost = lost + 1
    end
  end
end

* OVERLAP OF THE CLOCK PHASES OVER EVERY CYCLE
let main_low = (v(xcore.p1) lt v(xcore.p2))*v(xcore.p1) + (v(xcore.p1) ge v(xcore.p2))*v(xcore.p2)
let delayed_low = (v(xcore.p1d) lt v(xcore.p2d))*v(xcore.p1d) + (v(xcore.p1d) ge v(xcore.p2d))*v(xcore.p2d)
let main_both = 10
let delayed_both = 10
meas tran main_both max main_low from=0.3u to=7.2u
meas tran delayed_both max delayed_low from=0.3u to=7.2u
let apart = (main_both lt half) and (delayed_both lt half)

if levels and apart and (lost = 0)
  let t_d = vecmin(worst_d)
  let t_no = vecmin(worst_no)
  let t_d_int1_p1 = worst_d[0]
  echo "t_d_int1_p1_ns = $&t_d_int1_p1"
  let t_d_int2_p1 = worst_d[1]
  echo "t_d_int2_p1_ns = $&t_d_int2_p1"
  let t_d_int1_p2 = worst_d[2]
  echo "t_d_int1_p2_ns = $&t_d_int1_p2"
  let t_d_int2_p2 = worst_d[3]
  echo "t_d_int2_p2_ns = $&t_d_int2_p2"
  let t_no_int1_p1 = worst_no[0]
  echo "t_no_int1_p1_ns = $&t_no_int1_p1"
  let t_no_int2_p1 = worst_no[1]
  echo "t_no_int2_p1_ns = $&t_no_int2_p1"
  let t_no_int1_p2 = worst_no[2]
  echo "t_no_int1_p2_ns = $&t_no_int1_p2"
  let t_no_int2_p2 = worst_no[3]
  echo "t_no_int2_p2_ns = $&t_no_int2_p2"
  let t_d_int1_p1_cal = worst_d[4]
  echo "t_d_int1_p1_cal_ns = $&t_d_int1_p1_cal"
  let t_d_int2_p1_cal = worst_d[5]
  echo "t_d_int2_p1_cal_ns = $&t_d_int2_p1_cal"
  let t_d_int1_p2_cal = worst_d[6]
  echo "t_d_int1_p2_cal_ns = $&t_d_int1_p2_cal"
  let t_d_int2_p2_cal = worst_d[7]
  echo "t_d_int2_p2_cal_ns = $&t_d_int2_p2_cal"
  let t_no_int1_p1_cal = worst_no[4]
  echo "t_no_int1_p1_cal_ns = $&t_no_int1_p1_cal"
  let t_no_int2_p1_cal = worst_no[5]
  echo "t_no_int2_p1_cal_ns = $&t_no_int2_p1_cal"
  let t_no_int1_p2_cal = worst_no[6]
  echo "t_no_int1_p2_cal_ns = $&t_no_int1_p2_cal"
  let t_no_int2_p2_cal = worst_no[7]
  echo "t_no_int2_p2_cal_ns = $&t_no_int2_p2_cal"
  echo "t_d_ns = $&t_d"
  echo "t_no_ns = $&t_no"
else
  echo "clock timing: switch levels or edges missing, or phases overlap, no figures"
end
.endc

.end
