* corlap thd: whole filter, 5 kHz at 300 mVpp output
.param vdd=1.2 vcm=0.6 vtrim=0.9
* 150 mV peak at the output through the 0.985 gain at 5 kHz
.param amp=0.1523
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
* Twelve digits, since the default eight cannot tell apart time steps of
* under 10 ps after 1 ms.
set numdgt=12
save v(vout) v(clk)
tran 100n 0.56m
wrdata thd.txt v(vout) v(clk)
.endc
.end
