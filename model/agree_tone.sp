* corlap agree: whole filter, 5 kHz tone, for the model's agreement
* ============================================================================
* agree_tone.sp : transistor tone record of the agree bench
* ============================================================================
* model/agree.py puts the corner's header and netlist ahead of this deck.
.include ../cells/corlap.spice
.include ../benches/filter.inc
.include ../benches/pins.inc

* tone around VCM, the amplitude of each tone of the tones bench
vsigdc  sig0  0    pwl(0 0 {tramp} {vcm})
vtone5  src   sig0  sin(0 0.08 5k)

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
* The tone record's reltol, which moved its figures by under 0.002 dB
option reltol=3e-4
* and its slightly damped trapezoidal rule: the plain rule stopped at fast on
* 'timestep too small' 15 ns after a clock edge, as the tone record did.
option xmu=0.4
set numdgt=12
save v(vout) v(clk) v(src)
tran 100n 402u
wrdata agree.txt v(vout) v(clk) v(src)
.endc
.end
