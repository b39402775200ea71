* ============================================================================
* integ1_sc.spice : first integrator's switches and capacitors
* ============================================================================
.include caps.spice
.include tg.spice

* Integrates in phase 2. The VIN, V2 and damping branches share one top
* plate, which sits on VCMI in phase 1 and on the summing node in phase 2.
* P1B and P2B are not used here; they stay ports so that every integrator
* takes the same clock bundle.
.subckt integ1_sc VIN V2 OUT SUM CAL VCMI VCM
+ P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS

* integrating capacitor
xci    SUM  OUT  c1i

* branches
xcin   TOP  BIN  c1in
xc12   TOP  B12  c12
xcd    TOP  BD   c1d

* top plate
xtop1  TOP  P1  VCMI  VSS  sg13_lv_nmos w=2u l=0.13u
xtop2  TOP  P2  SUM   VSS  sg13_lv_nmos w=2u l=0.13u

* bottom plates, phase 2
xbin2  BIN  VINS  P2D  P2DB  VDD  VSS  tg
xb122  B12  V2    P2D  P2DB  VDD  VSS  tg
xbd2   BD   OUT   P2D  P2DB  VDD  VSS  tg

* bottom plates, phase 1
xbin1  BIN  VCM   P1D  P1DB  VDD  VSS  tg
xb121  B12  VCM   P1D  P1DB  VDD  VSS  tg
xbd1   BD   VCM   P1D  P1DB  VDD  VSS  tg

* input short
* CAL holds the input branch on VCM in both phases, so the calibration sees
* the filter's own offset whatever the source does.
xcalp  CALB  CAL   VDD  VDD  sg13_lv_pmos w=1u   l=0.13u
xcaln  CALB  CAL   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
xpass  VIN   VINS  CALB CAL   VDD  VSS  tg
xshort VINS  VCM   CAL  CALB  VDD  VSS  tg
.ends integ1_sc
