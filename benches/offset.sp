input offset of the first integrator before trim, in calibration mode at both input signs and in normal mode
.include benches/int1_rig.sp
.param rstcycles=3 yalt=1

* SEQUENCE
* The input starts at +0.45 V, so the first cycle after reset, in normal mode with Y high,
* moves x1 by half a full step and x1 then alternates about zero. Left 90 mV low, x1 adds
* about 0.1 mV to every reading through OTA1's finite gain, and int2 ramps into its rail
* within 40 cycles, which upsets the steps around it. Centring takes an input step, and
* the bench has two, so the calibration windows come first and normal mode last.
* CAL_SHORT rises in P2 of that first cycle and the first integrator recovers in
* calibration mode for two cycles. Read pair by pair over 20 cycles at tt and ss_cold, the
* calibration-mode offset scatters by about 0.003 mV from the first full cycle on, with no
* settling trend beyond that (doc/notes/ci-cpu-budget.md). Then the windows, 2 steps
* each: calibration mode at +0.45 V, at -0.45 V, and normal mode at 0 V. Changes are made
* in P2, when neither the input nor the VCM switches are on. The step that holds an input
* change reads wrong, and so do the step that holds a mode change and the next one, while
* the input pins and the bench's VCM settle within a cycle behind 500 Ohm and 100 Ohm.
* Those steps alone are skipped. The recovery must stay even: each change then falls in a
* cycle of negative step, after which the next step is clean. A change in a cycle of
* positive step leaves about 5 uV in the following step, and an odd recovery read the
* isolation as 0.018 mV at tt.
.param recovery=2
.param first={rstcycles+recovery}
.param ud=0.45 tcalon={rstcycles*tclk+0.75*tclk}
.param ustep1=-0.9 tstep1={(first+2)*tclk+0.75*tclk}
.param tcaloff={(first+5)*tclk+0.75*tclk} ustep2=-0.45 tstep2={tcaloff}
.csparam first={first}
.csparam tstop={(first+9)*tclk}

* A reading needs x1 steps to about a microvolt, 1e-5 of the 0.18 V step, so the relative
* tolerance is tightened tenfold. At the default tolerance a 20 ns step cap moved the
* readings by up to 0.2 mV; with 1e-4 it stays within 0.01 mV of a 2 ns cap
* (doc/notes/bench-steps-offset-trim-dc-model.md). KLU takes about 16 % less CPU time, and
* two steps a window read within 0.003 mV of six (doc/notes/ci-cpu-budget.md).
.options reltol=1e-4 klu

.control
set num_threads=1
tran 2n $&tstop 0 20n
let x1 = v(o1p)-v(o1m)

* WINDOWS
* Two cycles of opposite bits add 2 a1 u, and their difference is 2 a1 times full scale.
* A failed measure keeps its sentinel, and then no figure is printed.
let starts = vector(3)
let starts[0] = first
let starts[1] = first + 3
let starts[2] = first + 7
let readings = vector(3)
let gains = vector(3)
let lost = 0
let sign = vector(2)
let sign = 1 - 2*(sign - 2*floor(sign/2))
let w = 0
while w < 3
  let samples = vector(3)
  let k = 0
  while k < 3
    let t = (starts[w] - 1 + k)*1u + 0.99u
    let xk = -1e30
    meas tran xk find x1 at=$&t
    let samples[k] = xk
    let k = k + 1
  end
  let steps = samples[1,2] - samples[0,1]
  let readings[w] = 1000*0.9*mean(steps)/abs(mean(steps*sign))
  let gains[w] = abs(mean(steps*sign))/0.9
  if vecmin(samples) < -1e29
    let lost = lost + 1
  end
  let w = w + 1
end

* FIGURES
let cal_pos_mv = readings[0]
let cal_neg_mv = readings[1]
let offset_mv = readings[2]
let a1 = gains[2]
let cal_offset_mv = (cal_pos_mv + cal_neg_mv)/2
let mode_gap_mv = abs(offset_mv - cal_offset_mv)
let isolation_mv = abs(cal_pos_mv - cal_neg_mv)
if lost = 0
  echo "a1 = $&a1"
  echo "offset_mv = $&offset_mv"
  echo "cal_pos_mv = $&cal_pos_mv"
  echo "cal_neg_mv = $&cal_neg_mv"
  echo "cal_offset_mv = $&cal_offset_mv"
  echo "mode_gap_mv = $&mode_gap_mv"
  echo "isolation_mv = $&isolation_mv"
else
  echo "a sample of x1 was not measured: no offset reported"
end
.endc
.end
