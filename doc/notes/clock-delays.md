# Clock generator delays

The kit's dlygate4sd3_1 delay cell could not be simulated at ss: the model rejects its
0.42/0.5 pfet_01v8_hvt device, and the run aborts. clkgen therefore uses no kit delay
cells. A cross-coupled NAND pair makes P1DB and P2DB, each loaded by a MIM capacitor,
which sets t_d. The delayed phases come from a NOR pair so that P1D and P2D can never be
high together.

The first sizing (0.3 pF) met t_d of 3.96 ns and t_no of 5.56 ns at ff_hot with 250 fF on
every phase. Inside the whole modulator the phases carry less than that, and a scratch
run of the core at ff_hot gave t_d of 1.8 ns and t_no of 3.0 ns. The clkgen bench now
loads clkgen with the whole modulator instead of bench capacitors, and the delay loads are
0.8 pF: t_d 4.43 ns and t_no 6.13 ns at ff_hot, dead time 31.7 ns at ss_cold (clkgen
bench under signoff sim).
