* ============================================================================
* clkgen.spice : non-overlapping two-phase clock generator
* ============================================================================

* ============================================================================
* Gates
* ============================================================================
.subckt clkgen_inv A Y VDD VSS wn=0.3u wp=0.6u l=0.13u
xn Y A VSS VSS sg13_lv_nmos w={wn} l={l}
xp Y A VDD VDD sg13_lv_pmos w={wp} l={l}
.ends clkgen_inv

.subckt clkgen_nor A B Y VDD VSS
xna Y   A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xnb Y   B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpa mid A VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xpb Y   B mid VDD sg13_lv_pmos w=1.2u l=0.13u
cw1 mid VSS 5f
.ends clkgen_nor

* RC delay of the input's polarity. rhigh and a MIM capacitor move by less
* over the corners than a starved inverter would. The first receiver has
* 0.5 um devices to limit its crowbar current on the slow RC ramp.
.subckt clkgen_delay A Y VDD VSS rlen=60u cside=11.5u
xdrive A    ramp VDD VSS clkgen_inv
xr     ramp rc   VSS     rhigh w=0.5u l={rlen}
xc     rc   VSS          cap_cmim w={cside} l={cside}
xslow  rc   slow VDD VSS clkgen_inv wn=0.3u wp=0.6u l=0.5u
xsharp slow sharp VDD VSS clkgen_inv
xbuf   sharp Y   VDD VSS clkgen_inv
cw1 ramp  VSS 5f
cw2 rc    VSS 5f
cw3 slow  VSS 5f
cw4 sharp VSS 5f
.ends clkgen_delay

* Output pair for about ten switch gates (0.32 pF). The complement leaves
* one stage before the true phase, so it turns off first and on first.
.subckt clkgen_out A Y YB VDD VSS
xpre  A   pre VDD VSS clkgen_inv wn=0.6u wp=1.2u
xtrue pre Y   VDD VSS clkgen_inv wn=2u   wp=4u
xcomp A   YB  VDD VSS clkgen_inv wn=2u   wp=4u
cw1 pre VSS 5f
.ends clkgen_out

* ============================================================================
* Generator
* ============================================================================
.subckt clkgen CLK P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS

* ---- clock input
xin1 CLK  clkb VDD VSS clkgen_inv
xin2 clkb clkt VDD VSS clkgen_inv

* ---- phase 1, while CLK is high
* Each phase starts only once the other's delayed output has fallen at its
* load, so the gap covers the output drivers as well. The gap delay sets the
* non-overlap (38 ns typical) and the lead delay the early phase's lead
* (13 ns typical).
xnor1   clkb P2D n1  VDD VSS clkgen_nor
xgap1   n1   e1      VDD VSS clkgen_delay rlen=60u cside=11.5u
xlead1  e1   d1      VDD VSS clkgen_delay rlen=50u cside=8.2u
xearly1 e1   P1  P1B  VDD VSS clkgen_out
xlate1  d1   P1D P1DB VDD VSS clkgen_out

* ---- phase 2, while CLK is low
xnor2   clkt P1D n2  VDD VSS clkgen_nor
xgap2   n2   e2      VDD VSS clkgen_delay rlen=60u cside=11.5u
xlead2  e2   d2      VDD VSS clkgen_delay rlen=50u cside=8.2u
xearly2 e2   P2  P2B  VDD VSS clkgen_out
xlate2  d2   P2D P2DB VDD VSS clkgen_out

* ---- wire loads
cw1 clkb VSS 5f
cw2 clkt VSS 5f
cw3 n1   VSS 5f
cw4 e1   VSS 5f
cw5 d1   VSS 5f
cw6 n2   VSS 5f
cw7 e2   VSS 5f
cw8 d2   VSS 5f
.ends clkgen
