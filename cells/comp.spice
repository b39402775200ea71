* ============================================================================
* comp.spice : sampled PMOS StrongARM comparator with SR latch
* ============================================================================
.subckt comp INP INN CLK Q QB VDD VSS

* ---- delayed clock
* Long devices make CLKD lag CLK by about 8 ns at every corner, which gives
* the switches time to open before the latch fires.
xd1n d1   CLK  VSS VSS sg13_lv_nmos w=0.3u l=2u
xd1p d1   CLK  VDD VDD sg13_lv_pmos w=0.6u l=2u
xd2n d2   d1   VSS VSS sg13_lv_nmos w=0.3u l=2u
xd2p d2   d1   VDD VDD sg13_lv_pmos w=0.6u l=2u
xd3n d3   d2   VSS VSS sg13_lv_nmos w=0.3u l=2u
xd3p d3   d2   VDD VDD sg13_lv_pmos w=0.6u l=2u
xd4n clkd d3   VSS VSS sg13_lv_nmos w=0.3u l=2u
xd4p clkd d3   VDD VDD sg13_lv_pmos w=0.6u l=2u

* ---- track and fire phases
* TRACK is NOR(CLK, CLKD), so the switches open on the early rising edge and
* close only after the late falling edge, once the latch has reset. The
* weak drivers give the switch gates 1 to 2 ns edges, so their feedthrough
* stays small even into the 100 ohm reference.
xt1p t1    CLK   VDD VDD sg13_lv_pmos w=0.6u  l=1u
xt2p track clkd  t1  VDD sg13_lv_pmos w=0.6u  l=1u
xt1n track CLK   VSS VSS sg13_lv_nmos w=0.15u l=1u
xt2n track clkd  VSS VSS sg13_lv_nmos w=0.15u l=1u
xhn  hold  track VSS VSS sg13_lv_nmos w=0.15u l=1u
xhp  hold  track VDD VDD sg13_lv_pmos w=0.3u  l=1u

* ---- firing pulse
* FIREB is NAND(CLK, CLKD, ENDB). ENDB falls 260 to 300 ns after CLKD, well
* after the slowest decision, so the latch resets while CLK is still high.
* A latch that stayed fired for the whole 5 us strobe would let gate
* leakage move the sampling capacitors by about 2 mV at 125 C, and the
* inputs would take that charge when the switches close.
xe1n e1    clkd  VSS VSS sg13_lv_nmos w=0.15u l=10u
xe1p e1    clkd  VDD VDD sg13_lv_pmos w=0.3u  l=10u
xe2n e2    e1    VSS VSS sg13_lv_nmos w=0.15u l=10u
xe2p e2    e1    VDD VDD sg13_lv_pmos w=0.3u  l=10u
xe3n e3    e2    VSS VSS sg13_lv_nmos w=0.15u l=10u
xe3p e3    e2    VDD VDD sg13_lv_pmos w=0.3u  l=10u
xe4n e4    e3    VSS VSS sg13_lv_nmos w=0.15u l=10u
xe4p e4    e3    VDD VDD sg13_lv_pmos w=0.3u  l=10u
xe5n e5    e4    VSS VSS sg13_lv_nmos w=0.15u l=10u
xe5p e5    e4    VDD VDD sg13_lv_pmos w=0.3u  l=10u
xe6n e6    e5    VSS VSS sg13_lv_nmos w=0.15u l=10u
xe6p e6    e5    VDD VDD sg13_lv_pmos w=0.3u  l=10u
xe7n endb  e6    VSS VSS sg13_lv_nmos w=0.15u l=10u
xe7p endb  e6    VDD VDD sg13_lv_pmos w=0.3u  l=10u
xf1p fireb CLK   VDD VDD sg13_lv_pmos w=1u   l=0.13u
xf2p fireb clkd  VDD VDD sg13_lv_pmos w=1u   l=0.13u
xf3p fireb endb  VDD VDD sg13_lv_pmos w=1u   l=0.13u
xf1n fireb CLK   f1  VSS sg13_lv_nmos w=1.5u l=0.13u
xf2n f1    clkd  f2  VSS sg13_lv_nmos w=1.5u l=0.13u
xf3n f2    endb  VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* RSTB is NAND(CLK, ENDB). It releases the latch nodes on the early edge, so
* no reset device still conducts when the tail turns on.
xg1p rstb  CLK   VDD VDD sg13_lv_pmos w=1u   l=0.13u
xg2p rstb  endb  VDD VDD sg13_lv_pmos w=1u   l=0.13u
xg1n rstb  CLK   g1  VSS sg13_lv_nmos w=1u   l=0.13u
xg2n g1    endb  VSS VSS sg13_lv_nmos w=1u   l=0.13u

