whole modulator converting a -6 dBFS sine at fs/256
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
.param amp=0.45 fin=3906.25 rstcycles=3

* KLU solves the matrix in about 16 % less CPU time (doc/notes/ci-cpu-budget.md)
.options klu

.control
set num_threads=1
* The step is capped at 10 ns (doc/notes/bench-steps-core.md).
tran 2n 304u 0 10n
wrdata bs.txt v(bs)
.endc
.end
