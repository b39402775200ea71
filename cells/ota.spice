* ============================================================================
* ota.spice : two-stage Miller OTA with PMOS input pair
* ============================================================================
.subckt ota INP INN OUT IB VDD VSS

* bias mirror, 1 : 3 : 8
xmb   IB    IB    VDD  VDD  sg13_lv_pmos w=2u  l=2u ng=1
xm5   TAIL  IB    VDD  VDD  sg13_lv_pmos w=6u  l=2u ng=3 ; 0.8 V/us into Cc at slow
xm7   OUT   IB    VDD  VDD  sg13_lv_pmos w=16u l=2u ng=8 ; gm6 for the hold loops, 2u for gain

* input pair
* Each half sits in its own well tied to TAIL, since body effect would take
* the tail's headroom at slow with the inputs at VCM/2.
xm1   MIR   INN   TAIL TAIL sg13_lv_pmos w=20u l=1u ng=4 ; gm/Id 28 at slow lowers Nf against the mirror, 20 um2 for offset
xm2   FIRST INP   TAIL TAIL sg13_lv_pmos w=20u l=1u ng=4 ; 1 um, since at 2 um the gate's induced noise outgrew the gain

* mirror load
xm3   MIR   MIR   VSS  VSS  sg13_lv_nmos w=4u  l=8u ; low gm/Id against the pair for offset
xm4   FIRST MIR   VSS  VSS  sg13_lv_nmos w=4u  l=8u

* second stage
xm6   OUT   FIRST VSS  VSS  sg13_lv_nmos w=8u  l=3u ng=2 ; VGS keeps xm4 saturated at fast

* compensation
* Cc sets the sampled noise of every loop (about Nf kT / (beta Cc)), so it is
* as large as the settling allows. The nulling resistor is about twice 1/gm6
* and keeps the zero in the left half plane. Its own noise reaches OUT
* undivided by Cc, so it is kept short. rppd is used for its small spread over
* the corners.
xrz   FIRST ZERO  VSS       rppd w=0.5u l=25u
xcc   ZERO  OUT             cap_cmim w=57.7u l=57.7u ; 5.0 pF, 0.77 MHz crossover at slow, 10 time constants in the phase

* bias line filter
* The diode's noise reaches OUT multiplied by 8 through xm7. 4.4 pF on IB
* puts a pole near 0.6 MHz at slow, below the loops' crossover.
xcb   IB    VDD             cap_cmim w=54u l=54u

.ends ota
