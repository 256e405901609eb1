# VCMI above the planned 0.75 V at ss_cold

The plan expected VCMI near 0.6 V at tt and at most 0.75 V at ss_cold. The kit's lvt
device needs more gate voltage than that at the pair's density: 0.51 V at tt and 0.58 V
at ss_cold for 22 uA in 40/0.5, before body effect. With 0.18 V across the tail, VCMI
is 0.74 V at tt, 0.79 V at ss_cold and 0.71 V at ff_hot (bias operating point).

The level matters for the switches at G1. Their overdrive at 1.62 V is about 0.25 V, so
the P1 switch at G1 was made 4 um wide (see the note on the P1 margin), and the reset
switch to VCMI stays small because it only acts in reset. Settling at ss_cold is 157 ns in the settling bench of the sign-off run
against 350 ns, so no change of the replica was needed.
