* The cells of bench fit
* integ1_sc, extracted by Magic
.subckt integ1_sc VIN V2 OUT SUM CAL VCMI VCM P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS
X0 bin P2D vins VSS sg13_lv_nmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=0.13u pre_layout=0
X1 SUM OUT cap_cmim l=5.725u w=5.725u
X2 VSS VSS cap_cmim l=5.725u w=5.725u
X3 OUT SUM cap_cmim l=5.725u w=5.725u
X4 top bin cap_cmim l=5.725u w=5.725u
X5 top bin cap_cmim l=5.725u w=5.725u
X6 top bin cap_cmim
+ l=5.725u w=5.725u
X7 top b12 cap_cmim l=5.725u w=5.725u
X8 top bd cap_cmim l=5.725u w=5.725u
X9 top top cap_cmim l=5.725u w=5.725u
Cw0 SUM OUT 1e-15
Cw1 b12 top 1.6e-14
Cw2 VSS top 9.4e-14
.ends integ1_sc
