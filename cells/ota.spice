* ============================================================================
* ota.spice : two-stage Miller OTA with PMOS input pair
* ============================================================================
.subckt ota INP INN OUT IB VDD VSS

* bias mirror, 1 : 2 : 8
xmb   IB    IB    VDD  VDD  sg13_lv_pmos w=2u  l=2u ng=1
xm5   TAIL  IB    VDD  VDD  sg13_lv_pmos w=4u  l=2u ng=2 ; 0.9 V/us into Cc at tt
xm7   OUT   IB    VDD  VDD  sg13_lv_pmos w=16u l=2u ng=8 ; gm6 for the hold loops, 2u for gain

* input pair
* Each half sits in its own well tied to TAIL, since body effect would take
* the tail's headroom at slow with the inputs at VCM/2.
xm1   MIR   INN   TAIL TAIL sg13_lv_pmos w=20u l=2u ng=4 ; 40 um2 for offset and flicker noise
xm2   FIRST INP   TAIL TAIL sg13_lv_pmos w=20u l=2u ng=4

* mirror load
xm3   MIR   MIR   VSS  VSS  sg13_lv_nmos w=4u  l=8u ; low gm/Id against the pair for offset
xm4   FIRST MIR   VSS  VSS  sg13_lv_nmos w=4u  l=8u

* second stage
xm6   OUT   FIRST VSS  VSS  sg13_lv_nmos w=8u  l=3u ng=2 ; VGS keeps xm4 saturated at fast

* compensation
* The nulling resistor is about twice 1/gm6, which puts the zero in the left
* half plane near 5 MHz; a larger one buys phase in the hold loops but its
* thermal noise reaches the output. rppd is used for its small spread over
* the corners. Cc sets the input pair's share of the output noise, so it is
* sized for noise, not speed.
xrz   FIRST ZERO  VSS       rppd w=0.5u l=25u
xcc   ZERO  OUT             cap_cmim w=54.1u l=54.1u ; 4.4 pF, 0.55 MHz crossover at slow

* bias line filter
* The mirror multiplies its diode's noise by 2 into the tail and by 8 into
* the second stage; 5 pF on the gates rolls it off above about 0.6 MHz.
xcb   IB    VDD             cap_cmim w=58u l=58u

* wire loads
cw1   TAIL  VSS 5f
cw2   MIR   VSS 5f
cw3   FIRST VSS 5f
cw4   ZERO  VSS 5f
.ends ota
