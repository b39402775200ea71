* cal_loop : comparator and co-simulated calsar closing the trim loop
* ============================================================================
* cal_loop.sp : calibration loop around a modelled filter output
* ============================================================================
.param vdd=1.2 vcm=0.6 vtrim=0.9
.param offset=20m
.include cosim.inc

* The supply ramps up from zero as at power-up. Started at full supply, the
* operating point failed at the slow corner with the XOR cells driven from
* the co-simulated logic.
vdd vdd 0 pwl(0 0 2u {vdd})

* ---- modelled filter output
* INP is VCM plus the offset plus the trim code times one unit, through a
* 20 kohm Thevenin source. The resistors scale with the supply, so the unit
* is 1.14 mV at every corner, and they are high enough that the output
* resistance of the cells moves INP by under 0.1 mV. A linear network cannot
* change the sign of the bits, so each bit passes through an XOR with the
* sign, and the inverted sign adds back the constant 31 units that this
* takes away.
.param unit=1.14m rtot=20k
.param runit={vdd*rtot/unit}
.param rbase={1/(1/rtot - 62/runit)}
.param vbase={(vcm + offset - 31*unit)*rbase/rtot}
vbase base 0 {vbase}
rbase base inp {rbase}
xx4  x4   trim4 trim5 vdd 0 sg13g2_xor2_1
xx3  x3   trim3 trim5 vdd 0 sg13g2_xor2_1
xx2  x2   trim2 trim5 vdd 0 sg13g2_xor2_1
xx1  x1   trim1 trim5 vdd 0 sg13g2_xor2_1
xx0  x0   trim0 trim5 vdd 0 sg13g2_xor2_1
xinv sgnb trim5       vdd 0 sg13g2_inv_1
r4   x4   inp {runit/16}
r3   x3   inp {runit/8}
r2   x2   inp {runit/4}
r1   x1   inp {runit/2}
r0   x0   inp {runit}
rsgn sgnb inp {runit/31}
cout inp  0   2p

* ---- reference
vref ref 0 {vcm}
rref ref inn 100

* ---- clock and reset
* The clock is high in phase 1. Reset is released in the middle of a low
* phase, so rising edge 1 follows half a cycle later.
vclk  clkin 0 pulse(0 {vdd} 1u 2n 2n {5u-2n} 10u)
xclk  clk clkin vdd 0 sg13g2_buf_2
vrst  rstn 0 pwl(0 0 8.5u 0 8.502u {vdd})

* ---- comparator and logic
xcomp   inp inn strobe cmp cmpb vdd 0 comp
xcalsar clk rstn cmp trim0 trim1 trim2 trim3 trim4 trim5 cal strobe done
+ vdd 0 calsar_cosim

* ---- wire loads between blocks
cwinp inp    0 20f
cwinn inn    0 20f
cwstb strobe 0 20f
cwcmp cmp    0 20f
cwcmb cmpb   0 20f
cwclk clk    0 20f

.control
set num_threads=1
save v(inp) v(inn) v(rstn) v(done) v(trim5) v(trim4) v(trim3) v(trim2)
+ v(trim1) v(trim0)
tran 100n 960u

let half = vecmax(v(rstn))/2
let trelease = -1
let tdone = -1
meas tran trelease when v(rstn)=$&half rise=1 > /dev/null
meas tran tdone when v(done)=$&half rise=1 > /dev/null
if trelease lt 0 or tdone lt trelease
  echo "error: calibration did not finish"
  quit 1
end

* code and residual from the last point, well after done
let last = length(time) - 1
let magnitude = 16*(v(trim4)[last] gt half) + 8*(v(trim3)[last] gt half)
+ + 4*(v(trim2)[last] gt half) + 2*(v(trim1)[last] gt half)
+ + (v(trim0)[last] gt half)
let code = magnitude*(1 - 2*(v(trim5)[last] gt half))
let residual_mv = (v(inp)[last] - v(inn)[last])*1e3
let cal_cycles = (tdone - trelease)/10e-6
print code residual_mv cal_cycles
.endc
.end
