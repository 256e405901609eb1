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

## The drawn loads

On the extracted ota1 the balance moved: the ota1_loop bias check, whose bench source
holds CMC at VBP1 plus the O1 common-mode error, put O1 4.3, 4.8 and 3.2 mV above VCM at
tt, ss_cold and ff_hot (`signoff sim signoff/olenta.toml ota1_loop --corner CORNER` on the
circuits of commit 0d54f31). In the loop that error is small, but reset holds CMC at VBP1,
and when RST_N rises the error returns on O1 about two and a half times over, because the
load gates outweigh the sense capacitors on CMC (scratch transients of the reset deck, not
kept, and doc/notes/int1-common-mode-start.md).

Cause: the drawn tail and loads are 10 um fingers where the schematic has single devices
of 40 and 20 um, and the kit's models still depend on width within their bin, so the
balance moves by a few per cent of current.

Fix: XMP5, which feeds the tail diode, is 8.3 um instead of 8 um, so the tail mirrors
10.4 uA. The same check now reads 1.6, 2.6 and 0.2 mV (commit 0a9c283), and the OTA draws
43.5, 39.9 and 46.3 uA instead of 42.1, 38.6 and 44.8 uA. On the schematic the same check
at tt moved from 0.6 mV above VCM to 2.1 mV below it (with `--schematic`).
