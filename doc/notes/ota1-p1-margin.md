# OTA1 phase margin in the P1 loop

The first ota1_loop run gave 38 degrees in the P1 configuration at ss_cold, against
95 degrees at tt.

Cause: in P1 the loop closes through C_A, and the 2/4 transmission gate at O1 measures
about 30 kOhm near 0.9 V at 1.62 V, -40 C. With the 1 um lvt switch at G1 it put a pole
near 10 MHz, inside the 12 MHz unity-gain frequency.

Fix: the P1 switches of C_A are now 10/20 at O1 and a 4 um lvt device at G1. The worst
margin is 82 degrees (ss_cold, P1 loop).
