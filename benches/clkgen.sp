* clkgen : non-overlap, lead, edges and supply current of the clock generator
* ============================================================================
* clkgen.sp : clock generator testbench
* ============================================================================
.param vdd=1.2 vcm=0.6 vtrim=0.9
.param period=10u edge=2n

* ---- supplies
* The input buffer has its own supply, so vdd carries the generator alone.
* Both ramp up from zero because the operating point of the cross-coupled
* phases does not converge at every corner.
vdd vdd 0 dc {vdd} pwl(0 0 0.2u {vdd})
vdrv vdrv 0 dc {vdd} pwl(0 0 0.2u {vdd})

* ---- clock source through a kit buffer
vclk clk_src 0 pulse(0 {vdd} 1u {edge} {edge} {period/2 - edge} {period})
xdrv clk clk_src vdrv 0 sg13g2_buf_2
cwire_clk clk 0 20f

* ---- device under test, switch gates and wire on every output
xdut clk p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 clkgen
cload1 p1   0 0.32p
cload2 p1b  0 0.32p
cload3 p1d  0 0.32p
cload4 p1db 0 0.32p
cload5 p2   0 0.32p
cload6 p2b  0 0.32p
cload7 p2d  0 0.32p
cload8 p2db 0 0.32p

.control
set num_threads=1
save p1 p1b p1d p1db p2 p2b p2d p2db vdd#branch
tran 0.1n 30u 0 1n

let half = @vdd[dc] / 2
let low = 0.1 * @vdd[dc]
let high = 0.9 * @vdd[dc]

* ============================================================================
* Phase edges of the second period at half supply
* ============================================================================
* CLK rises at 11 us: phase 2 ends, phase 1 starts
meas tran p2_off_a   when v(p2)=$&half   fall=1 td=10u > /dev/null
meas tran p2b_off_a  when v(p2b)=$&half  rise=1 td=10u > /dev/null
meas tran p2d_off_a  when v(p2d)=$&half  fall=1 td=10u > /dev/null
meas tran p2db_off_a when v(p2db)=$&half rise=1 td=10u > /dev/null
meas tran p1_on_a    when v(p1)=$&half   rise=1 td=10u > /dev/null
meas tran p1b_on_a   when v(p1b)=$&half  fall=1 td=10u > /dev/null
meas tran p1d_on_a   when v(p1d)=$&half  rise=1 td=10u > /dev/null
meas tran p1db_on_a  when v(p1db)=$&half fall=1 td=10u > /dev/null

* CLK falls at 16 us: phase 1 ends, phase 2 starts
meas tran p1_off_b   when v(p1)=$&half   fall=1 td=15u > /dev/null
meas tran p1b_off_b  when v(p1b)=$&half  rise=1 td=15u > /dev/null
meas tran p1d_off_b  when v(p1d)=$&half  fall=1 td=15u > /dev/null
meas tran p1db_off_b when v(p1db)=$&half rise=1 td=15u > /dev/null
meas tran p2_on_b    when v(p2)=$&half   rise=1 td=15u > /dev/null
meas tran p2b_on_b   when v(p2b)=$&half  fall=1 td=15u > /dev/null
meas tran p2d_on_b   when v(p2d)=$&half  rise=1 td=15u > /dev/null
meas tran p2db_on_b  when v(p2db)=$&half fall=1 td=15u > /dev/null

* ---- non-overlap: first signal on, less last signal off
let last_off_a = max(max(p2_off_a, p2b_off_a), max(p2d_off_a, p2db_off_a))
let first_on_a = min(min(p1_on_a, p1b_on_a), min(p1d_on_a, p1db_on_a))
let last_off_b = max(max(p1_off_b, p1b_off_b), max(p1d_off_b, p1db_off_b))
let first_on_b = min(min(p2_on_b, p2b_on_b), min(p2d_on_b, p2db_on_b))
let nonoverlap_ns = min(first_on_a - last_off_a, first_on_b - last_off_b) * 1e9

* ---- lead of each early signal over its delayed one as they turn off
let lead_1 = min(p1d_off_b - p1_off_b, p1db_off_b - p1b_off_b)
let lead_2 = min(p2d_off_a - p2_off_a, p2db_off_a - p2b_off_a)
let lead_ns = min(lead_1, lead_2) * 1e9

* ============================================================================
* Output edges, 10 to 90 %
* ============================================================================
let edge_ns = 0
foreach node p1 p1b p1d p1db p2 p2b p2d p2db
  meas tran rise_time trig v($node) val=$&low rise=1 td=10u targ v($node) val=$&high rise=1 td=10u > /dev/null
  meas tran fall_time trig v($node) val=$&high fall=1 td=10u targ v($node) val=$&low fall=1 td=10u > /dev/null
  let edge_ns = max(edge_ns, max(rise_time, fall_time) * 1e9)
  unlet rise_time fall_time
end

* ============================================================================
* Supply current over two whole periods
* ============================================================================
meas tran idd_avg avg vdd#branch from=10u to=30u > /dev/null
let idd_ua = -idd_avg * 1e6

print nonoverlap_ns lead_ns edge_ns idd_ua
.endc
.end
