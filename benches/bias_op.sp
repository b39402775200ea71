* bias_op : bias currents, VCMI level and VCMI buffer response
* ============================================================================
* bias_op.sp : bias operating point and VCMI buffer testbench
* ============================================================================
.param vdd=1.2 vcm=0.6 vtrim=0.9

* ---- supplies and reference
* The OTA stand-ins hang on their own supply, so vdd carries the bias
* block alone.
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vload vload 0 dc {vdd} pwl(0 0 1u {vdd})
vref vcm_src 0 dc {vcm} pwl(0 0 1u {vcm})
rcm vcm_src vcm 100

* ---- device under test
xdut ib1 ib2 ib3 vcm vcmi vdd 0 bias

* ---- OTA input diodes, probed in series
vprobe1 vload load1 0
vprobe2 vload load2 0
vprobe3 vload load3 0
xload1 ib1 ib1 load1 load1 sg13_lv_pmos w=2u l=1u
xload2 ib2 ib2 load2 load2 sg13_lv_pmos w=2u l=1u
xload3 ib3 ib3 load3 load3 sg13_lv_pmos w=2u l=1u

* ---- charge steps into VCMI
* 50 uA for 20 ns is 1 pC, the sign alternating every 5 us phase from 250 us,
* once VCMI has settled on its slow divider.
* iac and iacload feed the small-signal sweeps and are idle in the transient.
istep_up   0 vcmi pulse(0  50u 250u 2n 2n 18n 10u)
istep_down 0 vcmi pulse(0 -50u 255u 2n 2n 18n 10u)
iac        0 vcmi dc 0 ac 1
iacload    0 ib1  dc 0 ac 0

* ---- wire loads between blocks
cwire1 ib1  0 20f
cwire2 ib2  0 20f
cwire3 ib3  0 20f
cwire4 vcmi 0 20f
cwire5 vcm  0 20f

.control
set num_threads=1
save vcmi vcm ib1 vdd#branch vprobe1#branch vprobe2#branch vprobe3#branch vref#branch

* ============================================================================
* Operating point and charge steps
* ============================================================================
tran 5n 270u 0 20n

meas tran ib1_avg  avg vprobe1#branch from=245u to=250u > /dev/null
meas tran ib2_avg  avg vprobe2#branch from=245u to=250u > /dev/null
meas tran ib3_avg  avg vprobe3#branch from=245u to=250u > /dev/null
meas tran idd_avg  avg vdd#branch     from=245u to=250u > /dev/null
meas tran icm_avg  avg vref#branch    from=245u to=250u > /dev/null
meas tran vcmi_dc  avg vcmi           from=245u to=250u > /dev/null
meas tran vcm_dc   avg vcm            from=245u to=250u > /dev/null

* ---- level 20 ns before each phase ends, against the level before the steps
meas tran vcmi_end1 find vcmi at=254.98u > /dev/null
meas tran vcmi_end2 find vcmi at=259.98u > /dev/null
meas tran vcmi_end3 find vcmi at=264.98u > /dev/null
meas tran vcmi_end4 find vcmi at=269.98u > /dev/null
meas tran vcmi_peak max vcmi from=260u to=261u > /dev/null

let ib1_ua = ib1_avg * 1e6
let ib2_ua = ib2_avg * 1e6
let ib3_ua = ib3_avg * 1e6
let idd_ua = -idd_avg * 1e6
let icm_ua = -icm_avg * 1e6
let vcmi_err_mv = (vcmi_dc - vcm_dc / 2) * 1000
let settle_error = max(abs(vcmi_end1 - vcmi_dc), abs(vcmi_end2 - vcmi_dc))
let settle_error = max(settle_error, abs(vcmi_end3 - vcmi_dc))
let settle_error = max(settle_error, abs(vcmi_end4 - vcmi_dc))
let step_settle_mv = settle_error * 1000
let step_peak_mv = (vcmi_peak - vcmi_dc) * 1000
print ib1_ua ib2_ua ib3_ua idd_ua icm_ua vcmi_err_mv step_settle_mv step_peak_mv

* ============================================================================
* Output impedance and load-diode gm
* ============================================================================
* 1 A into a node reads its impedance in ohms.
ac dec 10 10 20k
let zout_kohm = vecmax(abs(v(vcmi))) / 1k
print zout_kohm

alter @iac[acmag] = 0
alter @iacload[acmag] = 1
ac dec 10 10 20k
let gm_us = 1e6 / abs(v(ib1)[0])
print gm_us
.endc
.end
