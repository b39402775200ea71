* corlap power: supply power of the filter while filtering
.param vdd=1.2 vcm=0.6 vtrim=0.9
.param amp=0.1
.include ../cells/corlap.spice
.include filter.inc
.include pins.inc

* tone around VCM
vsigdc  sig0  0     pwl(0 0 {tramp} {vcm})
vtone5  src   sig0  sin(0 {amp} 5k)

* code zero, filter running
vc5     code5      0  0
vc4     code4      0  0
vc3     code3      0  0
vc2     code2      0  0
vc1     code1      0  0
vc0     code0      0  0
vcal    cal_in     0  0
vstr    strobe_in  0  0

.control
set num_threads=1
* reltol 3e-4 instead of 1e-4 costs 12 % less and left the power at
* 102.34 uW at tt. The THD and trim records need 1e-4.
option reltol=3e-4
save i(vdd) v(vdd) v(vout)
tran 100n 302u

* average over twenty whole periods after ten of settling
meas tran idd_avg avg i(vdd) from=102u to=302u > /dev/null
meas tran vdd_avg avg v(vdd) from=102u to=302u > /dev/null
let p_uw = -idd_avg * vdd_avg * 1e6
* A dead or idle filter draws little: the power is withheld unless the output
* carries the tone, 0.2 Vpp through the passband gain, at half of it or more.
meas tran vout_pp pp v(vout) from=102u to=302u > /dev/null
if vout_pp > 0.1
  print p_uw
else
  echo "power: the output swings $&vout_pp V, not the 0.2 Vpp of a working filter"
end
.endc
.end
