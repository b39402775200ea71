* ota_ac : OTA loop gain in its six integrator configurations
.param vdd=1.2 vcm=0.6 vtrim=0.9

* ============================================================================
* supplies
* ============================================================================
.param rdc = 10meg

vdd   vdd  0 {vdd}
vcm   vcm  0 {vcm}
vcmi  vcmi 0 {vcm/2}

* ============================================================================
* switched branch
* ============================================================================
* With EN high the top plate is on TS and the bottom plate on BS, with EN low
* on TG and BG. Enables are held at the rails, so every switch is either on or
* off for the whole AC run.
.subckt branch TS TG BS BG EN ENB VDD VSS side=20u
xtop  T  EN  TS  VSS sg13_lv_nmos w=2u l=0.13u
xtopg T  ENB TG  VSS sg13_lv_nmos w=2u l=0.13u
xbot  B  BS  EN  ENB VDD VSS tg
xbotg B  BG  ENB EN  VDD VSS tg
xcap  T  B   cap_cmim w={side} l={side}
cwt   T  VSS 20f
cwb   B  VSS 20f
.ends branch

* ============================================================================
* loop-gain harness
* ============================================================================
* The loop is broken at the OTA output. VINJ in series carries the voltage
* injection and IINJ the shunt current injection, one of them active per copy.
* The rdc pair holds OUT at twice VCMI and only sets the DC point. It is
* 10 Mohm, not 1 Gohm, because the gate current of the input pair and of the
* top-plate switches (up to 0.5 nA at fast) would move OUT by up to 0.5 V.
* Each OTA has its own bench sink in place of the bias output, following the
* corner through the temperature as the bias current does.
.subckt harness SUM OUT VCMI VDD VSS vac=0 iac=0
xota  VCMI SUM DRV IB VDD VSS ota
bib   IB   VSS i = temper < 0 ? 1.4u : (temper > 100 ? 2.9u : 2.0u)
vinj  OUT  DRV dc 0 ac {vac}
iinj  VSS  OUT dc 0 ac {iac}
rdc1  OUT  SUM {rdc}
rdc2  SUM  VSS {rdc}
cwib  IB   VSS 20f
cwout OUT  VSS 20f
cwsum SUM  VSS 20f
.ends harness

* ============================================================================
* integrator 1
* ============================================================================
* Phase 2 integrates VIN (1 kohm source) and V2 with the damping branch across
* the OTA and integrator 2's C21 sampling OUT. Phase 1 holds on CI1 alone.
.subckt int1 VCM VCMI PH PHB VDD VSS vac=0 iac=0
xh    SUM OUT VCMI VDD VSS harness vac={vac} iac={iac}
xci   SUM OUT cap_cmim w=33.51u l=33.51u
xcd   SUM  VCMI OUT  VCM PH PHB VDD VSS branch side=25.77u
xcin  SUM  VCMI VIN  VCM PH PHB VDD VSS branch side=33.61u
xc12  SUM  VCMI VCM  VCM PH PHB VDD VSS branch side=26.40u
xc21  VCMI VCMI OUT  VCM PH PHB VDD VSS branch side=39.53u
rin   VIN  VCM 1k
cwin  VIN  VSS 20f

* trim array top plates
xtt   TT   PH   SUM  VSS sg13_lv_nmos w=2u l=0.13u
xttg  TT   PHB  VCMI VSS sg13_lv_nmos w=2u l=0.13u
xct   TT   VSS  cap_cmim w=6.63u l=6.63u
cwt   TT   VSS  20f
.ends int1

* ============================================================================
* integrator 2
* ============================================================================
* Phase 1 integrates C21 and C23. Phase 2 holds on CI2 while OUT drives C12
* and C32 into the summing nodes of integrators 1 and 3, both virtual grounds.
.subckt int2 VCM VCMI PH PHB VDD VSS vac=0 iac=0
xh    SUM OUT VCMI VDD VSS harness vac={vac} iac={iac}
xci   SUM OUT cap_cmim w=52.80u l=52.80u
xc21  VCMI SUM  VCM  VCM PH PHB VDD VSS branch side=39.53u
xc23  VCMI SUM  VCM  VCM PH PHB VDD VSS branch side=36.46u
xc12  VCMI VCMI OUT  VCM PH PHB VDD VSS branch side=26.40u
xc32  VCMI VCMI OUT  VCM PH PHB VDD VSS branch side=48.66u
.ends int2

