* core trim: charge of the trim array into a held summing node, code by code
* ============================================================================
* core_trim.sp : trim array charge and carry steps
* ============================================================================
.param vdd=1.2 vcm=0.6 vtrim=0.9
.param negative=0 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
* The trim cell comes from the sign-off's cell list.

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vcmi   vcmi   0  {vcm/2}
vtrim  vtrim  0  {vtrim}

* SUM held at VCMI; its current is the charge into the integrator
vsum   sum    0  {vcm/2}

* code, sign and magnitude
vsgn   sgn    0  {negative*vdd}
vb4    b4     0  {bit4*vdd}
vb3    b3     0  {bit3*vdd}
vb2    b2     0  {bit2*vdd}
vb1    b1     0  {bit1*vdd}
vb0    b0     0  {bit0*vdd}

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------
* 100 kHz, phase 1 first. Each phase leaves a 40 ns gap to the other's
* delayed phase, and its delayed copy follows it by 10 ns at both edges,
* as the clock generator gives them.
.param period=10u edge=1n gap=40n lag=10n
vp1    p1     0  pulse(0 {vdd} {gap}                 {edge} {edge} {period/2-gap-lag-edge} {period})
vp1d   p1d    0  pulse(0 {vdd} {gap+lag}             {edge} {edge} {period/2-gap-lag-edge} {period})
vp2    p2     0  pulse(0 {vdd} {period/2+gap}        {edge} {edge} {period/2-gap-lag-edge} {period})
vp2d   p2d    0  pulse(0 {vdd} {period/2+gap+lag}    {edge} {edge} {period/2-gap-lag-edge} {period})
vp1b   p1b    0  pulse({vdd} 0 {gap}                 {edge} {edge} {period/2-gap-lag-edge} {period})
vp1db  p1db   0  pulse({vdd} 0 {gap+lag}             {edge} {edge} {period/2-gap-lag-edge} {period})
vp2b   p2b    0  pulse({vdd} 0 {period/2+gap}        {edge} {edge} {period/2-gap-lag-edge} {period})
vp2db  p2db   0  pulse({vdd} 0 {period/2+gap+lag}    {edge} {edge} {period/2-gap-lag-edge} {period})

xtrim  sum vcmi vtrim sgn b4 b3 b2 b1 b0 p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 trim

* Tighter truncation control than the configuration's trtol 20, because
* the few steps at each clock edge set the charge. On the schematic at tt
* (ngspice on the deck that signoff sim wrote for this bench with
* --schematic, 2026-12-24), trtol 20 and a 20 ns step ceiling put B0's
* charge 7 % above C times VTRIM; trtol 1 and a 5 ns ceiling held every
* step tried (codes 1, 2, 15 and 16) within 1.5 % of runs at 2 ns.
.option trtol=1

* At time zero both phases are low, so TOP and the phase lines float with
* only capacitors on them. 1 Tohm to ground gives the operating point a
* path; its 0.3 pA on SUM is the same at every code.
.option rshunt=1e12

.control
set num_threads=1
save i(vsum)

* ---- one run a code
* The first period settles the top plate from the operating point; the
* second is integrated. Codes are listed positive, then negative, so
* that index k + 9 holds the negative of index k.
compose magnitudes values 0 1 2 3 4 7 8 15 16 31
let count = 2*length(magnitudes) - 1
let codes = vector(count)
let charge = vector(count)
let index = 0
while index lt count
  if index lt length(magnitudes)
    let code = magnitudes[index]
  else
    let code = -magnitudes[index - length(magnitudes) + 1]
  end
  let codes[index] = code
  let magnitude = abs(code)
  let negative = 0
  if code lt 0
    let negative = 1
  end
  let bit4 = floor(magnitude/16)
  let bit3 = floor(magnitude/8) - 2*floor(magnitude/16)
  let bit2 = floor(magnitude/4) - 2*floor(magnitude/8)
  let bit1 = floor(magnitude/2) - 2*floor(magnitude/4)
  let bit0 = magnitude - 2*floor(magnitude/2)
  alterparam negative = $&negative
  alterparam bit4 = $&bit4
  alterparam bit3 = $&bit3
  alterparam bit2 = $&bit2
  alterparam bit1 = $&bit1
  alterparam bit0 = $&bit0
  reset
  tran 1n 20u 0 5n
  let last = length(time) - 1
  if time[last] lt 19.99e-6
    echo "error: the run at code $&code stopped early"
    quit 1
  end
  let q = 1e30
  meas tran q integ i(vsum) from=10u to=20u
  if abs(q) gt 1e-12
    echo "error: no charge was measured at code $&code"
    quit 1
  end
  let charge[index] = q
  destroy all
  let index = index + 1
end

* ---- LSB by least squares, carry steps against it
let slope = (mean(codes*charge) - mean(codes)*mean(charge))/(mean(codes*codes) - mean(codes)^2)
if slope le 0
  echo "error: the charge does not rise with the code"
  quit 1
end
compose upper values 2 4 6 8
compose lower values 1 3 5 7
let worst = 0
let step = 0
while step lt 4
  let up = abs(charge[upper[step]] - charge[lower[step]] - slope)/slope
  let down = abs(charge[lower[step] + 9] - charge[upper[step] + 9] - slope)/slope
  if up gt worst
    let worst = up
  end
  if down gt worst
    let worst = down
  end
  let step = step + 1
end

let carry_err_lsb = worst
let lsb_ff = slope/@vtrim[dc]*1e15
let q0_fc = charge[0]*1e15
print carry_err_lsb lsb_ff q0_fc
.endc
.end
