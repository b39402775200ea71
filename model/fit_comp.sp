* corlap fit comparator: trip point of the comparator by bisection
* ============================================================================
* fit_comp.sp : comparator offset for the model's fit
* ============================================================================
* model/fit.py runs this deck after the corner's header and netlist.
* ngspice draws mismatch device by device in netlist order, so this
* comparator gets the draw of the comp_offset bench at the same seed, which
* places the same cells in the same order, and not the draw of the
* comparator inside the whole filter, which comes after the trim array.

* ---- supply
vdd   vdd  0  {vdd}

* ---- inputs
* INP is the filter output, an OTA in feedback seen as 5 kohm into 2 pF,
* held at VCM plus the level under test; INN is VCM through 100 ohm.
vout  src  0    dc {vcm}
rout  src  inp  5k
cout  inp  0    2p
vref  ref  0    {vcm}
rref  ref  inn  100
.csparam vcmlevel={vcm}
.csparam supply={vdd}

* ---- strobe through a kit buffer, 0.1 us after the operating point
vclk  clkin  0  pulse(0 {vdd} 0.1u 2n 2n 5u 10u)
xbuf  clk clkin vdd 0 sg13g2_buf_2

* ---- device under test
xdut  inp inn clk q qb vdd 0 comp
xload qload q vdd 0 sg13g2_buf_2

* ---- starting state
* A free operating point leaves the SR latch metastable, and without the
* guesses at the logic levels before the strobe every run's operating point
* took dynamic gmin stepping.
.ic v(q)=0 v(qb)={vdd}
.nodeset v(xdut.d1)={vdd} v(xdut.d2)=0 v(xdut.d3)={vdd} v(xdut.clkd)=0 v(xdut.t1)={vdd}
.nodeset v(xdut.track)={vdd} v(xdut.hold)=0 v(xdut.fireb)={vdd} v(xdut.rstb)={vdd} v(xdut.endb)={vdd}
.nodeset v(xdut.e1)={vdd} v(xdut.e2)=0 v(xdut.e3)={vdd} v(xdut.e4)=0 v(xdut.e5)={vdd} v(xdut.e6)=0
.nodeset v(xdut.f2)=0 v(xdut.g1)=0 v(xdut.gp)={vcm} v(xdut.gn)={vcm} v(xdut.tail)=0
.nodeset v(xdut.dp)=0 v(xdut.dn)=0 v(xdut.xp)=0 v(xdut.xn)=0 v(xdut.sb)={vdd} v(xdut.rb)={vdd}
.nodeset v(xdut.q1)=0 v(xdut.qb1)=0 v(xbuf.net1)={vdd} v(xload.net1)={vdd}

* ---- wire loads between blocks
cwinp inp 0 20f
cwinn inn 0 20f
cwclk clk 0 20f
cwq   q   0 20f
cwqb  qb  0 20f

.control
set num_threads=1
* The header's step control stays: at trtol 200 the latch decided wrongly,
* and the trip point at tt moved by 2 mV.
save v(q) v(qb)

* ---- bisection
* Q high moves the upper bound down. Each run holds one strobe and ends
* 0.2 us after it, when the latch has decided. The first search spans
* +-2.56 mV, over 4 sigma of the comparator; a trip point in its outer
* bracket repeats the search over +-164 mV, which holds a gross mismatch
* such as an input device of a quarter of its twin's width (about 15 mV).
* Both leave a 160 uV bracket, a quarter of the comparator's sigma.
* Altering the source keeps the circuit, so no run parses the models again.
* An undecided latch means the level is at the trip point. Every vector is
* made before the first run, since those made after it belong to its plot
* and go with destroy.
let spans = vector(2)
let spans[0] = 2.56e-3
let spans[1] = 163.84e-3
let halvings = vector(2)
let halvings[0] = 5
let halvings[1] = 11
let stage = 0
let searching = 1
let runs = 0
let span = 0
let lo = 0
let hi = 0
let step = 0
let mid = 0
let level = 0
let qend = 0
let qbend = 0
let edge = 0
while searching
  let span = spans[stage]
  let lo = -span
  let hi = span
  let step = 0
  while step lt halvings[stage]
    let mid = (lo + hi)/2
    let level = vcmlevel + mid
    alter vout dc = $&level
    tran 1n 0.3u 0 10n
    let runs = runs + 1
    let last = length(time) - 1
    if time[last] lt 0.299e-6
      * A 10 ns step ceiling stopped about one sample in a hundred on
      * 'timestep too small' at the strobe; such a run is taken again at 1 ns.
      destroy all
      tran 1n 0.3u 0 1n
      let runs = runs + 1
      let last = length(time) - 1
      if time[last] lt 0.299e-6
        echo "error: a comparator run stopped early"
        quit 1
      end
    end
    let qend = v(q)[last]
    let qbend = v(qb)[last]
    destroy all
    if abs(qend - qbend) lt supply/2
      let lo = mid
      let hi = mid
      let step = halvings[stage]
    else
      if qend gt qbend
        let hi = mid
      else
        let lo = mid
      end
      let step = step + 1
    end
  end
  let edge = (hi - lo)*1.01
  if lo gt edge - span and hi lt span - edge
    let searching = 0
  else
    let stage = stage + 1
    if stage gt 1
      echo "error: the comparator trip point lies beyond the search range"
      quit 1
    end
  end
end

let trip_v = (lo + hi)/2
let bracket_v = hi - lo
echo "fit: comparator trip $&trip_v V, bracket $&bracket_v V, $&runs runs"
.endc
.end
