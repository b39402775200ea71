* startup : bias start-up from fast and slow supply ramps
* ============================================================================
* startup.sp : bias start-up testbench, 1 us and 100 us ramps
* ============================================================================
.param vdd=1.2 vcm=0.6 vtrim=0.9
.param fast_ramp=1u slow_ramp=100u

* ============================================================================
* Copy with the 1 us ramp
* ============================================================================
vdd vdd 0 dc {vdd} pwl(0 0 {fast_ramp} {vdd})
vcm_fast cm_src_fast 0 dc {vcm} pwl(0 0 {fast_ramp} {vcm})
rcm_fast cm_src_fast vcm_fast 100
xfast ib1b_fast ib2_fast ib3_fast vcm_fast vcmi_fast vdd 0 bias

* the three OTAs as followers at VCMI, the first probed in its bias line
vprobe_fast ib1_fast ib1b_fast 0
xota1_fast vcmi_fast out1_fast out1_fast ib1_fast vdd 0 ota
xota2_fast vcmi_fast out2_fast out2_fast ib2_fast vdd 0 ota
xota3_fast vcmi_fast out3_fast out3_fast ib3_fast vdd 0 ota
cout1_fast out1_fast 0 2p
cout2_fast out2_fast 0 2p
cout3_fast out3_fast 0 2p

cwire1_fast ib1_fast  0 20f
cwire2_fast ib2_fast  0 20f
cwire3_fast ib3_fast  0 20f
cwire4_fast vcmi_fast 0 20f
cwire5_fast vcm_fast  0 20f

* ============================================================================
* Copy with the 100 us ramp
* ============================================================================
vdd_slow vdd_slow 0 dc {vdd} pwl(0 0 {slow_ramp} {vdd})
vcm_slow cm_src_slow 0 dc {vcm} pwl(0 0 {slow_ramp} {vcm})
rcm_slow cm_src_slow vcm_slow 100
xslow ib1b_slow ib2_slow ib3_slow vcm_slow vcmi_slow vdd_slow 0 bias

* the three OTAs as followers at VCMI, the first probed in its bias line
vprobe_slow ib1_slow ib1b_slow 0
xota1_slow vcmi_slow out1_slow out1_slow ib1_slow vdd_slow 0 ota
xota2_slow vcmi_slow out2_slow out2_slow ib2_slow vdd_slow 0 ota
xota3_slow vcmi_slow out3_slow out3_slow ib3_slow vdd_slow 0 ota
cout1_slow out1_slow 0 2p
cout2_slow out2_slow 0 2p
cout3_slow out3_slow 0 2p

cwire1_slow ib1_slow  0 20f
cwire2_slow ib2_slow  0 20f
cwire3_slow ib3_slow  0 20f
cwire4_slow vcmi_slow 0 20f
cwire5_slow vcm_slow  0 20f

.control
set num_threads=1
save vprobe_fast#branch vprobe_slow#branch vcmi_fast vcm_fast vcmi_slow vcm_slow
tran 20n 160u 0 100n

* ---- settled levels over the last 5 us, 60 us or more after each ramp
meas tran ib_fast  avg vprobe_fast#branch from=155u to=160u > /dev/null
meas tran ib_slow  avg vprobe_slow#branch from=155u to=160u > /dev/null
meas tran vcmi_end_fast avg vcmi_fast from=155u to=160u > /dev/null
meas tran vcm_end_fast  avg vcm_fast  from=155u to=160u > /dev/null
meas tran vcmi_end_slow avg vcmi_slow from=155u to=160u > /dev/null
meas tran vcm_end_slow  avg vcm_slow  from=155u to=160u > /dev/null

let ib_ua = ib_fast * 1e6
let ib_slow_ua = ib_slow * 1e6
let error_fast = vcmi_end_fast - vcm_end_fast / 2
let error_slow = vcmi_end_slow - vcm_end_slow / 2
if abs(error_fast) > abs(error_slow)
  let vcmi_err_mv = error_fast * 1000
else
  let vcmi_err_mv = error_slow * 1000
end
print ib_ua ib_slow_ua vcmi_err_mv

* ---- windows of a running bias
* The typical settled current is that of this bench at tt (2.000 uA). A dead
* or half-started bias reads leakage, and its start time would mean nothing.
let ib_typical = 2.000e-6
let alive = 1
if ib_fast < 0.5 * ib_typical
  echo startup: the 1 us ramp settles under half the typical current and no start time is printed
  let alive = 0
end
if ib_fast > 2 * ib_typical
  echo startup: the 1 us ramp settles over twice the typical current and no start time is printed
  let alive = 0
end
if ib_slow < 0.5 * ib_typical
  echo startup: the 100 us ramp settles under half the typical current and no start time is printed
  let alive = 0
end
if ib_slow > 2 * ib_typical
  echo startup: the 100 us ramp settles over twice the typical current and no start time is printed
  let alive = 0
end
if abs(ib_fast - ib_slow) > 0.05 * abs(ib_fast)
  echo startup: the two ramps settle more than 5 % apart and no start time is printed
  let alive = 0
end
if abs(error_fast) > 0.01
  echo startup: VCMI after the 1 us ramp is more than 10 mV off VCM/2 and no start time is printed
  let alive = 0
end
if abs(error_slow) > 0.01
  echo startup: VCMI after the 100 us ramp is more than 10 mV off VCM/2 and no start time is printed
  let alive = 0
end

* ---- last rise through 90 %, counted from the end of each ramp
if alive > 0
  let level_fast = 0.9 * ib_fast
  let level_slow = 0.9 * ib_slow
  meas tran cross_fast when vprobe_fast#branch=$&level_fast rise=last > /dev/null
  meas tran cross_slow when vprobe_slow#branch=$&level_slow rise=last > /dev/null
  let start_fast = max(cross_fast - 1u, 0)
  let start_slow = max(cross_slow - 100u, 0)
  let t_start_us = max(start_fast, start_slow) * 1e6
  print t_start_us
end
.endc
.end
