* corlap trimbits: whole filter at each single trim bit, both signs
.param vdd=1.2 vcm=0.6 vtrim=0.9
.include ../cells/corlap.spice
.include filter.inc
.include pins.inc

* input held at VCM
vsigdc  src  0  pwl(0 0 {tramp} {vcm})

* code windows
* zero, then +1, +2, +4, +8, +16, -1, -2, -4, -8, -16, ordered so that
* each step is small; each window outlasts its step's decay to 0.02 mV.
* Each change lands in the middle of a phase 1.
vcode5  code5  0  pwl(0 0 894.500u 0 894.502u {vdd})
vcode4  code4  0  pwl(0 0 724.500u 0 724.502u {vdd} 894.500u {vdd} 894.502u 0 1504.500u 0 1504.502u {vdd})
vcode3  code3  0  pwl(0 0 574.500u 0 574.502u {vdd} 724.500u {vdd} 724.502u 0 1354.500u 0 1354.502u {vdd} 1504.500u {vdd} 1504.502u 0)
vcode2  code2  0  pwl(0 0 444.500u 0 444.502u {vdd} 574.500u {vdd} 574.502u 0 1224.500u 0 1224.502u {vdd} 1354.500u {vdd} 1354.502u 0)
vcode1  code1  0  pwl(0 0 324.500u 0 324.502u {vdd} 444.500u {vdd} 444.502u 0 1104.500u 0 1104.502u {vdd} 1224.500u {vdd} 1224.502u 0)
vcode0  code0  0  pwl(0 0 204.500u 0 204.502u {vdd} 324.500u {vdd} 324.502u 0 894.500u 0 894.502u {vdd} 1104.500u {vdd} 1104.502u 0)
vcal    cal_in     0  0
vstr    strobe_in  0  0

.control
set num_threads=1
save v(vout) v(clk) v(vcm) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 100n 1672u
wrdata trimbits.txt v(vout) v(clk) v(vcm) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
