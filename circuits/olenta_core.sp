.subckt olenta_core INP INM VCM VREFP VREFN IBIAS CLK RST_N CAL_SHORT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ BS VDD VSS
XB IBIAS VCMI VBN1 VBNC1 VBPC1 VBP1 IB2 VREFP VREFN VDD VSS bias
XCLK CLK RST_N P1 P1B P1D P1DB P2 P2B P2D P2DB CMPCLK RST VDD VSS clkgen
XI1 INP INM O1P O1M VCM VREFP VREFN VCMI VBN1 VBNC1 VBPC1 VBP1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ CAL_SHORT RST RST_N P1 P1B P1D P1DB P2 P2B P2D P2DB SP1P SN1P SP1M SN1M VDD VSS int1
XI2 O1P O1M O2P O2M VCM VREFP VREFN IB2 P1 P1B P1D P1DB P2 P2B P2D P2DB SPD2P SND2P SPD2M SND2M
+ RST RST_N VDD VSS int2
XCMP O2P O2M CMPCLK Y YB VDD VSS comparator
XREF Y YB P1D P1DB P2 P2D P2DB RST_N SP1P SN1P SP1M SN1M SPD2P SND2P SPD2M SND2M BS VDD VSS refsel
.ends olenta_core
