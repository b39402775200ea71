* corlap tones: whole filter at code zero, tones at 1, 5 and 30 kHz
.param vdd=1.2 vcm=0.6 vtrim=0.9
.param amp=0.08
.include ../cells/corlap.spice
.include filter.inc
.include pins.inc

* tones around VCM
* The input rides on its own copy of VCM, so that the filter's reference
* current does not reach it.
vsigdc  sig0  0     pwl(0 0 {tramp} {vcm})
vtone1  sig1  sig0  sin(0 {amp} 1k)
vtone5  sig5  sig1  sin(0 {amp} 5k)
vtone30 src   sig5  sin(0 {amp} 30k)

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
* reltol 3e-4 instead of 1e-4 costs 12 % less. The tone figures moved by
* under 0.002 dB with it, while the THD and trim records need 1e-4.
option reltol=3e-4
* The trapezoidal rule slightly damped, as in the trim record: the plain
* rule stopped at fast on 'timestep too small' 15 ns after a clock edge, and
* xmu 0.45 did at 252 us with the OTA of 5 pF Cc.
option xmu=0.4
* Twelve digits, since the default eight cannot tell apart time steps of
* under 10 ps after 1 ms.
set numdgt=12
save v(vout) v(clk) v(src)
tran 100n 0.71m
wrdata tones.txt v(vout) v(clk) v(src)
.endc
.end
