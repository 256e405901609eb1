# OTA1 phase margin in the P1 loop

The first ota1_loop run gave 38 degrees in the P1 configuration at ss_cold, against
95 degrees at tt.

Cause: in P1 the loop closes through C_A, and near 0.9 V at 1.62 V, -40 C a 5/10
transmission gate measures 28 kOhm (scratch sweep), so the 2/4 gate at O1 was about
70 kOhm. With the 1 um lvt switch at G1 it put a pole near 10 MHz, inside the 12 MHz
unity-gain frequency.

Fix: the P1 switches of C_A are now 10/20 at O1 and a 4 um lvt device at G1. The worst
margin is 82 degrees (ss_cold, P1 loop, ota1_loop in the sign-off run of bdfacb9).
