# Comparator latch hysteresis

With a NAND SR latch on the StrongARM outputs, a -1 mV input was decided as a 1 after a
previous 1.

Cause: the latch loaded the two StrongARM outputs differently depending on its state.

Fix: two inverter buffers, which are in the same state during precharge, drive a NOR SR
latch. Decision with 1 mV is 2.45 ns at ss_cold (comparator bench). The comparator and
refsel benches run with reltol = 1e-4, because the default tolerance decided some 1 mV
inputs wrongly.
