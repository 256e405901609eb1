* The deck that includes this file has already loaded the blocks and olenta_core.

.include benches/sources.sp

* MODULATOR
xcore inp inm vcm vrefp vrefn ibias clk rst_n cal t0 t1 t2 t3 t4 t5 bs vdd 0 olenta_core
cbs bs 0 20f
