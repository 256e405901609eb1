.subckt trim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 S1P S1M VREFP VREFN P1 P1B P2 P2B VDD VSS

* BIT COMPLEMENTS
XIN0 TB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static
XIP0 TB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN1 TB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP1 TB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2 TB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP2 TB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN3 TB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP3 TB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN4 TB4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP4 TB4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN5 TB5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP5 TB5 TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SWING RAILS
* A set unit sees its rail step from VREFN to VREFP in P2. The M array follows TRIM and the
* P array its complement, so a higher code reads as a higher input.
XRAPN RAP P1 VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up to 0.6 pF of units
XRAPP RAP P2B VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XXP XP P1 VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ far node back to the S1 level
XRAMN RAM P1 VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up to 0.6 pF of units
XRAMP RAM P2B VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XXM XM P1 VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ far node back to the S1 level

* P ARRAY
XUP0N BTP0 TB0 RAP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, settles 0.3 pF in ns
XUP0P BTP0 TRIM0 RAP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUP0R BTP0 TRIM0 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP0_0 XP BTP0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9.2 fF unit
XUP1N BTP1 TB1 RAP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUP1P BTP1 TRIM1 RAP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUP1R BTP1 TRIM1 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP1_0 XP BTP1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP1_1 XP BTP1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP2N BTP2 TB2 RAP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUP2P BTP2 TRIM2 RAP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUP2R BTP2 TRIM2 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP2_0 XP BTP2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP2_1 XP BTP2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP2_2 XP BTP2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP2_3 XP BTP2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP3N BTP3 TB3 RAP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUP3P BTP3 TRIM3 RAP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUP3R BTP3 TRIM3 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP3_0 XP BTP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP3_1 XP BTP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP3_2 XP BTP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP3_3 XP BTP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP3_4 XP BTP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP3_5 XP BTP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP3_6 XP BTP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP3_7 XP BTP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP4N BTP4 TB4 RAP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUP4P BTP4 TRIM4 RAP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUP4R BTP4 TRIM4 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP4_0 XP BTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP4_1 XP BTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP4_2 XP BTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP4_3 XP BTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP4_4 XP BTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP4_5 XP BTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP4_6 XP BTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP4_7 XP BTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP4_8 XP BTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP4_9 XP BTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP4_10 XP BTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP4_11 XP BTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP4_12 XP BTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP4_13 XP BTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP4_14 XP BTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP4_15 XP BTP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUP5N BTP5 TB5 RAP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUP5P BTP5 TRIM5 RAP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUP5R BTP5 TRIM5 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP5_0 XP BTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_1 XP BTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_2 XP BTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_3 XP BTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_4 XP BTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_5 XP BTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_6 XP BTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_7 XP BTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_8 XP BTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_9 XP BTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_10 XP BTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_11 XP BTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_12 XP BTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_13 XP BTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_14 XP BTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_15 XP BTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_16 XP BTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_17 XP BTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_18 XP BTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_19 XP BTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_20 XP BTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_21 XP BTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_22 XP BTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_23 XP BTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_24 XP BTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_25 XP BTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_26 XP BTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_27 XP BTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_28 XP BTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_29 XP BTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_30 XP BTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_31 XP BTP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCDP XP VREFN sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ terminating unit, keeps the array binary
XCBP S1P XP sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15 $ 37 fF bridge, 0.54 fF per unit at S1

* M ARRAY
XUM0N BTM0 TRIM0 RAM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, settles 0.3 pF in ns
XUM0P BTM0 TB0 RAM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUM0R BTM0 TB0 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCM0_0 XM BTM0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9.2 fF unit
XUM1N BTM1 TRIM1 RAM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUM1P BTM1 TB1 RAM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUM1R BTM1 TB1 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCM1_0 XM BTM1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM1_1 XM BTM1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUM2N BTM2 TRIM2 RAM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUM2P BTM2 TB2 RAM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUM2R BTM2 TB2 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCM2_0 XM BTM2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM2_1 XM BTM2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM2_2 XM BTM2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM2_3 XM BTM2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUM3N BTM3 TRIM3 RAM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUM3P BTM3 TB3 RAM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUM3R BTM3 TB3 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCM3_0 XM BTM3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM3_1 XM BTM3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM3_2 XM BTM3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM3_3 XM BTM3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM3_4 XM BTM3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM3_5 XM BTM3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM3_6 XM BTM3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM3_7 XM BTM3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUM4N BTM4 TRIM4 RAM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUM4P BTM4 TB4 RAM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUM4R BTM4 TB4 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCM4_0 XM BTM4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM4_1 XM BTM4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM4_2 XM BTM4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM4_3 XM BTM4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM4_4 XM BTM4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM4_5 XM BTM4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM4_6 XM BTM4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM4_7 XM BTM4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM4_8 XM BTM4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM4_9 XM BTM4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM4_10 XM BTM4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM4_11 XM BTM4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM4_12 XM BTM4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM4_13 XM BTM4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM4_14 XM BTM4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM4_15 XM BTM4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XUM5N BTM5 TRIM5 RAM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUM5P BTM5 TB5 RAM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUM5R BTM5 TB5 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCM5_0 XM BTM5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM5_1 XM BTM5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM5_2 XM BTM5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM5_3 XM BTM5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM5_4 XM BTM5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM5_5 XM BTM5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM5_6 XM BTM5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM5_7 XM BTM5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM5_8 XM BTM5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM5_9 XM BTM5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM5_10 XM BTM5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM5_11 XM BTM5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM5_12 XM BTM5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM5_13 XM BTM5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM5_14 XM BTM5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM5_15 XM BTM5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM5_16 XM BTM5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM5_17 XM BTM5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM5_18 XM BTM5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM5_19 XM BTM5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM5_20 XM BTM5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM5_21 XM BTM5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM5_22 XM BTM5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM5_23 XM BTM5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM5_24 XM BTM5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM5_25 XM BTM5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM5_26 XM BTM5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM5_27 XM BTM5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM5_28 XM BTM5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM5_29 XM BTM5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM5_30 XM BTM5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCM5_31 XM BTM5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCDM XM VREFN sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ terminating unit, keeps the array binary
XCBM S1M XM sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15 $ 37 fF bridge, 0.54 fF per unit at S1

.ends trim
