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

* P2 gives the in-band density referred to the OTA input, which the CDS transfer shapes
* with a gain of one, and the noise sampled on S1, which holds the kT/C of Cs1 in P2. P1
* gives the OTA noise that C_DS keeps. After a noise run the integrated plot is current,
* and its spectrum is the plot before it.
foreach phase 0 1
  alterparam ph=$phase
  reset
  op
  let o1cm = (v(o1p)+v(o1m))/2 - v(vcm)
  let leak = abs(i(lg1p)) + abs(i(lg1m))
  let iota = i(vdo)
  let vtail = v(xo.tail)
  let vpair = ((v(xo.d1p) lt v(xo.d1m))*v(xo.d1p) + (v(xo.d1p) ge v(xo.d1m))*v(xo.d1m)) - vtail
  echo "bias check, phase $phase: O1 CM - VCM = $&o1cm V, ota1 current $&iota A, tail $&vtail V, pair Vds $&vpair V, DC path current $&leak A"
  if abs(o1cm) > 0.01
    echo "bias check failed: O1 common mode is not within 10 mV of VCM"
    let const.fail = 1
  end
  if abs(iota/(40/9*10.4u) - 1) > 0.2
    echo "bias check failed: ota1 current is more than 20 % from the tail mirror"
    let const.fail = 1
  end
  if (vtail < 0.1) | (vpair < 0.1)
    echo "bias check failed: the tail or the input pair has less than 0.1 V across it"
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
    noise v(o1p,o1m) vinp dec 20 10 1k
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
