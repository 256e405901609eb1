# OTA1 output common mode set by the load replica

With 18/0.5 loads, 2.25 times the 8/0.5 VBP1 diode, the load gate had to sit 7.6 mV
below VBP1 to balance the 45 uA tail at tt (9.5 mV at ff_hot). The switched-capacitor
CMFB copies that error straight onto the output common mode, which would leave no margin
for the 10 mV bias check.

Cause: the loads run at about 0.3 V of Vsd and the tail at 0.19 V of Vds, while their
replicas are diodes, so channel-length modulation shifts the balance.

Fix: loads of 20/0.5 (2.5 times the diode). The required gate level is now within 1 mV
of VBP1 at tt, ss_cold and ff_hot. These figures come from a scratch operating-point sweep
of the load gate, which was not kept. The O1 common-mode error that the fix leaves is
printed by `signoff sim signoff/olenta.toml ota1_loop --corner tt,ss_cold,ff_hot` (the
bias check lines, O1 CM - VCM).
