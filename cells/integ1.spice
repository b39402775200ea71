* ============================================================================
* integ1.spice : first integrator, damped, with input short
* ============================================================================
* The OTA and the switched-capacitor network are drawn as two cells, and
* the decks take both from the sign-off's cell list. The wire between them
* is the one part of the integrator that is not extracted.
.subckt integ1 VIN V2 OUT SUM CAL IB VCMI VCM
+ P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS
xota  VCMI SUM OUT IB VDD VSS ota
xsc   VIN V2 OUT SUM CAL VCMI VCM P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS integ1_sc
.ends integ1
