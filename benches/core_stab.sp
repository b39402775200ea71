* core stab: loop gain of each OTA on its drawn integrator network, integrating and holding
.param vdd=1.2 vcm=0.6 vtrim=0.9
* The drawn cells (ota and the three networks) come from the sign-off's cell
* list. The deck carries its own copies of the blocks around them, so that
* each OTA sees its whole load as in the filter's stab bench.
.include ../cells/caps.spice
.include ../cells/tg.spice
.include ../cells/bias.spice
.include ../cells/trim.spice
.include ../cells/comp.spice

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

* ----------------------------------------------------------------------------
* OTA 2 integrating, phase 1
* ----------------------------------------------------------------------------
xota2i  vcmi s2i o2i ib2i vdd 0 ota
vz2i    y2i o2i dc 0 ac 0
iz2i    0 y2i dc 0 ac 0
rf2i    y2i s2i 10meg
rg2i    s2i 0 10meg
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
rf2h    y2h s2h 10meg
rg2h    s2h 0 10meg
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
rf3i    y3i s3i 10meg
rg3i    s3i 0 10meg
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
rf3h    y3h s3h 10meg
rg3h    s3h 0 10meg
cw3h    y3h 0 20f
xsc3h   vcm y3h s3h vcmi vcm hi lo hi lo lo hi lo hi vdd 0 integ3_sc
xnext3h vcm y3h vcm vcmi vcmi vcm hi lo hi lo lo hi lo hi vdd 0 integ2_sc
xcmp3h  y3h vcm lo q3h qb3h vdd 0 comp
cnext3h y3h 0 2p
cq3h    q3h 0 5f
cqb3h   qb3h 0 5f

.control
set num_threads=1
op

* voltage injection
alter vz1i acmag=1
alter vz1h acmag=1
alter vz2i acmag=1
alter vz2h acmag=1
alter vz3i acmag=1
alter vz3h acmag=1
ac dec 50 1k 1g

* current injection
alter vz1i acmag=0
alter iz1i acmag=1
alter vz1h acmag=0
alter iz1h acmag=1
alter vz2i acmag=0
alter iz2i acmag=1
alter vz2h acmag=0
alter iz2h acmag=1
alter vz3i acmag=0
alter iz3i acmag=1
alter vz3h acmag=0
alter iz3h acmag=1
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
let tv2i = -ac1.v(o2i) / ac1.v(y2i)
let io2i = -ac2.i(vz2i)
let ti2i = -io2i / (io2i + 1)
let t2i = (tv2i * ti2i - 1) / (tv2i + ti2i + 2)
let tdb2i = db(t2i)
let tph2i = cph(t2i) * 180 / pi
meas ac fc2i when tdb2i=0 fall=1 > /dev/null
meas ac ph2i find tph2i at=fc2i > /dev/null
let turns2i = floor(tph2i[0] / 360 + 0.5)
let pm2i = 180 + ph2i - 360 * turns2i
let fc2i_mhz = fc2i / 1e6
print fc2i_mhz
let tv2h = -ac1.v(o2h) / ac1.v(y2h)
let io2h = -ac2.i(vz2h)
let ti2h = -io2h / (io2h + 1)
let t2h = (tv2h * ti2h - 1) / (tv2h + ti2h + 2)
let tdb2h = db(t2h)
let tph2h = cph(t2h) * 180 / pi
meas ac fc2h when tdb2h=0 fall=1 > /dev/null
meas ac ph2h find tph2h at=fc2h > /dev/null
let turns2h = floor(tph2h[0] / 360 + 0.5)
let pm2h = 180 + ph2h - 360 * turns2h
let fc2h_mhz = fc2h / 1e6
print fc2h_mhz
let tv3i = -ac1.v(o3i) / ac1.v(y3i)
let io3i = -ac2.i(vz3i)
let ti3i = -io3i / (io3i + 1)
let t3i = (tv3i * ti3i - 1) / (tv3i + ti3i + 2)
let tdb3i = db(t3i)
let tph3i = cph(t3i) * 180 / pi
meas ac fc3i when tdb3i=0 fall=1 > /dev/null
meas ac ph3i find tph3i at=fc3i > /dev/null
let turns3i = floor(tph3i[0] / 360 + 0.5)
let pm3i = 180 + ph3i - 360 * turns3i
let fc3i_mhz = fc3i / 1e6
print fc3i_mhz
let tv3h = -ac1.v(o3h) / ac1.v(y3h)
let io3h = -ac2.i(vz3h)
let ti3h = -io3h / (io3h + 1)
let t3h = (tv3h * ti3h - 1) / (tv3h + ti3h + 2)
let tdb3h = db(t3h)
let tph3h = cph(t3h) * 180 / pi
meas ac fc3h when tdb3h=0 fall=1 > /dev/null
meas ac ph3h find tph3h at=fc3h > /dev/null
let turns3h = floor(tph3h[0] / 360 + 0.5)
let pm3h = 180 + ph3h - 360 * turns3h
let fc3h_mhz = fc3h / 1e6
print fc3h_mhz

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
let out2i_v = op1.v(y2i)
print out2i_v
if abs(out2i_v - op1.v(vcm)) > window
  echo core stab: OTA 2 output integrating is off VCM by more than 50 mV and no margin is printed
  let level_ok = 0
end
let out2h_v = op1.v(y2h)
print out2h_v
if abs(out2h_v - op1.v(vcm)) > window
  echo core stab: OTA 2 output holding is off VCM by more than 50 mV and no margin is printed
  let level_ok = 0
end
let out3i_v = op1.v(y3i)
print out3i_v
if abs(out3i_v - op1.v(vcm)) > window
  echo core stab: OTA 3 output integrating is off VCM by more than 50 mV and no margin is printed
  let level_ok = 0
end
let out3h_v = op1.v(y3h)
print out3h_v
if abs(out3h_v - op1.v(vcm)) > window
  echo core stab: OTA 3 output holding is off VCM by more than 50 mV and no margin is printed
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
  let pm2i_deg = pm2i
  let pm2h_deg = pm2h
  print pm2i_deg pm2h_deg
  if pm2i < pm2h
    let pm2_deg = pm2i
  else
    let pm2_deg = pm2h
  end
  print pm2_deg
  let pm3i_deg = pm3i
  let pm3h_deg = pm3h
  print pm3i_deg pm3h_deg
  if pm3i < pm3h
    let pm3_deg = pm3i
  else
    let pm3_deg = pm3h
  end
  print pm3_deg
end
.endc
.end
