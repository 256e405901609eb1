# OTA1 layout: finger widths and the output common mode

layout/ota1.tcl draws ota1 for SKY130 in Magic; `make layout` builds it and
signoff/ota1.toml checks it (DRC, LVS and the ota1_gain row on the extracted netlist).

## Floorplan

Rows from the bottom, each centred on the pair's axis and closed by a bar of substrate
taps (NMOS) or well taps (PMOS) shared with the next row:

| Row | Devices | Units, left to right |
|---|---|---|
| T | tail XM0, 4 x 10/1 | D T T T T D |
| Pa | pair XM1 (A), XM2 (B), 9/0.5 units | D A B B A D |
| Pb | pair, second row | D B A A B D |
| C | NMOS cascodes XM3 (A), XM4 (B), 9/0.3 | D A B B A D |
| SN | NMOS CMFB and CMC reset switches | XS9 XS7 XS5 XS3N XS1N, XRC, then XS2N XS4N XS6 XS8 XS9 mirrored |
| SP | PMOS CMFB switches (n-well from here up) | XS3P XS1P, then XS2P XS4P mirrored |
| RP | lvt PMOS reset switches of O1, four fingers of 2/0.35 each | XROP XROM |
| PC | PMOS cascodes XM5 (A), XM6 (B), 9/0.5 | D A B B A D |
| PL | PMOS loads XM7 (A), XM8 (B), 10/0.5 | D A B B A D |

D are dummies with every terminal on the row's rail. The charge dummy XS9 is drawn as two
0.5 um units, one beside each of XS7 and XS8, so the switch row stays mirrored about the
axis. The CMFB capacitors sit above the rows, XCCP and XCRP on the left and their mirror
images XCCM and XCRM on the right. Nets that join rows rise on metal3 at mirrored x, P side
left and M side right. In the cascode and load rows the A and B units face each other with
like terminals (O1P beside O1M), so each output strip has the same neighbours as its mirror.

Extracted wiring (`signoff extract signoff/ota1.toml ota1` at commit 0a9c283, summed
coupling and ground capacitance): O1P 35.44 fF and O1M 35.22 fF, G1P 6.76 fF and G1M
6.75 fF, CMC 39.63 fF. The inner nodes are less even: D1M 21.1 against D1P 19.8 fF and
U1P 13.8 against U1M 12.1 fF, because the outer A units' source strips face the end
dummies.

## Finger widths

The first drawing used 5 um fingers for the tail and the loads and 4.5 um fingers
elsewhere. LVS matched, but on the extracted netlist the ota1_gain bench put the O1
common mode 17.9 mV above VCM at tt (0.6 mV on the schematic), and the OTA drew 39.4
instead of 42.6 uA.

Cause: the kit's models are binned by finger width, with a bin edge at 7 um (nfet_01v8,
nfet_01v8_lvt and pfet_01v8 alike). The schematic's single devices (w = 18 to 40) and the
bias block's replicas (the 9 um tail diode, the 8 um load diode, the 8 um VCMI replica)
are all in the bin above 7 um; the 5 um fingers were not, so the tail and load currents no
longer balanced where the load replica expects.

Fix: every finger of the OTA is at least 7 um wide (units of 9 and 10 um, one finger
each). The O1 common mode on the extracted netlist is then within 4.8 mV of VCM at tt,
ss_cold and ff_hot (ota1_gain bias check). The few millivolts left came from the width
dependence within the bin, and the tail mirror was trimmed for them
(doc/notes/ota1-cmfb-level.md): within 2.6 mV since commit 0a9c283 (`signoff run
signoff/ota1.toml`).
