.subckt int1 INP INM O1P O1M VCM VREFP VREFN VCMI VBN1 VBNC1 VBPC1 VBP1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ CAL_SHORT RST RST_N P1 P1B P1D P1DB P2 P2B P2D P2DB SP1P SN1P SP1M SN1M VDD VSS
XOTA G1P G1M O1P O1M VCM VBN1 VBNC1 VBPC1 VBP1 CMC P1 P1B P2 P2B RST RST_N VDD VSS ota1
XSC INP INM VCM VREFP VREFN VCMI S1P S1M G1P G1M O1P O1M P1 P1B P1D P1DB P2 P2B P2D P2DB
+ SP1P SN1P SP1M SN1M CAL_SHORT RST RST_N VDD VSS sc1
XTRIM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 S1P S1M VREFP VREFN P1 P1B P2 P2B VDD VSS trim
.ends int1
