* ============================================================================
* integ2.spice : second integrator, non-inverting, delaying
* ============================================================================
* The OTA and the switched-capacitor network are drawn as two cells, and
* the decks take both from the sign-off's cell list.
.subckt integ2 V1 V3 OUT IB VCMI VCM
+ P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS
xota  VCMI SUM OUT IB VDD VSS ota
xsc   V1 V3 OUT SUM VCMI VCM P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS integ2_sc
.ends integ2
