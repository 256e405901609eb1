whole-modulator power at a zero input, mean over 20 cycles of conversion
.include circuits/bias.sp
.include circuits/ota1.sp
.include circuits/sc1.sp
.include circuits/trim.sp
.include circuits/ota2.sp
.include circuits/sc2.sp
.include circuits/comparator.sp
.include circuits/clkgen.sp
.include circuits/refsel.sp
.include circuits/int1.sp
.include circuits/int2.sp
.include circuits/olenta_core.sp
.include benches/core_rig.sp
.param ud=0 rstcycles=3

* KLU solves the matrix in about 16 % less CPU time (doc/notes/ci-cpu-budget.md)
.options klu

.control
set num_threads=1
* The step is capped at 20 ns (doc/notes/bench-steps-core.md, doc/notes/ci-cpu-budget.md).
tran 2n 30u 0 20n

* Power delivered by every bench source
let supply = -v(vdd)*i(vdd) - (v(vdd)-v(ibias))*10u
let refs = -v(vrpx)*i(vrp) - v(vrnx)*i(vrn) - v(vcmx)*i(vcm)
let inputs = -v(inpy)*i(vip) - v(inmy)*i(vim) - v(clkx)*i(vclk)
let total = supply + refs + inputs
* A failed measure keeps its sentinel, and then no figure is printed.
let power_w = -1e30
let refs_w = -1e30
meas tran power_w avg total from=10u to=30u
meas tran refs_w avg refs from=10u to=30u
let power_mw = power_w*1000
let refs_mw = refs_w*1000
if (power_w > -1e29) & (refs_w > -1e29)
  echo "power_mw = $&power_mw"
  echo "refs_mw = $&refs_mw"
else
  echo "the mean power was not measured: no power reported"
end
.endc
.end
