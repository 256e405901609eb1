noise of the first integrator, input referred, with CDS and kT/C
.include benches/int1_phase_rig.sp
.param p1dhold=1 refs=0 inac=1

* CAPACITANCE AT THIS CORNER
* Four units, as in Cs1 and in C_DS, for the kT/C part.
vcap capx 0 dc 0 ac 1
xu0 capx 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xu1 capx 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xu2 capx 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xu3 capx 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

.control
set num_threads=1
set wr_singlescale
let fail = 0
echo "temp_c = $temp"

* P2 gives the density at the input for the CDS part and the sampled noise on S1, P1 the
* OTA noise that C_DS keeps. After a noise run the integrated plot is current, and its
* spectrum is the plot before it.
foreach phase 0 1
  alterparam ph=$phase
  reset
  op
  let g1cm = (v(g1r)+v(g1rm))/2 - v(vcmi)
  let o1cm = (v(o1p)+v(o1m))/2 - v(vcm)
  let leak = abs(i(lg1p)) + abs(i(lg1m))
  echo "bias check, phase $phase: G1 - VCMI = $&g1cm V, O1 CM - VCM = $&o1cm V, DC path current $&leak A"
  if abs(g1cm) > 0.01
    echo "bias check failed: G1 is not within 10 mV of VCMI"
    let const.fail = 1
  end
  if abs(o1cm) > 0.01
    echo "bias check failed: O1 common mode is not within 10 mV of VCM"
    let const.fail = 1
  end
  if leak > 1e-8
    echo "bias check failed: something other than leakage holds G1 away from VCMI"
    let const.fail = 1
  end
  if $phase = 0
    ac lin 1 1meg 1meg
    let cunit4 = abs(i(vcap))/(2*pi*1e6)
    echo "cs1_f = $&cunit4"
    noise v(o1p,o1m) vid dec 20 10 1k
    setplot previous
    wrdata noise_density.txt inoise_spectrum
    noise v(s1p,s1m) vid dec 20 1k 10g
    echo "p2_sampled_v = $&onoise_total"
  else
    noise v(g1p,g1m) vid dec 20 1k 10g
    echo "p1_sampled_v = $&onoise_total"
  end
end
setplot const
if fail = 0
  echo "bias_ok = 1"
end
.endc
.end
