* corlap trim: whole filter at code zero and the two full-range codes
.param vdd=1.2 vcm=0.6 vtrim=0.9
.include ../cells/corlap.spice
.include filter.inc
.include pins.inc

* input held at VCM
vsigdc  src  0  pwl(0 0 {tramp} {vcm})

* code windows
* zero for 20 periods, +31 for 19, then -31 for 23; each window outlasts
* its step's decay to 0.05 mV at the slowest pole, 0.70 a period.
* Each change lands in the middle of a phase 1.
vcode5  code5  0  pwl(0 0 394.500u 0 394.502u {vdd})
vcode4  code4  0  pwl(0 0 204.500u 0 204.502u {vdd})
vcode3  code3  0  pwl(0 0 204.500u 0 204.502u {vdd})
vcode2  code2  0  pwl(0 0 204.500u 0 204.502u {vdd})
vcode1  code1  0  pwl(0 0 204.500u 0 204.502u {vdd})
vcode0  code0  0  pwl(0 0 204.500u 0 204.502u {vdd})
vcal    cal_in     0  0
vstr    strobe_in  0  0

.control
set num_threads=1
save v(vout) v(clk) v(vcm) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 100n 622u
wrdata trim.txt v(vout) v(clk) v(vcm) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
