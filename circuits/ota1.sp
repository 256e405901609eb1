.subckt ota1 G1P G1M O1P O1M VCM VBN1 VBNC1 VBPC1 VBP1 CMC P1 P1B P2 P2B RST RST_N VDD VSS

* TAIL AND INPUT PAIR
* The tail and the pair get 0.17 to 0.24 V each, least at the cold corners (tail 0.174 V at
* ss_cold, pair 0.170 V at fs_cold). That is enough, because the tail is saturated there:
* 46 mV more, with VCMI 54 mV higher, added 1.4 % of current at ss_cold and took 5 deg of P1
* margin from the G1 switches. The OTA draws 13.6 % less than its 46.2 uA mirror at ss_cold
* (12.8 to 13.3 % at sf_cold and fs_cold, at most 6.7 % elsewhere) because its diode in bias
* sits at 0.71 V, not for want of headroom. doc/notes/ota1-tail-headroom.md has every corner.
XM0 TAIL VBN1 VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 46 uA, 4.4x the bias diode
XM1 D1M G1P TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ moderate inversion, gm/Id near 20
XM2 D1P G1M TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ matched to XM1

* CASCODES
* G1P drives the O1P side through the cascode on D1M, so the OTA inverts from G1 to O1.
XM3 O1P VBNC1 D1M VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=0.3 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ lvt keeps 0.2 V under the pair
XM4 O1M VBNC1 D1P VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=0.3 ad=5.22 as=5.22 pd=36.58 ps=36.58
XM5 O1P VBPC1 U1P VDD sky130_fd_pr__pfet_01v8 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ same density as the loads
XM6 O1M VBPC1 U1M VDD sky130_fd_pr__pfet_01v8 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58

* LOADS
XM7 U1P CMC VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5x the VBP1 diode, which balances the tail at their low Vsd
XM8 U1M CMC VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* CMFB SENSE
XCCP O1P CMC sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, above the load gates
XCCM O1M CMC sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* CMFB REFRESH
* The refresh capacitors take VCM and VBP1 in P1 and join the sense capacitors in P2.
XCRP RTP RBP sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF, a third of a CM error per cycle
XCRM RTM RBM sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XS1N RTP P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 53 fF needs little
XS1P RTP P1B VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2N RTM P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2P RTM P1B VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3N RTP P2 O1P VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3P RTP P2B O1P VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4N RTM P2 O1M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4P RTM P2B O1M VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5 RBP P1 VBP1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate node sits low, NMOS is enough
XS6 RBM P1 VBP1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS7 RBP P2 CMC VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS8 RBM P2 CMC VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XS9 takes back the channel charge that XS7 and XS8 leave on CMC as P2 falls. Without it the
* O1 common mode sat 8 to 9 mV higher in P1 than in P2.
XS9 CMC P2B CMC VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XS7 and XS8, drawn as two 0.5 um units

* RESET
* Reset sets the charge of the sense capacitors to their working value, VCM - VBP1, so O1
* starts at its working common mode when RST_N rises. The operating point leaves CMC anywhere.
* Switches at 0.9 V have little overdrive at 1.62 V and -40 C, and an NMOS there also loses
* to its body effect (sc1's O1 switches are about 150 kOhm there), so O1 is held by lvt PMOS,
* about 3 kOhm each at ss_cold.
XRC CMC RST VBP1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ CMC draws no current, and a small switch leaves little charge on it at release
XROP O1P RST_N VCM VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ takes the load-tail imbalance with O1 within 3 mV of VCM at ss_cold
XROM O1M RST_N VCM VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Wire loads are not in this schematic: benches simulate the extracted layout (layout/ota1.tcl).
.ends ota1
