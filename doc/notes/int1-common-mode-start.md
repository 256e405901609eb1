# First integrator common mode after power-up

The first transient of int1 started from an operating point in which the clock phases
were all low. The CMFB sense capacitors held an arbitrary charge, O1 sat at 1.55 V, and
the floating nodes F1 and S1 were dragged down with it (S1 at 0.15 to 0.26 V in P2
instead of VREFN). G1 followed through C_DS, so the telescopic stack ran far from its
bias point for tens of cycles.

Cause: the common mode of F1, S1 and G1 is only restored by charge sharing, about 15 %
per cycle, and the CMFB charge by its refresh capacitors, about 25 % per cycle.

Fix: reset now holds O1P and O1M at VCM, F1P and F1M at VREFN and G1P and G1M at VCMI,
so every floating charge starts at its operating value. The CMFB refresh converges during
reset. The figures above come from a scratch transient of int1 with its clock at tt,
ss_cold and ff_hot, which was not kept and which no project command reproduces. The
startup bench now covers the start from a supply ramp at every corner.
