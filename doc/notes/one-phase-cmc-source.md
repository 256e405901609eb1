# CMFB line source in the one-phase benches

At sf, 1.62 V, -40 C the ota1_loop and noise benches found an operating point with VBP1 at
-0.23 V, CMC at -1.07 V and O1 near ground, with 280 uA in ota1, so every bias check
failed and no margin or noise was printed (crossing run of `make crossings`). A nodeset at
the working levels did not move the solver out of it.

Cause: the bench source that stands in for the charge balance of the CMFB capacitors,
CMC = VBP1 + (O1 common mode - VCM), is ideal and could drive CMC below ground. The P1
refresh switches between CMC and VBP1 then conduct from their sources, so the source pulled
VBP1 down with it and held the wrong state. In the circuit CMC is a capacitor node between
the load gates and cannot leave the rails.

Fix: the source is held above 0.2 V. At every working point CMC sits near VBP1 (0.4 to
1.0 V), so the clamp never acts there, and the same bench at sf_cold now puts O1 within
5 mV of VCM with 39 uA in ota1 (scratch run of the generated deck with the clamp, then the
crossing run recorded in doc/crossings.md).
