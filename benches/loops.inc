* ============================================================================
* loops.inc : each OTA in its integrator, switches held
* ============================================================================
.include ../cells/caps.spice
.include ../cells/integ1.spice
.include ../cells/integ2.spice
.include ../cells/integ3.spice

* supplies and references
* Summing nodes of neighbouring integrators sit on ideal VCMI and their
* outputs on ideal VCM, which are AC grounds and keep the six loops apart.
vdd    vdd   0  {vdd}
vhi    hi    0  {vdd}
vlo    lo    0  0
vcm    vcm   0  {vcm} ac 0
vcmi   vcmi  0  {vcm/2}
vtrim  vtrim 0  {vtrim}

* starting point of the operating point
* The extracted OTA holds a node that only 1 Pohm ties down at DC (the body
* of its nulling resistor), and at slow the operating point then failed its
* gmin and source stepping. A nodeset of each output on VCM and each summing
* node on VCMI lets it converge to the same solution.
.nodeset v(y1i)={vcm} v(y1h)={vcm} v(y2i)={vcm} v(y2h)={vcm} v(y3i)={vcm} v(y3h)={vcm}
.nodeset v(s1i)={vcm/2} v(s1h)={vcm/2} v(s2i)={vcm/2} v(s2h)={vcm/2} v(s3i)={vcm/2} v(s3h)={vcm/2}

* bias, one block for each phase
xbias1 ib1i ib2i ib3i vcm vcmib1 vdd 0 bias
xbias2 ib1h ib2h ib3h vcm vcmib2 vdd 0 bias
cbias1 vcmib1 0 20f
cbias2 vcmib2 0 20f

* ----------------------------------------------------------------------------
* OTA 1 integrating, phase 2
* ----------------------------------------------------------------------------
xota1i  vcmi s1i o1i ib1i vdd 0 ota
vz1i    y1i o1i dc 0 ac 0
iz1i    0 y1i dc 0 ac 0
rf1i    y1i s1i 10meg noisy=0
rg1i    s1i 0 10meg noisy=0
cw1i    y1i 0 20f
rin1i   in1i vcm 1k
xsc1i   in1i vcm y1i s1i lo vcmi vcm lo hi lo hi hi lo hi lo vdd 0 integ1_sc
xtrim1i s1i vcmi vtrim lo lo lo lo lo lo lo hi lo hi hi lo hi lo vdd 0 trim
xnext1i y1i vcm vcm vcmi vcmi vcm lo hi lo hi hi lo hi lo vdd 0 integ2_sc

* ----------------------------------------------------------------------------
* OTA 1 holding, phase 1
* ----------------------------------------------------------------------------
xota1h  vcmi s1h o1h ib1h vdd 0 ota
vz1h    y1h o1h dc 0 ac 0
iz1h    0 y1h dc 0 ac 0
rf1h    y1h s1h 10meg noisy=0
rg1h    s1h 0 10meg noisy=0
cw1h    y1h 0 20f
rin1h   in1h vcm 1k
xsc1h   in1h vcm y1h s1h lo vcmi vcm hi lo hi lo lo hi lo hi vdd 0 integ1_sc
xtrim1h s1h vcmi vtrim lo lo lo lo lo lo hi lo hi lo lo hi lo hi vdd 0 trim
xnext1h y1h vcm vcm vcmi vcmi vcm hi lo hi lo lo hi lo hi vdd 0 integ2_sc

* ----------------------------------------------------------------------------
* OTA 2 integrating, phase 1
* ----------------------------------------------------------------------------
xota2i  vcmi s2i o2i ib2i vdd 0 ota
vz2i    y2i o2i dc 0 ac 0
iz2i    0 y2i dc 0 ac 0
rf2i    y2i s2i 10meg noisy=0
rg2i    s2i 0 10meg noisy=0
cw2i    y2i 0 20f
xsc2i   vcm vcm y2i s2i vcmi vcm hi lo hi lo lo hi lo hi vdd 0 integ2_sc
xld12i  vcm y2i vcm vcmi lo vcmi vcm hi lo hi lo lo hi lo hi vdd 0 integ1_sc
xld32i  y2i vcm vcmi vcmi vcm hi lo hi lo lo hi lo hi vdd 0 integ3_sc

* ----------------------------------------------------------------------------
* OTA 2 holding, phase 2
* ----------------------------------------------------------------------------
xota2h  vcmi s2h o2h ib2h vdd 0 ota
vz2h    y2h o2h dc 0 ac 0
iz2h    0 y2h dc 0 ac 0
rf2h    y2h s2h 10meg noisy=0
rg2h    s2h 0 10meg noisy=0
cw2h    y2h 0 20f
xsc2h   vcm vcm y2h s2h vcmi vcm lo hi lo hi hi lo hi lo vdd 0 integ2_sc
xld12h  vcm y2h vcm vcmi lo vcmi vcm lo hi lo hi hi lo hi lo vdd 0 integ1_sc
xld32h  y2h vcm vcmi vcmi vcm lo hi lo hi hi lo hi lo vdd 0 integ3_sc

* ----------------------------------------------------------------------------
* OTA 3 integrating, phase 2
* ----------------------------------------------------------------------------
xota3i  vcmi s3i o3i ib3i vdd 0 ota
vz3i    y3i o3i dc 0 ac 0
iz3i    0 y3i dc 0 ac 0
rf3i    y3i s3i 10meg noisy=0
rg3i    s3i 0 10meg noisy=0
cw3i    y3i 0 20f
xsc3i   vcm y3i s3i vcmi vcm lo hi lo hi hi lo hi lo vdd 0 integ3_sc
xnext3i vcm y3i vcm vcmi vcmi vcm lo hi lo hi hi lo hi lo vdd 0 integ2_sc
xcmp3i  y3i vcm lo q3i qb3i vdd 0 comp
cnext3i y3i 0 2p
cq3i    q3i 0 5f
cqb3i   qb3i 0 5f

* ----------------------------------------------------------------------------
* OTA 3 holding, phase 1
* ----------------------------------------------------------------------------
xota3h  vcmi s3h o3h ib3h vdd 0 ota
vz3h    y3h o3h dc 0 ac 0
iz3h    0 y3h dc 0 ac 0
rf3h    y3h s3h 10meg noisy=0
rg3h    s3h 0 10meg noisy=0
cw3h    y3h 0 20f
xsc3h   vcm y3h s3h vcmi vcm hi lo hi lo lo hi lo hi vdd 0 integ3_sc
xnext3h vcm y3h vcm vcmi vcmi vcm hi lo hi lo lo hi lo hi vdd 0 integ2_sc
xcmp3h  y3h vcm lo q3h qb3h vdd 0 comp
cnext3h y3h 0 2p
cq3h    q3h 0 5f
cqb3h   qb3h 0 5f
