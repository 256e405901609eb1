.subckt clkgen CLK RST_N P1 P1B P1D P1DB P2 P2B P2D P2DB CMPCLK RST VDD VSS

* NON-OVERLAP CORE
* P1S and P2S are slowed on purpose. Their rising edge sets t_d and their falling edge
* most of t_no. No switch sees them, because a slow edge reaches a PMOS threshold near
* ground almost at once, so every phase output is restored by a gate after them.
xclkb CLK VSS VSS VDD VDD clkb sky130_fd_sc_hd__inv_1
xp1s CLK P2S VSS VSS VDD VDD P1S sky130_fd_sc_hd__nand2_1 $ smallest drive, slow node
xp2s clkb P1S VSS VSS VDD VDD P2S sky130_fd_sc_hd__nand2_1 $ smallest drive, slow node
xd1 P1S VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.15 pF delay load, t_d >= 3 ns at ff_hot at the switch gates
xd2 P2S VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.15 pF delay load, t_no >= 5 ns at ff_hot at the switch gates

* DELAYED PHASES
* The NOR pair switches P1D off early on the slow edge and on late, and keeps P1D and P2D
* from being high together. The complements follow the delayed phases, so a bottom-plate
* PMOS opens after its top-plate PMOS at every corner.
xp1d P1S P2D VSS VSS VDD VDD P1D sky130_fd_sc_hd__nor2_1 $ 250 fF of switch gates
xp2d P2S P1D VSS VSS VDD VDD P2D sky130_fd_sc_hd__nor2_1 $ 250 fF of switch gates
xp1db P1D VSS VSS VDD VDD P1DB sky130_fd_sc_hd__inv_1 $ 250 fF of switch gates
xp2db P2D VSS VSS VDD VDD P2DB sky130_fd_sc_hd__inv_1 $ 250 fF of switch gates

* MAIN PHASES
* P1 and P2 fall straight from CLK and rise only once the other delayed phase has fallen.
xp1 clkb P1S VSS VSS VDD VDD P1 sky130_fd_sc_hd__nor2_1 $ 250 fF of switch gates
xp2 CLK P2S VSS VSS VDD VDD P2 sky130_fd_sc_hd__nor2_1 $ 250 fF of switch gates
xp1b P1 VSS VSS VDD VDD P1B sky130_fd_sc_hd__inv_1 $ 250 fF of switch gates
xp2b P2 VSS VSS VDD VDD P2B sky130_fd_sc_hd__inv_1 $ 250 fF of switch gates

* COMPARATOR CLOCK AND RESET
* CMPCLK has its own inverter because two ports can't share a net without an element.
xcmp P1 VSS VSS VDD VDD CMPCLK sky130_fd_sc_hd__inv_1 $ comparator clock, about 5 fF
xrst RST_N VSS VSS VDD VDD RST sky130_fd_sc_hd__inv_1 $ reset switch gates

* WIRE LOADS
* Routes are taken from the floorplan in doc/blocks.md at 0.1 fF/um of metal2, and every
* kit-cell output adds 1.5 fF of drain junction, which the kit's netlists leave out.
cw1 clkb VSS 3f $ local
cw12 P1S VSS 3f $ local
cw13 P2S VSS 3f $ local
cw2 P1DB VSS 46.5f $ 450 um to sc1, sc2 and refsel
cw3 P2DB VSS 46.5f $ 450 um to sc1, sc2 and refsel
cw4 P1D VSS 46.5f $ 450 um to sc1, sc2 and refsel
cw5 P2D VSS 46.5f $ 450 um to sc1, sc2 and refsel
cw6 P1 VSS 61.5f $ 600 um to sc1, trim, ota1, sc2 and ota2
cw7 P2 VSS 61.5f $ 600 um to sc1, trim, ota1, sc2, ota2 and refsel
cw8 P1B VSS 61.5f $ 600 um to sc1, trim, ota1, sc2 and ota2
cw9 P2B VSS 61.5f $ 600 um to sc1, trim, ota1, sc2 and ota2
cw10 CMPCLK VSS 11.5f $ 100 um to the comparator
cw11 RST VSS 46.5f $ 450 um to sc1 and sc2

.ends
