* corlap fit core: three integrators and the trim array, one trim code a period
* ============================================================================
* fit_core.sp : integrators and trim array for the model's fit
* ============================================================================
* model/fit.py runs this deck. It puts the corner's header and netlist ahead
* of it, and the code sources, the stop time and the simulator settings
* ahead of .control, so the corner's vdd, vcm and vtrim are not set here. A
* record that stops early is kept up to its last whole period, and the fit
* goes on from there in a new run.
* ngspice draws mismatch device by device in netlist order; the clock buffer
* and the blocks come in the order of filter.inc and corlap.spice, so at a
* given seed they get the draws of the whole-filter benches.
.include ../cells/caps.spice
.include ../cells/integ1.spice
.include ../cells/integ2.spice
.include ../cells/integ3.spice
.include fit_start.inc

.param t0=1u

* ---- supplies and references, 100 ohm sources
vdd     vdd        0  {vdd}
vddl    vddl       0  {vdd}
vcmref  vcm_src    0  {vcm}
rcm     vcm_src    vcm    100
vtrref  vtrim_src  0  {vtrim}
rtrim   vtrim_src  vtrim  100

* ---- first integrator's inputs, 1 kohm sources at VCM
* V2 of the first integrator is held here, so it stays DC-stable alone and
* the trim charges show in its own output.
vsigdc  src  0    {vcm}
rin     src  vin  1k
rv2     src  v2h  1k

* ---- clock, 2 ns edges through a kit buffer
* High from the start, so the operating point is taken in phase 1 and the
* first phase 2 begins at t0.
vclk    clk_src  0  pulse({vdd} 0 {t0} 2n 2n {5u-2n} 10u)
xclkbuf clk  clk_src  vddl  0  sg13g2_buf_2

* ---- blocks
xbias   ib1 ib2 ib3 vcm vcmi vdd 0  bias
xclkgen clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0  clkgen
xint1   vin v2h v1 sum1 cal ib1 vcmi vcm p1 p1b p1d p1db p2 p2b p2d p2db vdd 0  integ1
xint2   v1 v3 v2 ib2 vcmi vcm p1 p1b p1d p1db p2 p2b p2d p2db vdd 0  integ2
xint3   v2 v3 ib3 vcmi vcm p1 p1b p1d p1db p2 p2b p2d p2db vdd 0  integ3
xtrim   sum1 vcmi vtrim trim5 trim4 trim3 trim2 trim1 trim0
+       p1 p1b p1d p1db p2 p2b p2d p2db vdd 0  trim

* ---- next stage and wires between blocks
* The comparator is left off VOUT; its 0.4 pF sampling capacitor beside the
* 2 pF next stage is not worth its cost in this record.
cnext   v3    0  2p
cw1     v1    0  20f
cw2     v2    0  20f
cw3     v3    0  20f
cw4     sum1  0  20f
cw5     vcmi  0  20f
cw6     ib1   0  20f
cw7     ib2   0  20f
cw8     ib3   0  20f
cw9     p1    0  20f
cw10    p1b   0  20f
cw11    p1d   0  20f
cw12    p1db  0  20f
cw13    p2    0  20f
cw14    p2b   0  20f
cw15    p2d   0  20f
cw16    p2db  0  20f
cwin    vin   0  20f
cwv2h   v2h   0  20f
cwclk   clk   0  20f
cwcm    vcm   0  20f
cwtr    vtrim 0  20f
cwcal   cal   0  20f

* ---- static pins through their source impedance
rpin5   trim5  code5   1k
rpin4   trim4  code4   1k
rpin3   trim3  code3   1k
rpin2   trim2  code2   1k
rpin1   trim1  code1   1k
rpin0   trim0  code0   1k
rpincal cal    cal_in  1k
vcal    cal_in 0       0
cwt5    trim5  0  20f
cwt4    trim4  0  20f
cwt3    trim3  0  20f
cwt2    trim2  0  20f
cwt1    trim1  0  20f
cwt0    trim0  0  20f

* ---- starting point
* Nothing but capacitors closes the integrators' loops at DC, so each output
* is held on VCM and each summing node on VCMI while the operating point is
* found. The logic levels of phase 1 at code zero are guesses for Newton's
* method, which without them fell back on gmin stepping (600 iterations,
* a tenth of the record's time). Without the 1 Tohm shunts the operating
* point failed at slow.
.ic v(v1)={vcm} v(sum1)={vcm/2} v(v2)={vcm} v(xint2.sum)={vcm/2} v(v3)={vcm} v(xint3.sum)={vcm/2}
.nodeset v(vcmi)={vcm/2} v(clk)={vdd} v(p1)={vdd} v(p1d)={vdd} v(p1b)=0 v(p1db)=0
.nodeset v(p2)=0 v(p2d)=0 v(p2b)={vdd} v(p2db)={vdd}
.nodeset v(xclkgen.clkb)=0 v(xclkgen.clkt)={vdd} v(xclkgen.n1)={vdd} v(xclkgen.e1)={vdd} v(xclkgen.d1)={vdd}
.nodeset v(xclkgen.n2)=0 v(xclkgen.e2)=0 v(xclkgen.d2)=0
.nodeset v(xclkgen.xgap1.ramp)=0 v(xclkgen.xgap1.rc)=0 v(xclkgen.xgap1.slow)={vdd} v(xclkgen.xgap1.sharp)=0
.nodeset v(xclkgen.xlead1.ramp)=0 v(xclkgen.xlead1.rc)=0 v(xclkgen.xlead1.slow)={vdd} v(xclkgen.xlead1.sharp)=0
.nodeset v(xclkgen.xgap2.ramp)={vdd} v(xclkgen.xgap2.rc)={vdd} v(xclkgen.xgap2.slow)=0 v(xclkgen.xgap2.sharp)={vdd}
.nodeset v(xclkgen.xlead2.ramp)={vdd} v(xclkgen.xlead2.rc)={vdd} v(xclkgen.xlead2.slow)=0 v(xclkgen.xlead2.sharp)={vdd}
.nodeset v(xclkgen.xearly1.pre)=0 v(xclkgen.xlate1.pre)=0 v(xclkgen.xearly2.pre)={vdd} v(xclkgen.xlate2.pre)={vdd}
.nodeset v(xtrim.sgnb)={vdd} v(xtrim.up)=0 v(xtrim.dn)={vtrim} v(xtrim.line)=0
.nodeset v(xtrim.nb4)={vdd} v(xtrim.nb3)={vdd} v(xtrim.nb2)={vdd} v(xtrim.nb1)={vdd} v(xtrim.nb0)={vdd}
.nodeset v(xtrim.botb4)=0 v(xtrim.botb3)=0 v(xtrim.botb2)=0 v(xtrim.botb1)=0 v(xtrim.botb0)=0
.option rshunt=1e12

.control
set num_threads=1
save v(clk) v(vcm) v(vin) v(v2h) v(v1) v(sum1) v(v2) v(xint2.sum) v(v3) v(xint3.sum) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
option reltol=$&tolerance trtol=$&stepcontrol xmu=$&damping
tran 100n $&tstop 0 $&maxstep
let last = length(time) - 1
let reached = time[last]
wrdata core.txt v(clk) v(vcm) v(vin) v(v2h) v(v1) v(sum1) v(v2) v(xint2.sum) v(v3) v(xint3.sum) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
echo "fit: core record reached $&reached of $&tstop s"
.endc
.end
