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
* A single-stage buffer whose bandwidth is set by a large MOS capacitor on
* VCMI. It returns each phase's top-plate charge within the phase.
* FB is the feedback input, tied to VCMI in the bias block; the stability
* bench opens the loop there.
.subckt vcmi_buffer VCM VCMI FB pgate VDD VSS

* ---- divider on VCM, 1.2 uA, filtered by 60 pF
* corlap has no reset pin, so the divider is filtered by its own capacitor and
* not by a Mohm filter with a bypass, whose timer would have to outlast the
* slowest VCM ramp. A time constant of 5 to 10 us still settles within the
* periods that every record discards, and the top plates see little of the
* divider's kT/C because it moves slowly between two samples.
xrtop   VCM    vref   VSS    rhigh w=0.5u l=90u
xrbot   vref   VSS    VSS    rhigh w=0.5u l=90u
xcref   vref   VSS           cap_cmim w=200u l=200u

* ---- PMOS pair at VCM/2, 14 uA tail at tt
* The pair runs in weak inversion for the most gm per current, near 175 uS
* a side, which sets a 1.1 us time constant on the output capacitor.
xmtail  tail   pgate  VDD    VDD sg13_lv_pmos w=60u  l=0.5u ng=24
xmina   diode  vref   tail   VDD sg13_lv_pmos w=160u l=2u   ng=16
xminb   VCMI   FB     tail   VDD sg13_lv_pmos w=160u l=2u   ng=16

* ---- NMOS mirror
* Long against flicker noise. VCMI at 0.27 V (slow) still leaves the output
* device 0.16 V above its saturation voltage.
xmload  diode  diode  VSS    VSS sg13_lv_nmos w=32u  l=8u   ng=4
xmmirr  VCMI   diode  VSS    VSS sg13_lv_nmos w=32u  l=8u   ng=4

* ---- output capacitor, about 190 pF
* A PMOS with its gate on VCMI and its well on VDD is inverted by 0.8 V or
* more at every corner, while an NMOS on 0.3 V would sit near threshold. VDD
* ripple above the buffer's bandwidth reaches VCMI through it.
xcdec   VDD    VCMI   VDD    VDD sg13_lv_pmos w=1600u l=10u ng=160

* ---- gate leakage return
* The capacitor's gate leakage flows into VCMI, 2.6 uA at fast, and the pair
* would need 15 mV of error to sink it. A tenth-size replica leaks the same
* per area into a diode, and its mirror sinks ten times that. The diode is
* narrow and long, so it holds the replica's gate near VCMI at fast. The
* supply ramp lifts that gate and the diode drains it slowly, so VCMI takes
* about 120 us at tt to come within 0.1 mV of its level.
xcrep   VDD    leak   VDD    VDD sg13_lv_pmos w=160u  l=10u ng=16
xmlkd   leak   leak   VSS    VSS sg13_lv_nmos w=0.3u  l=20u
xmlks   VCMI   leak   VSS    VSS sg13_lv_nmos w=3u    l=20u ng=10

* ---- wire loads
cw14 vref    VSS 5f
cw15 tail    VSS 5f
cw16 diode   VSS 5f
cw17 leak    VSS 5f
.ends vcmi_buffer
