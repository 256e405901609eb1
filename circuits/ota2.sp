.subckt ota2 G2P G2M O2P O2M VCM IB2 P1 P1B P2 P2B RST VDD VSS

* BIAS FROM IB2
* XB1C and XB2C hold their mirrors at the drain level of the sinks, so the CMFB level at IB2
* asks for the sink current that balances the fold.
XB1 XB1D IB2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 um fingers for every NMOS mirror
XB1C IB2 VBNC XB1D VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ density of the sink cascodes
XB2 XB2D IB2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA
XB2C VBP VBNC XB2D VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB3 XB3D VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um fingers as the top sources
XB3C VBP VBPC XB3D VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ density of XM5
XB4 VBPC IB2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA
XB5 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, 0.2 V under the top sources
* XB6 copies XB5 rather than VBP, because VBP needs VBNC and the two would hold each other off.
XB6 VBNC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB7 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak diode, 0.2 V over the sinks

* TAIL AND INPUT PAIR
* G2P drives the fold node on the O2P side, so the OTA inverts from G2 to O2.
XM0 TAIL IB2 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 uA
XM1 FP G2P TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong inversion keeps the P2 UGF near 25 MHz
XM2 FM G2M TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TOP SOURCES AND CASCODES
XM3 FP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 uA
XM4 FM VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM5 O2P VBPC FP VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vsd, O2 reaches 1.3 V at 1.62 V
XM6 O2M VBPC FM VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7 O2P VBNC SP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8 O2M VBNC SM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SINKS UNDER CMFB
XM9 SP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA when CMC is at IB2
XM10 SM CMC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CMFB SENSE
XCCP O2P CMC sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF
XCCM O2M CMC sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* CMFB REFRESH
* The refresh capacitors take VCM and the IB2 diode level in P1 and join the sense capacitors in P2.
XCRP RTP RBP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ equal to the sense capacitor, about half a CM error a cycle
XCRM RTM RBM sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XS1N RTP P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 370 kOhm worst at ss_cold, 19 ns on 50 fF
XS1P RTP P1B VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2N RTM P1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2P RTM P1B VCM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3N RTP P2 O2P VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3P RTP P2B O2P VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4N RTM P2 O2M VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4P RTM P2B O2M VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Minimum width at CMC, because the charge that XS7 and XS8 leave there at the end of P2
* moves the output CM for the whole of P1.
XS5 RBP P1 IB2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS6 RBM P1 IB2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS7 RBP P2 CMC VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS8 RBM P2 CMC VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RESET
* CMC starts at the refresh level, so the sense capacitors hold their working charge when reset
* ends (sc2 holds O2 at VCM meanwhile). Minimum width for the charge it leaves on CMC.
XRC CMC RST IB2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRING
CWT TAIL VSS 5f
CWFP FP VSS 5f
CWFM FM VSS 5f
CWSP SP VSS 3f
CWSM SM VSS 3f
CWOP O2P VSS 10f $ output route to sc2 and the comparator
CWOM O2M VSS 10f
CWC CMC VSS 5f
CWB1 VBPC VSS 5f
CWB2 VBNC VSS 5f
CWB3 VBP VSS 5f
.ends ota2
