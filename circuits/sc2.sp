.subckt sc2 O1P O1M G2P G2M O2P O2M VCM VREFP VREFN P1 P1B P1D P1DB P2 P2B P2D P2DB
+ SPD2P SND2P SPD2M SND2M RST RST_N VDD VSS

* P SIDE SAMPLING
XBPON BSP P2D O1P VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 36 kOhm worst at ss_cold, 18 ns on Cs2
XBPOP BSP P2DB O1P VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBPCN BSP P1D VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBPCP BSP P1DB VCM VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCSP TSP BSP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Cs2 = 500 fF
XCDP TSP BDP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ Cd2 = 100 fF

* P SIDE REFERENCE
XDPCN BDP P2D VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 180 kOhm worst at ss_cold, 18 ns on Cd2
XDPCP BDP P2DB VCM VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDPR BDP SPD2P VREFP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 kOhm at 1.35 V, ss_cold
XDPN BDP SND2P VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.5 kOhm at 0.45 V, ss_cold

* P SIDE TOP PLATE
XTPCN TSP P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 29 kOhm worst at ss_cold, 17 ns on Cs2 and Cd2
XTPCP TSP P2B VCM VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTPGN TSP P1 G2P VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTPGP TSP P1B G2P VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* P SIDE INTEGRATOR
XCIP0 G2P O2P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ Ci2 = 1 pF in two Cs2 units
XCIP1 G2P O2P sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* M SIDE SAMPLING
XBMON BSM P2D O1M VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBMOP BSM P2DB O1M VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBMCN BSM P1D VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBMCP BSM P1DB VCM VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCSM TSM BSM sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCDM TSM BDM sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* M SIDE REFERENCE
XDMCN BDM P2D VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDMCP BDM P2DB VCM VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDMR BDM SPD2M VREFP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDMN BDM SND2M VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* M SIDE TOP PLATE
XTMCN TSM P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTMCP TSM P2B VCM VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XTMGN TSM P1 G2M VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTMGP TSM P1B G2M VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* M SIDE INTEGRATOR
XCIM0 G2M O2M sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIM1 G2M O2M sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* RESET
* G2 goes to VCM and the outputs are shorted, so Ci2 ends the reset empty and G2 starts at its level.
* The outputs are also held at VCM, so the CMFB sense capacitors of ota2 start with their working
* charge. lvt PMOS, because an NMOS at 0.9 V hardly conducts at 1.62 V and -40 C.
XRGP G2P RST VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds G2 against the charge of each P1
XRGM G2M RST VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRON O2P RST O2M VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XROP O2P RST_N O2M VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRVP O2P RST_N VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 6 kOhm at ss_cold
XRVM O2M RST_N VCM VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRING
CWBSP BSP VSS 8f $ Cs2 bottom plate and its route
CWBSM BSM VSS 8f
CWBDP BDP VSS 3f
CWBDM BDM VSS 3f
CWTSP TSP VSS 5f
CWTSM TSM VSS 5f
CWGP G2P VSS 5f
CWGM G2M VSS 5f
.ends sc2
