# Clock generator delays

The kit's dlygate4sd3_1 delay cell could not be simulated at ss: the model rejects its
0.42/0.5 pfet_01v8_hvt device, and the run aborts. clkgen therefore uses no kit delay
cells. A cross-coupled NAND pair makes P1DB and P2DB, each loaded by a 0.3 pF MIM
capacitor, which sets t_d. The delayed phases come from a NOR pair so that P1D and P2D
can never be high together. t_d is 3.96 ns and t_no 5.56 ns at ff_hot, and the dead time
is 27 ns at ss_cold (clkgen bench).
