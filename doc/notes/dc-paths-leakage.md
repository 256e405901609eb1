# DC paths of the one-phase benches

With 1 TOhm resistors to their levels, the ota1_loop operating point put G1 at 0.15 V
and O1 at the supply, and every bias check failed.

Cause: an off lvt switch leaks around 100 pA, so a 1 TOhm path is 100 V weak against
it. The floating nodes were set by leakage, not by the intended levels.

Fix: the one-phase benches hold G1, S1 and the CMFB line with bench inductors of 1e12 H
(a short at DC, above 60 TOhm at 10 Hz). The CMFB line follows its switched-capacitor
charge balance, VBP1 plus the O1 common-mode error. The noise bench also fails when more
than 10 nA flows in the G1 paths, so an element that fights the path is still caught.
