* The cells of bench fit
* ota, extracted by Magic
.subckt ota INP INN OUT IB VDD VSS
X15 zero OUT cap_cmim l=38.2u w=38.2u
.ends ota
