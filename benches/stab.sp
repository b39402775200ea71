* corlap stab: loop gain of each OTA in its integrator, integrating and holding, and of the VCMI buffer
.param vdd=1.2 vcm=0.6 vtrim=0.9
* The output is broken at yK/oK by vzK (voltage) and izK (current injection);
* 10 Mohm from OUT to the summing node and on to VSS sets OUT at 2 VCMI. At
* 1 Gohm the gate current of the switches and the pair (0.5 nA at fast) would
* move OUT off VCM; 10 Mohm puts the zero near 4 kHz, far below crossover.
.include loops.inc
.include vcmi_loop.inc

* The extracted OTA's floating wiring nets lost the operating point at slow
* in gmin and source stepping. 1 Tohm from each node to ground, as in the
* noise deck, lets it converge.
.option rshunt=1e12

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
alter vqp1 acmag=1
alter vqp2 acmag=1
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
alter vqp1 acmag=0
alter iqp1 acmag=1
alter vqp2 acmag=0
alter iqp2 acmag=1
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
let tvp1 = -ac1.v(qp1) / ac1.v(vbp1)
let iop1 = -ac2.i(vqp1)
let tip1 = -iop1 / (iop1 + 1)
let tp1 = (tvp1 * tip1 - 1) / (tvp1 + tip1 + 2)
let tdbp1 = db(tp1)
let tphp1 = cph(tp1) * 180 / pi
meas ac fcp1 when tdbp1=0 fall=1 > /dev/null
meas ac php1 find tphp1 at=fcp1 > /dev/null
let turnsp1 = floor(tphp1[0] / 360 + 0.5)
let pmp1 = 180 + php1 - 360 * turnsp1
let fc_vcmi1_mhz = fcp1 / 1e6
print fc_vcmi1_mhz
let tvp2 = -ac1.v(qp2) / ac1.v(vbp2)
let iop2 = -ac2.i(vqp2)
let tip2 = -iop2 / (iop2 + 1)
let tp2 = (tvp2 * tip2 - 1) / (tvp2 + tip2 + 2)
let tdbp2 = db(tp2)
let tphp2 = cph(tp2) * 180 / pi
meas ac fcp2 when tdbp2=0 fall=1 > /dev/null
meas ac php2 find tphp2 at=fcp2 > /dev/null
let turnsp2 = floor(tphp2[0] / 360 + 0.5)
let pmp2 = 180 + php2 - 360 * turnsp2
let fc_vcmi2_mhz = fcp2 / 1e6
print fc_vcmi2_mhz

* output levels, which must sit within 50 mV of VCM before a margin is read
let window = 0.05
let level_ok = 1
let out1i_v = op1.v(y1i)
print out1i_v
if abs(out1i_v - op1.v(vcm)) > window
  echo stab: OTA 1 output integrating is off VCM by more than 50 mV and no margin is printed
  let level_ok = 0
end
let out1h_v = op1.v(y1h)
print out1h_v
if abs(out1h_v - op1.v(vcm)) > window
  echo stab: OTA 1 output holding is off VCM by more than 50 mV and no margin is printed
  let level_ok = 0
end
let out2i_v = op1.v(y2i)
print out2i_v
if abs(out2i_v - op1.v(vcm)) > window
  echo stab: OTA 2 output integrating is off VCM by more than 50 mV and no margin is printed
  let level_ok = 0
end
let out2h_v = op1.v(y2h)
print out2h_v
if abs(out2h_v - op1.v(vcm)) > window
  echo stab: OTA 2 output holding is off VCM by more than 50 mV and no margin is printed
  let level_ok = 0
end
let out3i_v = op1.v(y3i)
print out3i_v
if abs(out3i_v - op1.v(vcm)) > window
  echo stab: OTA 3 output integrating is off VCM by more than 50 mV and no margin is printed
  let level_ok = 0
end
let out3h_v = op1.v(y3h)
print out3h_v
if abs(out3h_v - op1.v(vcm)) > window
  echo stab: OTA 3 output holding is off VCM by more than 50 mV and no margin is printed
  let level_ok = 0
end

if level_ok > 0
  if pm1i < pm1h
    let pm1_deg = pm1i
  else
    let pm1_deg = pm1h
  end
  print pm1_deg
  if pm2i < pm2h
    let pm2_deg = pm2i
  else
    let pm2_deg = pm2h
  end
  print pm2_deg
  if pm3i < pm3h
    let pm3_deg = pm3i
  else
    let pm3_deg = pm3h
  end
  print pm3_deg
end

* VCMI, which must sit within 10 mV of VCM/2 in both phases
let vcmi_ok = 1
let vcmi1_v = op1.v(vbp1)
print vcmi1_v
if abs(vcmi1_v - op1.v(vcm) / 2) > 0.01
  echo stab: VCMI on its phase-1 load is off VCM/2 by more than 10 mV and no margin is printed
  let vcmi_ok = 0
end
let vcmi2_v = op1.v(vbp2)
print vcmi2_v
if abs(vcmi2_v - op1.v(vcm) / 2) > 0.01
  echo stab: VCMI on its phase-2 load is off VCM/2 by more than 10 mV and no margin is printed
  let vcmi_ok = 0
end
if vcmi_ok > 0
  let pm_vcmi1_deg = pmp1
  let pm_vcmi2_deg = pmp2
  print pm_vcmi1_deg pm_vcmi2_deg
  if pmp1 < pmp2
    let pm_vcmi_deg = pmp1
  else
    let pm_vcmi_deg = pmp2
  end
  print pm_vcmi_deg
end
.endc
.end
