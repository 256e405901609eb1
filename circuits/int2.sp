.subckt int2 O1P O1M O2P O2M VCM VREFP VREFN IB2 P1 P1B P1D P1DB P2 P2B P2D P2DB
+ SPD2P SND2P SPD2M SND2M RST RST_N VDD VSS
XOTA G2P G2M O2P O2M VCM IB2 P1 P1B P2 P2B RST VDD VSS ota2
XSC O1P O1M G2P G2M O2P O2M VCM VREFP VREFN P1 P1B P1D P1DB P2 P2B P2D P2DB
+ SPD2P SND2P SPD2M SND2M RST RST_N VDD VSS sc2
.ends int2
