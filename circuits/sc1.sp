.subckt sc1 INP INM VCM VREFP VREFN VCMI S1P S1M G1P G1M O1P O1M P1 P1B P1D P1DB P2 P2B P2D P2DB SP1P SN1P SP1M SN1M CAL_SHORT RST RST_N VDD VSS

* SAMPLE ENABLES
* CAL_SHORT steers P1D to the VCM gates, so the input path keeps a single switch.
XIC1 CSB CAL_SHORT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, drawn as two mirrored halves like every gate here
XIC2 CSB CAL_SHORT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNI1 ENI P1DB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR drives two 30 um gates and the inverter
XNI2 ENI CAL_SHORT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNI3 ENIX P1DB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNI4 ENI CAL_SHORT ENIX VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XII1 ENIB ENI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XII2 ENIB ENI VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNC1 ENC P1DB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC2 ENC CSB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNC3 ENCX P1DB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNC4 ENC CSB ENCX VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XIC3 ENCB ENC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIC4 ENCB ENC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* P SIDE SAMPLING
XTIPN B1P ENI INP VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 10 kOhm at 1 V, ss_cold: 23 ns on Cs1
XTIPP B1P ENIB INP VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XTCPN B1P ENC VCM VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ same path for the calibration short
XTCPP B1P ENCB VCM VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XRPP B1P SP1P VREFP VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.75 kOhm at 1.35 V
XRPN B1P SN1P VREFN VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.25 kOhm at 0.45 V
XCSP0 S1P B1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cs1 = 2 pF in 500 fF units, kT/C
XCSP1 S1P B1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSP2 S1P B1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSP3 S1P B1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* P SIDE SUMMING NODE AND INTEGRATING CAPACITOR
XS1P S1P P1 VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, injection is common mode
XFP F1P P2 S1P VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ zero far above the loop's unity gain
XCIP0 F1P O1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 = 10 pF, a1 = Cs1/Ci1 = 0.2
XCIP1 F1P O1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP2 F1P O1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP3 F1P O1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP4 F1P O1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP5 F1P O1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP6 F1P O1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP7 F1P O1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP8 F1P O1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP9 F1P O1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP10 F1P O1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP11 F1P O1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP12 F1P O1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP13 F1P O1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP14 F1P O1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP15 F1P O1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP16 F1P O1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP17 F1P O1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP18 F1P O1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIP19 F1P O1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* P SIDE LEVEL SHIFTERS
* C_DS has its top plate on G1 and its bottom plate on S1. The four bottom plates add about
* 27 fF to substrate, a small part of S1 beside Cs1 and Ci1, while at G1 they would divide
* the OTA input against C_DS and the pair's gate.
XCDP0 G1P S1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ C_DS = 2 pF, ten times the pair's gate
XCDP1 G1P S1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCDP2 G1P S1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCDP3 G1P S1P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCAP AGP AOP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ C_A = 0.5 pF
XAG1P AGP P1 G1P VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in the P1 loop, about 3 kOhm at ss_cold
XAG2P AGP P2 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAO1PN AOP P1 O1P VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ in the P1 loop, 14 kOhm worst
XAO1PP AOP P1B O1P VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XAO2PN AOP P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAO2PP AOP P2B VCM VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* M SIDE SAMPLING
XTIMN B1M ENI INM VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 10 kOhm at 1 V, ss_cold: 23 ns on Cs1
XTIMP B1M ENIB INM VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XTCMN B1M ENC VCM VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ same path for the calibration short
XTCMP B1M ENCB VCM VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
XRMP B1M SP1M VREFP VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.75 kOhm at 1.35 V
XRMN B1M SN1M VREFN VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.25 kOhm at 0.45 V
XCSM0 S1M B1M sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cs1 = 2 pF in 500 fF units, kT/C
XCSM1 S1M B1M sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSM2 S1M B1M sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCSM3 S1M B1M sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* M SIDE SUMMING NODE AND INTEGRATING CAPACITOR
XS1M S1M P1 VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, injection is common mode
XFM F1M P2 S1M VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ zero far above the loop's unity gain
XCIM0 F1M O1M sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci1 = 10 pF, a1 = Cs1/Ci1 = 0.2
XCIM1 F1M O1M sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIM2 F1M O1M sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIM3 F1M O1M sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIM4 F1M O1M sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIM5 F1M O1M sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIM6 F1M O1M sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIM7 F1M O1M sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIM8 F1M O1M sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIM9 F1M O1M sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIM10 F1M O1M sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIM11 F1M O1M sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIM12 F1M O1M sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIM13 F1M O1M sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIM14 F1M O1M sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIM15 F1M O1M sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIM16 F1M O1M sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIM17 F1M O1M sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIM18 F1M O1M sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIM19 F1M O1M sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* M SIDE LEVEL SHIFTERS
XCDM0 G1M S1M sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ C_DS = 2 pF, top plate on G1M as on the P side
XCDM1 G1M S1M sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCDM2 G1M S1M sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCDM3 G1M S1M sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCAM AGM AOM sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ C_A = 0.5 pF
XAG1M AGM P1 G1M VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in the P1 loop, about 3 kOhm at ss_cold
XAG2M AGM P2 VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAO1MN AOM P1 O1M VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ in the P1 loop, 14 kOhm worst
XAO1MP AOM P1B O1M VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XAO2MN AOM P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAO2MP AOM P2B VCM VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RESET
XRFP F1P RST VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears Ci1 and sets its common mode
XRFM F1M RST VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRGP G1P RST VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starts G1 at VCMI
XRGM G1M RST VCMI VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XROPN O1P RST VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds O1 at VCM, so the CMFB charges settle in reset
XROPP O1P RST_N VCM VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XROMN O1M RST VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XROMP O1M RST_N VCM VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends sc1
