* ============================================================================
* ota.spice : two-stage Miller OTA with PMOS input pair
* ============================================================================
.subckt ota INP INN OUT IB VDD VSS

* bias mirror, 1 : 3 : 8
xmb   IB    IB    VDD  VDD  sg13_lv_pmos w=2u  l=2u ng=1
xm5   TAIL  IB    VDD  VDD  sg13_lv_pmos w=6u  l=2u ng=3 ; 1.7 V/us into Cc at slow
xm7   OUT   IB    VDD  VDD  sg13_lv_pmos w=16u l=2u ng=8 ; gm6 for the hold loops, 2u for gain

* input pair
* Each half sits in its own well tied to TAIL, since body effect would take
* the tail's headroom at slow with the inputs at VCM/2.
xm1   MIR   INN   TAIL TAIL sg13_lv_pmos w=10u l=2u ng=2 ; 20 um2 for offset, gm/Id 18 at slow for slew
xm2   FIRST INP   TAIL TAIL sg13_lv_pmos w=10u l=2u ng=2

* mirror load
xm3   MIR   MIR   VSS  VSS  sg13_lv_nmos w=4u  l=8u ; low gm/Id against the pair for offset
xm4   FIRST MIR   VSS  VSS  sg13_lv_nmos w=4u  l=8u

* second stage
xm6   OUT   FIRST VSS  VSS  sg13_lv_nmos w=8u  l=3u ng=2 ; VGS keeps xm4 saturated at fast

* compensation
* The nulling resistor is about three times 1/gm6, which puts the zero in the
* left half plane near 5 MHz and buys phase in the hold loops. rppd is used
* for its small spread over the corners.
xrz   FIRST ZERO  VSS       rppd w=0.5u l=38u
xcc   ZERO  OUT             cap_cmim w=38.2u l=38.2u ; 2.2 pF, 1.1 MHz crossover at slow

.ends ota
