* comp_offset : comparator offset alone, for the mismatch seeds
* ============================================================================
* comp_offset.sp : comparator offset by bisection
* ============================================================================
.param vdd=1.2 vcm=0.6 vtrim=0.9
.param vpre=0 vdiff=0

.include comp.inc

* ---- truncation error
* The configuration's trtol of 20 lost seeds at tt to a 'timestep too small'
* at node inp near the strobe, two of 30 on the extracted cell and one of 30
* on the schematic (signoff sim signoff/core.toml comp_offset --corner tt,
* with and without --schematic, 2026-12-24). The default of 7 ran them all.
.option trtol=7

.control
set num_threads=1
save v(inp) v(inn) v(clk) v(q) v(qb)

* ---- offset by bisection
* The offset is INP minus INN at the trip point. One strobe a run and 10
* halvings of +-20 mV find it to 40 uV, fine enough for a sigma of 0.6 mV.
* Q high moves the upper bound down. The latch holds its decision, so each
* run ends 0.2 us after the strobe. A 10 ns step ceiling instead of 1 ns
* costs a third of the time, moves the offset by 10 uV, and got one
* seed at tt past a 'timestep too small' at the strobe.
let lo = -20e-3
let hi = 20e-3
let step = 0
while step lt 10
  let mid = (lo + hi)/2
  alterparam vpre = $&mid
  alterparam vdiff = $&mid
  reset
  tran 1n 1.2u 0 10n
  let last = length(time) - 1
  if time[last] lt 1.19e-6
    echo "error: a search run stopped early"
    quit 1
  end
  if v(q)[last] gt v(qb)[last]
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let step = step + 1
end
let trip = (lo + hi)/2
if abs(trip) gt 19.9e-3
  echo "error: the trip point lies outside the search range"
  quit 1
end

let offset_mv = trip*1e3
print offset_mv
.endc
.end
