* ============================================================================
* integ3.spice : third integrator, damped, drives the output
* ============================================================================
* The OTA and the switched-capacitor network are drawn as two cells, and
* the decks take both from the sign-off's cell list.
.subckt integ3 V2 OUT IB VCMI VCM
+ P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS
xota  VCMI SUM OUT IB VDD VSS ota
xsc   V2 OUT SUM VCMI VCM P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS integ3_sc
.ends integ3
