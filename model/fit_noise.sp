* corlap fit noise: OTA and VCMI noise of the held loops, for the decision noise
* ============================================================================
* fit_noise.sp : held-loop and VCMI noise in two runs
* ============================================================================
* model/fit.py runs this deck after the corner's header and netlist.
.include ../benches/loops.inc

* ---- VCMI loads, as in the noise testbench
xtp11   vcmib1 0 c1in
xtp12   vcmib1 0 c12
xtp13   vcmib1 0 c1d
xtp14   vcmib1 0 c32
xtp15   vcmib1 0 c3d
ctp16   vcmib1 0 67f
xtp21   vcmib2 0 c21
xtp22   vcmib2 0 c23

* ---- sum of the held loops
* The loops share no node but ideal sources, so each OTA reaches only its own
* output, and one run at the sum lists every OTA's noise as the run of its
* own loop would.
bsum    ysum 0 v=v(y1i)+v(y1h)+v(y2i)+v(y2h)+v(y3i)+v(y3h)

* ---- starting point of the comparators, CLK low
* Without it the idle latches send every operating point into dynamic gmin
* stepping, which then takes most of the deck's time. A few mismatch samples
* still step, since the output latch has no preferred state with both of its
* inputs idle. model/fit.py adds the bias blocks' points.
.nodeset v(xcmp3i.d1)={vdd} v(xcmp3i.d2)=0 v(xcmp3i.d3)={vdd} v(xcmp3i.clkd)=0 v(xcmp3i.t1)={vdd}
.nodeset v(xcmp3i.track)={vdd} v(xcmp3i.hold)=0 v(xcmp3i.fireb)={vdd} v(xcmp3i.rstb)={vdd} v(xcmp3i.endb)={vdd}
.nodeset v(xcmp3i.e1)={vdd} v(xcmp3i.e2)=0 v(xcmp3i.e3)={vdd} v(xcmp3i.e4)=0 v(xcmp3i.e5)={vdd} v(xcmp3i.e6)=0
.nodeset v(xcmp3i.f2)=0 v(xcmp3i.g1)=0 v(xcmp3i.gp)={vcm} v(xcmp3i.gn)={vcm} v(xcmp3i.tail)=0
.nodeset v(xcmp3i.dp)=0 v(xcmp3i.dn)=0 v(xcmp3i.xp)=0 v(xcmp3i.xn)=0 v(xcmp3i.sb)={vdd} v(xcmp3i.rb)={vdd}
.nodeset v(xcmp3i.q1)=0 v(xcmp3i.qb1)=0
.nodeset v(xcmp3h.d1)={vdd} v(xcmp3h.d2)=0 v(xcmp3h.d3)={vdd} v(xcmp3h.clkd)=0 v(xcmp3h.t1)={vdd}
.nodeset v(xcmp3h.track)={vdd} v(xcmp3h.hold)=0 v(xcmp3h.fireb)={vdd} v(xcmp3h.rstb)={vdd} v(xcmp3h.endb)={vdd}
.nodeset v(xcmp3h.e1)={vdd} v(xcmp3h.e2)=0 v(xcmp3h.e3)={vdd} v(xcmp3h.e4)=0 v(xcmp3h.e5)={vdd} v(xcmp3h.e6)=0
.nodeset v(xcmp3h.f2)=0 v(xcmp3h.g1)=0 v(xcmp3h.gp)={vcm} v(xcmp3h.gn)={vcm} v(xcmp3h.tail)=0
.nodeset v(xcmp3h.dp)=0 v(xcmp3h.dn)=0 v(xcmp3h.xp)=0 v(xcmp3h.xn)=0 v(xcmp3h.sb)={vdd} v(xcmp3h.rb)={vdd}
.nodeset v(xcmp3h.q1)=0 v(xcmp3h.qb1)=0

.option rshunt=1e12

.control
set num_threads=1

* ---- operating point
op
let out1i_v = v(y1i)
let out1h_v = v(y1h)
let out2i_v = v(y2i)
let out2h_v = v(y2h)
let out3i_v = v(y3i)
let out3h_v = v(y3h)
let vcmi1_v = v(vcmib1)
let vcmi2_v = v(vcmib2)
let vcm_v = v(vcm)
print out1i_v out1h_v out2i_v out2h_v out3i_v out3h_v
print vcmi1_v vcmi2_v vcm_v

* ---- noise of the loops, and of the two VCMI copies against each other
* Each VCMI copy is driven by its own bias block alone, so the difference
* lists both copies' sources apart. Five points a decade keep each integral
* within 1 % of twenty.
noise v(ysum) vcm dec 5 100 1g 1
print all > noise_loops.txt
noise v(vcmib1,vcmib2) vcm dec 5 100 1g 1
print all > noise_vcmi.txt
.endc
.end
