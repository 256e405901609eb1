whole modulator at +0.45 V through 20 cycles of calibration short, without a reset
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
.param ud=0.45 rstcycles=3

* CALIBRATION SHORT
* CAL_SHORT moves 1 ns after the CLK edges at 8 us and 28 us, as the flop in olenta_cal
* would, so it has settled before P1D rises. Five cycles of conversion come before it.
.param tcalon=8.001u tcaloff=28.001u

* DENSITY WINDOW
* The post command reads bits from 28.95 us, in the cycle in which CAL_SHORT falls, skips
* 2 and takes the 100-cycle sinc3 window of the dc bench (m = 34). x1 holds the input from
* that cycle on, since the first integrator is non-delaying, and the bit of the next cycle
* is the first that the input reaches through x2. The window opens one cycle after that.
* x1 and x2 need no time to settle, because the short leaves them inside the ranges that
* they take at +0.45 V, and a state that is off where the window opens moves the density
* only through the slope of the sinc3 weights there, a few parts in 1e5 a cycle. The window
* is one whole sinc3 response, so it needs no fill time of its own.

* KLU solves the matrix in about 16 % less CPU time (doc/notes/ci-cpu-budget.md)
.options klu

.control
set num_threads=1
* The step is capped at 20 ns (doc/notes/bench-steps-core.md, doc/notes/ci-cpu-budget.md).
tran 2n 130u 0 20n

* The bits are written only if the short took the Cs1 bottom plates: ENC switching and ENI
* held low while CAL_SHORT is high, and ENI switching again after it falls.
let enc_short = -1
let eni_short = 1e30
let eni_after = -1
meas tran enc_short max v(xcore.xi1.xsc.enc) from=10u to=26u
meas tran eni_short max v(xcore.xi1.xsc.eni) from=10u to=26u
meas tran eni_after max v(xcore.xi1.xsc.eni) from=30u to=34u
if (enc_short > vdd/2) & (eni_short < vdd/2) & (eni_after > vdd/2)
  wrdata bs.txt v(bs)
else
  echo "the calibration short did not take the input switches: no bits written"
end
.endc
.end
