* ============================================================================
* filter.inc : whole-filter bench surroundings
* ============================================================================
.param tclk=2u tramp=0.5u

* supplies
* VDD feeds the filter alone, so its current is the filter's; the bench's own
* logic drivers sit on VDDL. Supplies and references ramp up from zero, since
* the cross-coupled clock phases have no operating point to start from.
vdd     vdd        0  pwl(0 0 {tramp} {vdd})
vddl    vddl       0  pwl(0 0 {tramp} {vdd})

* references, 100 ohm sources
vcmref  vcm_src    0  pwl(0 0 {tramp} {vcm})
rcm     vcm_src    vcm    100
vtrref  vtrim_src  0  pwl(0 0 {tramp} {vtrim})
rtrim   vtrim_src  vtrim  100

* input, 1 kohm source (decks drive src)
rin     src  vin  1k

* clock, 2 ns edges through a kit buffer
vclk    clk_src  0  pulse(0 {vdd} {tclk} 2n 2n {5u-2n} 10u)
xclkbuf clk  clk_src  vddl  0  sg13g2_buf_2

* filter
xdut    vin vout vcm vtrim clk cmp trim5 trim4 trim3 trim2 trim1 trim0 cal strobe vdd 0  corlap

* next stage and pin wires
cnext   vout    0  2p
cwin    vin     0  20f
cwclk   clk     0  20f
cwcmp   cmp     0  20f
cwcal   cal     0  20f
cwstr   strobe  0  20f
cwcm    vcm     0  20f
cwtr    vtrim   0  20f
cwt5    trim5   0  20f
cwt4    trim4   0  20f
cwt3    trim3   0  20f
cwt2    trim2   0  20f
cwt1    trim1   0  20f
cwt0    trim0   0  20f