* ---- sampling switches and capacitors
* Small switches keep the charge they inject, and its mismatch, far below
* the offset budget, and still settle a 20 mV step to 0.1 mV within 2 us
* at the slow corner. The NMOS is the narrower half, so that the charges of
* the two halves nearly cancel at the inputs when the switches open.
* 16 x 16 um is 0.39 pF typical and 0.43 pF at wcs.
xsnp INP track gp VSS sg13_lv_nmos w=0.3u l=0.13u
xspp INP hold  gp VDD sg13_lv_pmos w=0.5u l=0.13u
xsnn INN track gn VSS sg13_lv_nmos w=0.3u l=0.13u
xspn INN hold  gn VDD sg13_lv_pmos w=0.5u l=0.13u
xcp  gp VSS cap_cmim w=16u l=16u
xcn  gn VSS cap_cmim w=16u l=16u

* ---- StrongARM latch
* The weak tail keeps the pair in weak inversion, where its gm/Id divides
* the cross-coupled pairs' mismatch by more than 10 at the input, and keeps
* the common-mode kick on the sampling capacitors small.
xtail tail fireb VDD  VDD sg13_lv_pmos w=0.5u l=2u

* 32 um2 a device puts the pair's threshold mismatch near 0.55 mV
xinp  dp   gp    tail VDD sg13_lv_pmos w=32u l=1u ng=8
xinn  dn   gn    tail VDD sg13_lv_pmos w=32u l=1u ng=8

* Referred to the input, each cross-coupled pair adds under 0.2 mV sigma.
* The NMOS pair is long and narrow for a low gm, since it engages earliest
* at 125 C, where a 4 um / 1 um pair added 1 mV.
xlpp  xp   xn    dp   VDD sg13_lv_pmos w=4u  l=1u
xlpn  xn   xp    dn   VDD sg13_lv_pmos w=4u  l=1u
xlnp  xp   xn    VSS  VSS sg13_lv_nmos w=1u  l=4u
xlnn  xn   xp    VSS  VSS sg13_lv_nmos w=1u  l=4u

* The tail is pulled to VSS in reset, so every node around the input gates
* returns to the level it had at sampling, and the gates to their sampled
* voltage, before the switches close.
xrt   tail fireb VSS  VSS sg13_lv_nmos w=1u   l=0.13u
xrdp  dp   rstb  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
xrdn  dn   rstb  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
xrxp  xp   rstb  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
xrxn  xn   rstb  VSS  VSS sg13_lv_nmos w=0.5u l=0.13u

* ---- SR latch
* Inverters isolate XP and XN from the latch, whose input load would
* otherwise depend on the last decision and show up as hysteresis.
xsn   sb   xn   VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xsp   sb   xn   VDD VDD sg13_lv_pmos w=1u   l=0.13u
xrn   rb   xp   VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xrp   rb   xp   VDD VDD sg13_lv_pmos w=1u   l=0.13u
xq1p  Q    sb   VDD VDD sg13_lv_pmos w=1u   l=0.13u
xq2p  Q    QB   VDD VDD sg13_lv_pmos w=1u   l=0.13u
xq1n  Q    sb   q1  VSS sg13_lv_nmos w=1u   l=0.13u
xq2n  q1   QB   VSS VSS sg13_lv_nmos w=1u   l=0.13u
xqb1p QB   rb   VDD VDD sg13_lv_pmos w=1u   l=0.13u
xqb2p QB   Q    VDD VDD sg13_lv_pmos w=1u   l=0.13u
xqb1n QB   rb   qb1 VSS sg13_lv_nmos w=1u   l=0.13u
xqb2n qb1  Q    VSS VSS sg13_lv_nmos w=1u   l=0.13u

.ends comp
