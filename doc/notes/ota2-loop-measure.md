# OTA2 loop-gain measurement

Voltage injection at the OTA2 inputs read the loop gain 10 to 30 % wrong near unity gain,
because the gate impedance is not high next to Ci2. ota2_loop now combines voltage and
current injection (Middlebrook's double injection), checked first on a small loop whose
exact gain is known. At fs_cold a false operating point also appeared, with IB2 below
ground through the bench CMFB model and an open switch. A .nodeset on IB2 removes it.
