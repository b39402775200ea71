* corlap fit gain: DC gain of each OTA in its integrator, integrating phase
* ============================================================================
* fit_gain.sp : OTA gains for the model's fit
* ============================================================================
* model/fit.py runs this deck after the corner's header and netlist.
.include ../cells/caps.spice
.include ../cells/integ1.spice
.include ../cells/integ2.spice
.include ../cells/integ3.spice
.include fit_start.inc

* ---- supplies and references
* The references are AC grounds that keep the three loops apart.
vdd    vdd   0  {vdd}
vhi    hi    0  {vdd}
vlo    lo    0  0
vcm    vcm   0  {vcm}
vcmi   vcmi  0  {vcm/2}
xbias  ib1 ib2 ib3 vcm vcmib vdd 0 bias
cbias  vcmib 0 20f

* ---- OTA k in its integrating phase
* vzk breaks the output from the loop. 1 Gohm from OUT to the summing node
* and on to VSS sets OUT at 2 VCMI and loads the OTA by under 1 %, and the
* pair's gate current at fast moves OUT by tens of millivolts only. At
* 0.1 Hz the capacitors are open, so -v(ok)/v(sk) is the DC gain.
xota1  vcmi s1 o1 ib1 vdd 0 ota
vz1    y1 o1 dc 0 ac 1
rf1    y1 s1 1g
rg1    s1 0  1g
xsc1   vcm vcm y1 s1 lo vcmi vcm lo hi lo hi hi lo hi lo vdd 0 integ1_sc
cw1    y1 0 20f

xota2  vcmi s2 o2 ib2 vdd 0 ota
vz2    y2 o2 dc 0 ac 1
rf2    y2 s2 1g
rg2    s2 0  1g
xsc2   vcm vcm y2 s2 vcmi vcm hi lo hi lo lo hi lo hi vdd 0 integ2_sc
cw2    y2 0 20f

xota3  vcmi s3 o3 ib3 vdd 0 ota
vz3    y3 o3 dc 0 ac 1
rf3    y3 s3 1g
rg3    s3 0  1g
xsc3   vcm y3 s3 vcmi vcm lo hi lo hi hi lo hi lo vdd 0 integ3_sc
cw3    y3 0 20f

.nodeset v(y1)={vcm} v(y2)={vcm} v(y3)={vcm} v(s1)={vcm/2} v(s2)={vcm/2} v(s3)={vcm/2}

.control
set num_threads=1
ac lin 1 0.1 0.1
let gain1 = -real(v(o1)/v(s1))
let gain2 = -real(v(o2)/v(s2))
let gain3 = -real(v(o3)/v(s3))
echo "fit: gains $&gain1 $&gain2 $&gain3"
.endc
.end
