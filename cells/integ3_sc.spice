* ============================================================================
* integ3_sc.spice : third integrator's switches and capacitors
* ============================================================================
.include caps.spice
.include tg.spice

* Integrates in phase 2 like the first. Nothing switched touches OUT in
* phase 1, so the output holds there and is sampled at the end of phase 1.
.subckt integ3_sc V2 OUT SUM VCMI VCM
+ P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS

* integrating capacitor
xci    SUM  OUT  c3i

* branches
xc32   TOP  B32  c32
xcd    TOP  BD   c3d

* top plate
xtop1  TOP  P1  VCMI  VSS  sg13_lv_nmos w=2u l=0.13u
xtop2  TOP  P2  SUM   VSS  sg13_lv_nmos w=2u l=0.13u

* bottom plates, phase 2
xb322  B32  V2   P2D  P2DB  VDD  VSS  tg
xbd2   BD   OUT  P2D  P2DB  VDD  VSS  tg

* bottom plates, phase 1
xb321  B32  VCM  P1D  P1DB  VDD  VSS  tg
xbd1   BD   VCM  P1D  P1DB  VDD  VSS  tg
.ends integ3_sc
