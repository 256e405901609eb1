# OTA1 tail headroom at the cold corners

At ss_cold the tail of ota1 and its input pair both sit at about 0.17 V, and the OTA draws
13 % less than its tail mirror. That read like a tail pushed out of saturation, so we
checked how much headroom the tail needs before taking any from the G1 switches.

The tail voltage follows VCMI, which the replica in bias sets, and VCMI sets the
overdrive of the sc1 switches at G1 (doc/notes/vcmi-level.md). A scratch copy of commit
7a5514d with the replica tail XMR2 at 1.2/1 instead of 2/1 and the cascode diode XMN3 at
1/6 instead of 1/4 raised VCMI by 54 mV at ss_cold and gave the tail 0.220 V and the pair
0.199 V (`signoff sim signoff/olenta.toml ota1_loop --corner ss_cold` and the same for
settling, in that copy):

| Figure at ss_cold | Commit 7a5514d | Scratch, VCMI 54 mV higher |
|---|---|---|
| Tail and pair Vds | 0.174 and 0.176 V | 0.220 and 0.199 V |
| OTA current | 39.94 uA | 40.50 uA |
| Phase margin, worse of P1 and P2 | 75.95 deg | 71.01 deg |
| Settling to 0.05 % | 182.85 ns | 180.84 ns |

Cause: the tail is saturated at 0.17 V. 46 mV more gives 1.4 % more current. The 13 %
against the mirror is the difference between the tail's 0.17 V and the 0.71 V at which
its diode XMN4 in bias sits, over a 1 um channel.

No fix: the replica stays, because more headroom buys almost no current and costs P1
margin at the G1 switches. The ota1_loop bias check, which fails at 20 % from the mirror
or below 0.1 V across the tail or the pair, reads at every corner and crossing
(`signoff sim signoff/olenta.toml ota1_loop --corner CORNER` for the sign-off corners and
`signoff sim signoff/crossings/olenta_crossings.toml ota1_loop --corner CORNER` for the
crossings, commit 7a5514d, mirror 46.2 uA):

| Corner | Tail Vds (V) | Pair Vds (V) | OTA current (uA) | Against the mirror | Phase margin (deg) |
|---|---|---|---|---|---|
| tt | 0.193 | 0.209 | 43.52 | -5.8 % | 90.89 |
| ss_cold | 0.174 | 0.176 | 39.94 | -13.6 % | 75.95 |
| ff_hot | 0.212 | 0.234 | 46.32 | +0.2 % | 90.22 |
| ss_hot | 0.201 | 0.238 | 43.12 | -6.7 % | 91.48 |
| ff_cold | 0.184 | 0.174 | 43.65 | -5.6 % | 90.60 |
| ff_hot_low | 0.209 | 0.224 | 43.71 | -5.4 % | 90.42 |
| sf_cold | 0.179 | 0.172 | 40.08 | -13.3 % | 90.25 |
| fs_cold | 0.177 | 0.170 | 40.30 | -12.8 % | 81.05 |
| tt_high_rc | 0.193 | 0.209 | 43.52 | -5.8 % | 91.18 |
| tt_low_rc | 0.193 | 0.209 | 43.52 | -5.8 % | 90.59 |

The open-loop gain of the drawn OTA at ss_cold is 65.6 dB against its 60 dB row
(`signoff run signoff/ota1.toml`, commit 0a9c283).
