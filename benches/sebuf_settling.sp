input buffer settling after the Cs1 kick at the start of P1, at the falling edge of P1D
.include benches/sebuf_rig.sp
.param vin=1.0

.options klu

.control
set num_threads=1
tran 0.2n 5.6u 0 2n
let half = vdd/2
let worst_pct = 0
let worst_uv = 0
let fail = 0
foreach cycle 5 6
  let cyc = $cycle
  let t0 = (cyc - 1)*1u
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(p1d)=half rise=1 from=$&t0
  meas tran t_fall when v(p1d)=half fall=1 from=$&t0
  if (t_rise < 0) | (t_fall < 0)
    echo "cycle $cycle: P1D edges not found"
    let fail = 1
  else
    let t_before = t_rise - 2n
    foreach side inp inm
      let v_set = 0
      let v_ref = 0
      let v_end = 0
      meas tran v_set find v($side) at=$&t_before
      meas tran v_end find v($side) at=$&t_fall
      if $side eq inp
        meas tran v_ref find v(xi.xsc.b1p) at=$&t_before
      else
        meas tran v_ref find v(xi.xsc.b1m) at=$&t_before
      end
      let kick = abs(v_ref - v_set)
      let err = abs(v_end - v_set)
      let pct = 100*err/kick
      echo "cycle $cycle $side: settled $&v_set V, kick from $&v_ref V, error $&err V, $&pct %"
      if pct > worst_pct
        let worst_pct = pct
      end
    end
    let d_set = 0
    let d_end = 0
    meas tran d_set find v(inp,inm) at=$&t_before
    meas tran d_end find v(inp,inm) at=$&t_fall
    let e_uv = 1e6*abs(d_end - d_set)
    echo "cycle $cycle: differential error $&e_uv uV"
    if e_uv > worst_uv
      let worst_uv = e_uv
    end
  end
end
if fail = 0
  echo "error_pct = $&worst_pct"
  echo "error_uv = $&worst_uv"
end
.endc
.end
