* ============================================================================
* integ2_sc.spice : second integrator's switches and capacitors
* ============================================================================
.include caps.spice
.include tg.spice

* Integrates in phase 1. Both branches follow their inputs through phase 2
* with the shared top plate on VCMI, and dump into the summing node in phase 1.
.subckt integ2_sc V1 V3 OUT SUM VCMI VCM
+ P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS

* integrating capacitor
xci    SUM  OUT  c2i

* branches
xc21   TOP  B21  c21
xc23   TOP  B23  c23

* top plate
xtop2  TOP  P2  VCMI  VSS  sg13_lv_nmos w=2u l=0.13u
xtop1  TOP  P1  SUM   VSS  sg13_lv_nmos w=2u l=0.13u

* bottom plates, phase 2
xb212  B21  V1   P2D  P2DB  VDD  VSS  tg
xb232  B23  V3   P2D  P2DB  VDD  VSS  tg

* bottom plates, phase 1
xb211  B21  VCM  P1D  P1DB  VDD  VSS  tg
xb231  B23  VCM  P1D  P1DB  VDD  VSS  tg
.ends integ2_sc
