.subckt bias IBIAS VCMI VBN1 VBNC1 VBPC1 VBP1 IB2 VREFP VREFN VDD VSS

* REFERENCE MIRROR
XMN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 10 uA diode, tail unit density
XMN1 VBP1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 10 uA into the load replica
XMN2 VBPC1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=1 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ 5 uA into the cascode diode
XMP0 VBP1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ OTA1 load replica, CMFB level
XMP1 VBPC1 VBPC1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak diode, 0.3 V across the loads

* CURRENT SOURCES
XMP2 VBNC1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA
XMP3 VCMI VBP1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA
XMP4 IB2 VBP1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA to ota2
XMP5 VBN1 VBP1 VDD VDD sky130_fd_pr__pfet_01v8 w=8.3 l=0.5 ad=2.41 as=2.41 pd=17.18 ps=17.18 $ 10.4 uA, see the note on the OTA1 CMFB level

* OTA1 TAIL GATE
* A second diode keeps the bench's pin noise and capacitance off the tail gate.
XMN4 VBN1 VBN1 VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ tail unit density

* NMOS CASCODE GATE
XMN3 VBNC1 VBNC1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, 0.2 V across the pair

* VCMI REPLICA
* The replica tail takes its gate from VCMI, so VCMI settles where an input device at the
* pair's current density leaves about 0.18 V across the tail.
XMR1 VCMI VCMI VRS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input device replica, 5 uA
XMR2 VRS VCMI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the tail headroom

* DECOUPLING
XCV VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.9 pF, holds VCMI against the C_A refresh
XCP VREFP VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF
XCN VREFN VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF
XCB VBPC1 VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ ties the cascode gate to its supply
XCC VBNC1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCT VBN1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* WIRING
CW1 VBN1 VSS 20f
CW4 IBIAS VSS 20f
CW2 VBP1 VDD 20f
CW3 VCMI VSS 20f
.ends bias
