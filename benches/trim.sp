* corlap trim: whole filter at code zero, full range and single bits
.param vdd=1.2 vcm=0.6 vtrim=0.9
.include ../cells/corlap.spice
.include filter.inc

* input held at VCM
vsigdc  src  0  {vcm}

* code windows
* zero 25 periods, +31 20, -31 25, then +-16, +-8, +-4, +-2, +-1 for 15 each;
* each change lands in the middle of a phase 1.
vcode5  code5  0  pwl(0 0 453.500u 0 453.502u {vdd} 703.500u {vdd} 703.502u 0 853.500u 0 853.502u {vdd} 1003.500u {vdd} 1003.502u 0 1153.500u 0 1153.502u {vdd} 1303.500u {vdd} 1303.502u 0 1453.500u 0 1453.502u {vdd} 1603.500u {vdd} 1603.502u 0 1753.500u 0 1753.502u {vdd} 1903.500u {vdd} 1903.502u 0 2053.500u 0 2053.502u {vdd})
vcode4  code4  0  pwl(0 0 253.500u 0 253.502u {vdd} 1003.500u {vdd} 1003.502u 0)
vcode3  code3  0  pwl(0 0 253.500u 0 253.502u {vdd} 703.500u {vdd} 703.502u 0 1003.500u 0 1003.502u {vdd} 1303.500u {vdd} 1303.502u 0)
vcode2  code2  0  pwl(0 0 253.500u 0 253.502u {vdd} 703.500u {vdd} 703.502u 0 1303.500u 0 1303.502u {vdd} 1603.500u {vdd} 1603.502u 0)
vcode1  code1  0  pwl(0 0 253.500u 0 253.502u {vdd} 703.500u {vdd} 703.502u 0 1603.500u 0 1603.502u {vdd} 1903.500u {vdd} 1903.502u 0)
vcode0  code0  0  pwl(0 0 253.500u 0 253.502u {vdd} 703.500u {vdd} 703.502u 0 1903.500u 0 1903.502u {vdd})
vcal    cal_in     0  0
vstr    strobe_in  0  0

.control
set num_threads=1
save v(vout) v(clk) v(vcm) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 100n 2200u
wrdata trim.txt v(vout) v(clk) v(vcm) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
