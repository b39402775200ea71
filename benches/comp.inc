* ============================================================================
* comp.inc : comparator under test, its source and clock
* ============================================================================
vdd vdd 0 {vdd}

* ---- inputs
* INP is the filter output, an OTA in feedback seen as 5 kohm into 2 pF. The
* differential input steps from vpre to vdiff between the two strobes.
vout  src 0 pwl(0 {vcm+vpre} 7u {vcm+vpre} 7.1u {vcm+vdiff})
rout  src inp 5k
cout  inp 0   2p
vref  ref 0 {vcm}
rref  ref inn 100

* ---- clock through a standard cell
* strobes at 1 us and 11 us, each 5 us long as in the filter
vclk  clkin 0 pulse(0 {vdd} 1u 2n 2n 5u 10u)
xbuf  clk clkin vdd 0 sg13g2_buf_2

* ---- device under test
xdut  inp inn clk q qb vdd 0 comp
xload qload q vdd 0 sg13g2_buf_2

* ---- starting state
* The operating point otherwise leaves the SR latch metastable, and its
* resolution in the first nanoseconds stopped one slow-corner run with a
* timestep too small.
.nodeset v(q)=0 v(qb)=1

* ---- wire loads between blocks
cwinp inp 0 20f
cwinn inn 0 20f
cwclk clk 0 20f
cwq   q   0 20f
cwqb  qb  0 20f