* ============================================================================
* integrator 3
* ============================================================================
* Phase 2 integrates V2 with the damping branch across the OTA and C23
* sampling OUT. The next stage and the comparator load OUT in both phases.
.subckt int3 VCM VCMI PH PHB VDD VSS vac=0 iac=0
xh    SUM OUT VCMI VDD VSS harness vac={vac} iac={iac}
xci   SUM OUT cap_cmim w=36.46u l=36.46u
xcd   SUM  VCMI OUT  VCM PH PHB VDD VSS branch side=43.84u
xc32  SUM  VCMI VCM  VCM PH PHB VDD VSS branch side=48.66u
xc23  VCMI VCMI OUT  VCM PH PHB VDD VSS branch side=36.46u

* next stage and comparator sampling capacitor
cnext OUT  VSS 2p
xcs   OUT  CS  VDD VSS VDD VSS tg
xccs  CS   VSS cap_cmim w=18.20u l=18.20u
cwcs  CS   VSS 20f
.ends int3

* ============================================================================
* configurations
* ============================================================================
* Every configuration is placed twice, xa with the voltage injection and xb
* with the current injection. PH is the phase 2 enable.
xa1i  vcm vcmi vdd 0   vdd 0 int1 vac=1
xb1i  vcm vcmi vdd 0   vdd 0 int1 iac=1
xa1h  vcm vcmi 0   vdd vdd 0 int1 vac=1
xb1h  vcm vcmi 0   vdd vdd 0 int1 iac=1
xa2i  vcm vcmi 0   vdd vdd 0 int2 vac=1
xb2i  vcm vcmi 0   vdd vdd 0 int2 iac=1
xa2h  vcm vcmi vdd 0   vdd 0 int2 vac=1
xb2h  vcm vcmi vdd 0   vdd 0 int2 iac=1
xa3i  vcm vcmi vdd 0   vdd 0 int3 vac=1
xb3i  vcm vcmi vdd 0   vdd 0 int3 iac=1
xa3h  vcm vcmi 0   vdd vdd 0 int3 vac=1
xb3h  vcm vcmi 0   vdd vdd 0 int3 iac=1

* ============================================================================
* open-loop gain
* ============================================================================
* The feedback divider is shunted by 1 F at INN, so at 1 Hz the OTA is open.
xol   inp  inn  out  ibol vdd 0 ota
biol  ibol 0    i = temper < 0 ? 1.4u : (temper > 100 ? 2.9u : 2.0u)
vin   inp  vcmi dc 0 ac 1
rol1  out  inn  {rdc}
rol2  inn  0    {rdc}
col   inn  0    1
cwol  out  0    20f

.control
set num_threads=1
save v(out)
+ v(xa1i.xh.drv) v(xa1i.out) v.xb1i.xh.vinj#branch
+ v(xa1h.xh.drv) v(xa1h.out) v.xb1h.xh.vinj#branch
+ v(xa2i.xh.drv) v(xa2i.out) v.xb2i.xh.vinj#branch
+ v(xa2h.xh.drv) v(xa2h.out) v.xb2h.xh.vinj#branch
+ v(xa3i.xh.drv) v(xa3i.out) v.xb3i.xh.vinj#branch
+ v(xa3h.xh.drv) v(xa3h.out) v.xb3h.xh.vinj#branch

* DC point of every configuration
op
foreach cfg 1i 1h 2i 2h 3i 3h
  set node = xa{$cfg}.out
  let level = v($node)
  echo out{$cfg}_v = $&level
end

ac dec 40 1 1g

* open-loop gain at 1 Hz
let gain = db(v(out))
let a0_db = gain[0]
print a0_db

* Middlebrook's loop gain from the two injections, then crossover and margin
foreach cfg 1i 1h 2i 2h 3i 3h
  set drive = xa{$cfg}.xh.drv
  set load = xa{$cfg}.out
  set source = v.xb{$cfg}.xh.vinj
  let tv = -v($drive) / v($load)
  let ti = i($source) / (1 - i($source))
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loopdb = db(loop)
  let loopph = cph(loop) * 180 / pi
  let fc$cfg = 0
  meas ac fc$cfg when loopdb=0 fall=1 > /dev/null
  meas ac ph$cfg find loopph at=fc$cfg > /dev/null
  if fc$cfg > 0
    let crossover = fc$cfg / 1e6
    let pm$cfg = 180 + ph$cfg
    let margin = pm$cfg
    echo fc{$cfg}_mhz = $&crossover
    echo pm{$cfg}_deg = $&margin
  else
    echo no crossover in configuration $cfg
  end
end

* each OTA's margin is the smaller of its two configurations
foreach ota 1 2 3
  set integrating = pm{$ota}i
  set hold = pm{$ota}h
  let worst = $integrating
  if $hold < worst
    let worst = $hold
  end
  echo pm{$ota}_deg = $&worst
end
.endc
.end
