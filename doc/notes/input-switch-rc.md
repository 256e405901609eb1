# Input switch time constant at ss_cold

The first input transmission gate (20/0.15 lvt with 40/0.15 PMOS) gave an R_on times C
of 34 ns at 0.95 V in the ron bench at ss_cold, above the 30 ns budget.

Cause: near mid-rail at 1.62 V and -40 C neither device of the gate has much overdrive,
so the gate peaks at about 15 kOhm on 2.4 pF.

Fix: 30/0.15 with 60/0.15 (23 ns in the ron bench at ss_cold). The calibration short is a second gate of the same
size from VCM, selected by gating P1D with CAL_SHORT inside sc1, so the input path keeps
a single switch in series.
