* comp : comparator offset, kickback and decision time
* ============================================================================
* comp.sp : comparator offset, kickback and decision time
* ============================================================================
.param vdd=1.2 vcm=0.6 vtrim=0.9
.param vpre=0 vdiff=0

.include comp.inc

.control
set num_threads=1
save v(inp) v(inn) v(clk) v(q) v(qb)

* ---- offset by bisection
* The offset is INP minus INN at the trip point. One strobe a run and 15
* halvings of +-20 mV find it to about 1 uV. Q high moves the upper bound
* down.
let lo = -20e-3
let hi = 20e-3
let step = 0
while step lt 15
  let mid = (lo + hi)/2
  alterparam vpre = $&mid
  alterparam vdiff = $&mid
  reset
  tran 1n 1.5u
  let last = length(time) - 1
  if time[last] lt 1.49e-6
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

* ---- decision time and kickback
* Two runs strobe 0.1 mV either side of the trip point, in both orders, so
* the second strobe of each run flips the SR latch and times the decision.
* The kick is the largest change of INP minus INN from just before a strobe,
* through the decision, the reset and the reconnection of the sampling
* capacitors, over all four strobes.
let tdec = 0
let kick = 0
let sense = -1
while sense lt 2
  let pre = trip - sense*0.1e-3
  let test = trip + sense*0.1e-3
  alterparam vpre = $&pre
  alterparam vdiff = $&test
  reset
  tran 1n 17u
  if time[length(time) - 1] lt 16.99e-6
    echo "error: a decision run stopped early"
    quit 1
  end
  let half = vecmax(v(clk))/2

  let tclk = -1
  let tout = -1
  meas tran tclk when v(clk)=$&half rise=2 > /dev/null
  if sense gt 0
    meas tran tout when v(q)=$&half rise=1 from=11u > /dev/null
  else
    meas tran tout when v(qb)=$&half rise=1 from=11u > /dev/null
  end
  if tclk lt 11e-6 or tout lt tclk
    echo "error: no decision after the second strobe"
    quit 1
  end
  if (tout - tclk) gt tdec
    let tdec = tout - tclk
  end

  let vd = v(inp) - v(inn)
  let base1 = 1
  let base2 = 1
  meas tran base1 find vd at=0.99e-6 > /dev/null
  meas tran base2 find vd at=10.99e-6 > /dev/null
  if abs(base1) gt 0.5 or abs(base2) gt 0.5
    echo "error: no input level before a strobe"
    quit 1
  end
  let first = (time ge 0.99e-6) and (time lt 6.9e-6)
  let second = time ge 10.99e-6
  let change = abs(vd - base1)*first + abs(vd - base2)*second
  if vecmax(change) gt kick
    let kick = vecmax(change)
  end
  destroy all
  let sense = sense + 2
end

let offset_mv = trip*1e3
let kick_mv = kick*1e3
let t_decide_ns = tdec*1e9
print offset_mv kick_mv t_decide_ns
.endc
.end
