* ============================================================================
* corlap.spice : top level of the leapfrog filter
* ============================================================================
.include caps.spice
.include integ1.spice
.include integ2.spice
.include integ3.spice

.subckt corlap VIN VOUT VCM VTRIM CLK CMP TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CAL STROBE VDD VSS

* bias and clocks
xbias   IB1 IB2 IB3 VCM VCMI VDD VSS  bias
xclk    CLK P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS  clkgen

* integrators
xint1   VIN V2 V1 SUM1 CAL IB1 VCMI VCM P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS  integ1
xint2   V1 VOUT V2 IB2 VCMI VCM P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS  integ2
xint3   V2 VOUT IB3 VCMI VCM P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS  integ3

* offset trim and comparator
xtrim   SUM1 VCMI VTRIM TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+       P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS  trim
xcomp   VOUT VCM STROBE CMP CMPB VDD VSS  comp

* wire loads between blocks
cw1     V1    VSS  20f
cw2     V2    VSS  20f
cw3     VOUT  VSS  20f
cw4     SUM1  VSS  20f
cw5     VCMI  VSS  20f
cw6     IB1   VSS  20f
cw7     IB2   VSS  20f
cw8     IB3   VSS  20f
cw9     P1    VSS  20f
cw10    P1B   VSS  20f
cw11    P1D   VSS  20f
cw12    P1DB  VSS  20f
cw13    P2    VSS  20f
cw14    P2B   VSS  20f
cw15    P2D   VSS  20f
cw16    P2DB  VSS  20f
cw17    CMPB  VSS  5f
.ends corlap
