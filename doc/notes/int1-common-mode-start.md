# First integrator common mode after power-up and reset

## Floating charges at power-up

The first transient of int1 started from an operating point in which the clock phases
were all low. The CMFB sense capacitors held an arbitrary charge, O1 sat at 1.55 V, and
the floating nodes F1 and S1 were dragged down with it (S1 at 0.15 to 0.26 V in P2
instead of VREFN). G1 followed through C_DS, so the telescopic stack ran far from its
bias point for tens of cycles.

Cause: the common mode of F1, S1 and G1 is only restored by charge sharing, about 15 %
per cycle, and the CMFB charge by its refresh capacitors, about 25 % per cycle.

Fix: reset holds F1P and F1M at VREFN and G1P and G1M at VCMI, so those charges start at
their operating values. The figures above come from a scratch transient of int1 with its
clock at tt, ss_cold and ff_hot, which was not kept and which no project command
reproduces. The startup bench covers the start from a supply ramp at every corner.

## CMFB lines in reset

That fix also relied on small switches in sc1 to hold O1 at VCM and on the CMFB refresh
to converge during reset. Neither held on the drawn ota1. With the datasheet's three
cycles of reset, the O1 common mode at the first P1 after RST_N rose was 0.36 to 0.65 V
above VCM, and O2 was 0.27 to 0.30 V above it, so the offset and trim benches read their
windows while both integrators recovered.

Cause:

- The operating point leaves each CMFB line (CMC of ota1 and of ota2) wherever leakage
  puts it, and the refresh capacitors remove only a third (ota1) or a half (ota2) of the
  error per cycle. The CMFB loop then keeps the wrong charge of the sense capacitors after
  reset.
- The O1 reset switches of sc1 (2/0.15 lvt NMOS with 4/0.15 PMOS) are about 150 kOhm at
  0.9 V, 1.62 V and -40 C, because the NMOS loses its overdrive to the body effect. They
  lost to the OTA's load-tail imbalance, so the sense capacitors were charged against a
  wrong O1 even where CMC was right.
- The drawn loads balance the tail with CMC 3 to 5 mV above VBP1, and every millivolt of
  that moves O1 by about 2.5 mV after a reset that holds CMC at VBP1, because the load
  gates add more capacitance to CMC than the sense capacitors do (scratch transients of
  the reset deck, not kept).
- sc2 shorted O2P to O2M in reset, but nothing held their common mode.

Fix:

- ota1 gets RST and RST_N. XRC holds CMC at VBP1 and two lvt PMOS switches (XROP and
  XROM, 8/0.35) hold O1 at VCM, so the sense capacitors end reset with VCM - VBP1, their
  working charge. An lvt PMOS at 0.9 V is about 25 kOhm um at ss_cold against 616 kOhm um
  for an lvt NMOS (scratch operating point of single switches, not kept).
- XS9, a charge dummy of half the size of XS7 and XS8, takes back their channel charge on
  CMC at the end of P2, which had left the O1 common mode about 9 mV higher in P1 than
  in P2.
- XMP5 in bias grows from 8 to 8.3 um, so the drawn loads balance with CMC within 3 mV of
  VBP1 (doc/notes/ota1-cmfb-level.md).
- ota2 gets RST, and XRC there holds its CMC at IB2. sc2 holds O2P and O2M at VCM through
  4/0.35 lvt PMOS switches.

The sc1 switches on O1 stay and are now redundant.

## Figures

benches/reset.sp resets for three cycles and prints, as P2 falls before the first P1
after RST_N rises and again as that P1 falls, the O1 and O2 common modes against VCM, and
x1 and x2 as P2 falls. Each corner was one run of `signoff sim signoff/olenta.toml reset
--corner CORNER`: before the fix on the circuits of commit 0d54f31 with the bench of
commit 0a9c283, after it at commit 0a9c283.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| O1 common mode - VCM, worse of the two instants (mV) | 510.8 | 3.95 | 356.8 | 7.60 | 651.8 | 0.66 |
| \|x1\| (mV) | 1.81 | 0.018 | 0.60 | 0.007 | 1.41 | 0.009 |
| O2 common mode - VCM, worse of the two instants (mV) | 286.3 | 13.3 | 266.0 | 4.0 | 295.1 | 21.1 |
| CMC - VBP1 as P2 falls (mV) | -49.5 | 0.35 | -9.7 | 1.15 | -75.6 | -0.86 |

O2 ends the first P1 13 and 21 mV above VCM at tt and ff_hot. That is the level where
int2 works in P1, set by the charge of its CMFB switches (doc/notes/int2-reset-and-cmfb.md),
and not a remainder of reset.

The same fix moved the working level of O1. In the cmfb1 bench, at the end of the run, the
O1 common mode in P1 was 13.0 to 13.9 mV above VCM before and is within 3.5 mV of it after,
and the bench's recovery from its common-mode step fell from 2.74 to 4.24 us to 0.5 us,
its half-cycle resolution, because at 10.75 us the earlier circuit was still recovering
from reset (`signoff sim signoff/olenta.toml cmfb1 --corner CORNER`, same commits).

The maximum step of the bench's transient, 2 ns, was checked against 0.5 ns and 5 ns at
ss_cold and ff_hot (generated decks of commit 0a9c283 with only the tran line changed):
the O1 common mode moved by at most 0.2 mV and the O2 common mode by at most 1.1 mV. One
run takes 8.5 s of CPU at 2 ns, against 25.5 s at 0.5 ns.
