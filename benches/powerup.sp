* corlap powerup: whole circuit from a supply ramp, calsar co-simulated
.param vdd=1.2 vcm=0.6 vtrim=0.9
.include ../cells/corlap.spice
.include filter.inc
.include cosim.inc

* A slower ramp than the other benches, with the logic in reset until 20 us
* after the supply is up. The last .param wins.
.param tramp=10u trst=30u

* input held at VCM
vsigdc  src  0  pwl(0 0 {tramp} {vcm})

* power-on reset and the logic
vrst    rstn  0  pwl(0 0 {trst} 0 {trst+2n} {vdd})
xlogic  clk rstn cmp trim0 trim1 trim2 trim3 trim4 trim5 cal strobe done vddl 0  calsar_cosim
cwdone  done  0  20f

.control
set num_threads=1
* ngspice sets trtol to 1 for the whole circuit when it holds XSPICE
* devices, which doubles the time points at the clock edges. Putting it
* back with xtrtol stopped some records on 'timestep too small' at every
* setting tried, and the co-simulation cannot be run a second time in the
* same session to take a stopped record again. reltol 3e-4 instead of 1e-4
* costs 12 % less.
option reltol=3e-4
* Twelve digits, since the default eight cannot tell apart time steps of
* under 10 ps after 1 ms.
set numdgt=12
save v(vout) v(clk) v(vcm) v(rstn) v(done) v(strobe) v(cmp) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 100n 1.01m
wrdata powerup.txt v(vout) v(clk) v(vcm) v(rstn) v(done) v(strobe) v(cmp) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
