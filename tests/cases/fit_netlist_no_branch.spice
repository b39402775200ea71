* The cells of bench fit
.subckt integ1_sc VIN V2 OUT SUM CAL VCMI VCM P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS
X1 SUM OUT cap_cmim l=5.725u w=5.725u
X4 top bin cap_cmim l=5.725u w=5.725u
X7 top b12 cap_cmim l=5.725u w=5.725u
X8 top vss cap_cmim l=5.725u w=5.725u
.ends integ1_sc
