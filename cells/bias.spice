* ============================================================================
* bias.spice : constant-gm bias, start-up and VCMI buffer
* ============================================================================
.subckt bias IB1 IB2 IB3 VCM VCMI VDD VSS
xcore   IB1 IB2 IB3 pgate VDD VSS        bias_core
xbuf    VCM VCMI VCMI pgate VDD VSS      vcmi_buffer
cw1     pgate   VSS 5f
.ends bias

* ============================================================================
* Beta multiplier
* ============================================================================
.subckt bias_core IB1 IB2 IB3 pgate VDD VSS
* The PMOS pair runs in weak inversion, so the current is UT ln(8) / R and
* follows T / R. Every core and output device is a self-cascode (long bottom,
* wide top with the same gate) because these halo-implanted devices have little
* output resistance even at 16 um, and a plain core moves with the supply.
* Keep the PMOS narrow: at 125 C their junctions leak about 0.1 nA per um of
* width into the core nodes.

* ---- PMOS pair, 1 : 8, in weak inversion
xmpa1   pmid1  pgate  VDD    VDD sg13_lv_pmos w=10u  l=0.5u ng=4
xmpa2   pgate  pgate  pmid1  VDD sg13_lv_pmos w=20u  l=0.5u ng=8
xmpb1   pmid2  pgate  rtop   VDD sg13_lv_pmos w=80u  l=0.5u ng=32
xmpb2   ngate  pgate  pmid2  VDD sg13_lv_pmos w=160u l=0.5u ng=64
xrcore  VDD    rtop   VSS    rppd w=1u l=175u

* ---- NMOS mirror, 1.5 uA a branch
xmnb1   nmid1  ngate  VSS    VSS sg13_lv_nmos w=6u   l=16u  ng=3
xmnb2   ngate  ngate  nmid1  VSS sg13_lv_nmos w=48u  l=2u   ng=3
xmna1   nmid2  ngate  VSS    VSS sg13_lv_nmos w=6u   l=16u  ng=3
xmna2   pgate  ngate  nmid2  VSS sg13_lv_nmos w=48u  l=2u   ng=3

* ---- start-up
* The stacked pull-up is weaker than the mirrored core current, so kick falls
* and the kick devices turn off once the core runs. It costs 0.1 uA. Two
* stacked kick devices keep their leakage into pgate near 5 nA at 125 C.
xmpull1 pullup VSS    VDD    VDD sg13_lv_pmos w=0.15u l=30u
xmpull2 kick   VSS    pullup VDD sg13_lv_pmos w=0.15u l=30u
xmsense kick   ngate  VSS    VSS sg13_lv_nmos w=2u    l=16u
xmkick1 pgate  kick   kickmid VSS sg13_lv_nmos w=0.3u l=4u
xmkick2 kickmid kick  VSS    VSS sg13_lv_nmos w=0.3u  l=4u

* ---- outputs, 4/3 of the core current
xmo1b   omid1  ngate  VSS    VSS sg13_lv_nmos w=8u   l=16u  ng=4
xmo1t   IB1    ngate  omid1  VSS sg13_lv_nmos w=64u  l=2u   ng=4
xmo2b   omid2  ngate  VSS    VSS sg13_lv_nmos w=8u   l=16u  ng=4
xmo2t   IB2    ngate  omid2  VSS sg13_lv_nmos w=64u  l=2u   ng=4
xmo3b   omid3  ngate  VSS    VSS sg13_lv_nmos w=8u   l=16u  ng=4
xmo3t   IB3    ngate  omid3  VSS sg13_lv_nmos w=64u  l=2u   ng=4

* ---- wire loads
cw2  ngate   VSS 5f
cw3  pmid1   VSS 5f
cw4  pmid2   VSS 5f
cw5  rtop    VSS 5f
cw6  nmid1   VSS 5f
cw7  nmid2   VSS 5f
cw8  pullup  VSS 5f
cw9  kick    VSS 5f
cw10 kickmid VSS 5f
cw11 omid1   VSS 5f
cw12 omid2   VSS 5f
cw13 omid3   VSS 5f
.ends bias_core

* ============================================================================
* VCMI reference and buffer
* ============================================================================
* A two-stage Miller buffer with a 10 pF output capacitor. Every switched
* capacitor dumps its charge into VCMI, so the divider alone cannot hold it.
* FB is the feedback input, tied to VCMI in the bias block; the stability
* bench opens the loop there.
.subckt vcmi_buffer VCM VCMI FB pgate VDD VSS

* ---- divider on VCM, under 1 uA
* cref keeps the divider's noise near kT/C and filters VCM.
xrtop   VCM    vref   VSS    rhigh w=0.5u l=250u
xrbot   vref   VSS    VSS    rhigh w=0.5u l=250u
xcref   vref   VSS           cap_cmim w=52u l=52u

* ---- first stage, PMOS pair at VCM/2, 1.2 uA
xmtail  tail   pgate  VDD    VDD sg13_lv_pmos w=5u   l=0.5u ng=2
xmina   out1   vref   tail   VDD sg13_lv_pmos w=40u  l=2u   ng=8
xminb   diode  FB     tail   VDD sg13_lv_pmos w=40u  l=2u   ng=8
xmload  diode  diode  VSS    VSS sg13_lv_nmos w=4u   l=4u
xmmirr  out1   diode  VSS    VSS sg13_lv_nmos w=4u   l=4u

* ---- second stage, 8.7 uA
* In phase 1 the top plates double the load, and the output pole falls to
* near the 1 MHz crossover. A 42 kohm rzero puts the Miller zero in the left
* half plane near 2 MHz, just above the crossover, to win the phase back.
xmdrv   VCMI   out1   VSS    VSS sg13_lv_nmos w=16u  l=2u   ng=4
xmsrc   VCMI   pgate  VDD    VDD sg13_lv_pmos w=35u  l=0.5u ng=14
xrzero  VCMI   comp   VSS    rppd w=1u l=160u
xcmill  comp   out1          cap_cmim w=40u l=40u
xcdec   VCMI   VSS           cap_cmim w=80u l=80u

* ---- wire loads
cw14 vref    VSS 5f
cw15 tail    VSS 5f
cw16 out1    VSS 5f
cw17 diode   VSS 5f
cw18 comp    VSS 5f
.ends vcmi_buffer
