* core stab: loop gain of OTA 1 in the drawn first integrator, integrating and holding
.param vdd=1.2 vcm=0.6 vtrim=0.9
* The drawn cells (ota, integ1_sc) come from the sign-off's cell list. The
* deck carries its own copies of the blocks around them, so that OTA 1 sees
* its whole load: integrator 2's V1 branch and the trim array in both phases.
.include ../cells/caps.spice
.include ../cells/tg.spice
.include ../cells/bias.spice
.include ../cells/trim.spice
.include ../cells/integ2.spice

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vdd    vdd   0  {vdd}
vhi    hi    0  {vdd}
vlo    lo    0  0
vcm    vcm   0  {vcm} ac 0
vcmi   vcmi  0  {vcm/2}
vtrim  vtrim 0  {vtrim}

* starting point of the operating point, as in the filter's stab bench
.nodeset v(y1i)={vcm} v(y1h)={vcm} v(s1i)={vcm/2} v(s1h)={vcm/2}

* bias, one block for each phase
xbias1 ib1i ib2i ib3i vcm vcmib1 vdd 0 bias
xbias2 ib1h ib2h ib3h vcm vcmib2 vdd 0 bias
cbias1 vcmib1 0 20f
cbias2 vcmib2 0 20f

* ----------------------------------------------------------------------------
* OTA 1 integrating, phase 2
* ----------------------------------------------------------------------------
* The output is broken at y1x/o1x by vz1x (voltage) and iz1x (current);
* 10 Mohm from OUT to the summing node and on to VSS sets OUT at 2 VCMI.
xota1i  vcmi s1i o1i ib1i vdd 0 ota
vz1i    y1i o1i dc 0 ac 0
iz1i    0 y1i dc 0 ac 0
rf1i    y1i s1i 10meg
rg1i    s1i 0 10meg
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
rf1h    y1h s1h 10meg
rg1h    s1h 0 10meg
cw1h    y1h 0 20f
rin1h   in1h vcm 1k
xsc1h   in1h vcm y1h s1h lo vcmi vcm hi lo hi lo lo hi lo hi vdd 0 integ1_sc
xtrim1h s1h vcmi vtrim lo lo lo lo lo lo hi lo hi lo lo hi lo hi vdd 0 trim
xnext1h y1h vcm vcm vcmi vcmi vcm hi lo hi lo lo hi lo hi vdd 0 integ2_sc

.control
set num_threads=1
op

* voltage injection
alter vz1i acmag=1
alter vz1h acmag=1
ac dec 50 1k 1g

* current injection
alter vz1i acmag=0
alter iz1i acmag=1
alter vz1h acmag=0
alter iz1h acmag=1
ac dec 50 1k 1g

* Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv1i = -ac1.v(o1i) / ac1.v(y1i)
let io1i = -ac2.i(vz1i)
let ti1i = -io1i / (io1i + 1)
let t1i = (tv1i * ti1i - 1) / (tv1i + ti1i + 2)
let tdb1i = db(t1i)
let tph1i = cph(t1i) * 180 / pi
meas ac fc1i when tdb1i=0 fall=1 > /dev/null
meas ac ph1i find tph1i at=fc1i > /dev/null
let turns1i = floor(tph1i[0] / 360 + 0.5)
let pm1i = 180 + ph1i - 360 * turns1i
let fc1i_mhz = fc1i / 1e6
print fc1i_mhz
let tv1h = -ac1.v(o1h) / ac1.v(y1h)
let io1h = -ac2.i(vz1h)
let ti1h = -io1h / (io1h + 1)
let t1h = (tv1h * ti1h - 1) / (tv1h + ti1h + 2)
let tdb1h = db(t1h)
let tph1h = cph(t1h) * 180 / pi
meas ac fc1h when tdb1h=0 fall=1 > /dev/null
meas ac ph1h find tph1h at=fc1h > /dev/null
let turns1h = floor(tph1h[0] / 360 + 0.5)
let pm1h = 180 + ph1h - 360 * turns1h
let fc1h_mhz = fc1h / 1e6
print fc1h_mhz

* output levels, which must sit within 50 mV of VCM before a margin is read
let window = 0.05
let level_ok = 1
let out1i_v = op1.v(y1i)
print out1i_v
if abs(out1i_v - op1.v(vcm)) > window
  echo core stab: OTA 1 output integrating is off VCM by more than 50 mV and no margin is printed
  let level_ok = 0
end
let out1h_v = op1.v(y1h)
print out1h_v
if abs(out1h_v - op1.v(vcm)) > window
  echo core stab: OTA 1 output holding is off VCM by more than 50 mV and no margin is printed
  let level_ok = 0
end

if level_ok > 0
  let pm1i_deg = pm1i
  let pm1h_deg = pm1h
  print pm1i_deg pm1h_deg
  if pm1i < pm1h
    let pm1_deg = pm1i
  else
    let pm1_deg = pm1h
  end
  print pm1_deg
end
.endc
.end
