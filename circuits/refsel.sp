.subckt refsel Y YB P1D P1DB P2 P2D P2DB RST_N SP1P SN1P SP1M SN1M SPD2P SND2P SPD2M SND2M BS VDD VSS

* BIT LATCH
* Transparent while P2 is high, so BS follows the new bit early in P2 and holds through P1.
xlatch Y P2 RST_N VSS VSS VDD VDD BS sky130_fd_sc_hd__dlrtp_1 $ BS 20 fF plus two gates

* CS1 SELECTS
* The M side inverts the P side. NOR(Y, P2DB) is NAND(YB, P2D) inverted, which saves the
* two-input gates, so YB is not used here.
xsp1p Y P2D VSS VSS VDD VDD SP1P sky130_fd_sc_hd__nand2_1 $ 30 fF switch gate plus inverter
xsn1p Y P2DB VSS VSS VDD VDD SN1P sky130_fd_sc_hd__nor2_1 $ 30 fF switch gate plus inverter
xsp1m SN1P VSS VSS VDD VDD SP1M sky130_fd_sc_hd__inv_1 $ 30 fF switch gate
xsn1m SP1P VSS VSS VDD VDD SN1M sky130_fd_sc_hd__inv_1 $ 30 fF switch gate

* CD2 SELECTS
xspd2p BS P1D VSS VSS VDD VDD SPD2P sky130_fd_sc_hd__nand2_1 $ 30 fF switch gate plus inverter
xsnd2p BS P1DB VSS VSS VDD VDD SND2P sky130_fd_sc_hd__nor2_1 $ 30 fF switch gate plus inverter
xspd2m SND2P VSS VSS VDD VDD SPD2M sky130_fd_sc_hd__inv_1 $ 30 fF switch gate
xsnd2m SPD2P VSS VSS VDD VDD SND2M sky130_fd_sc_hd__inv_1 $ 30 fF switch gate

* WIRE LOADS
* Routes from the floorplan in doc/blocks.md at 0.1 fF/um, plus 1.5 fF of kit-cell drain
* junction on every output.
cw1 SP1P VSS 26.5f $ 250 um to sc1
cw2 SN1P VSS 26.5f $ 250 um to sc1
cw3 SP1M VSS 26.5f $ 250 um to sc1
cw4 SN1M VSS 26.5f $ 250 um to sc1
cw5 SPD2P VSS 16.5f $ 150 um to sc2
cw6 SND2P VSS 16.5f $ 150 um to sc2
cw7 SPD2M VSS 16.5f $ 150 um to sc2
cw8 SND2M VSS 16.5f $ 150 um to sc2
cw9 BS VSS 11.5f $ 100 um to the logic and the pin

.ends
