* vcmi_noise : VCMI noise of the bias block alone
* ============================================================================
* vcmi_noise.sp : VCMI noise of the bias block, divider resistors apart
* ============================================================================
.param vdd=1.2 vcm=0.6 vtrim=0.9

* ---- supplies and reference
vdd   vdd   0 dc {vdd}
vload vload 0 dc {vdd}
vcm   vcm   0 dc {vcm} ac 1

* ---- device under test
xdut ib1 ib2 ib3 vcm vcmi vdd 0 bias

* ---- OTA input diodes
xload1 ib1 ib1 vload vload sg13_lv_pmos w=2u l=1u
xload2 ib2 ib2 vload vload sg13_lv_pmos w=2u l=1u
xload3 ib3 ib3 vload vload sg13_lv_pmos w=2u l=1u
cwire vcmi 0 20f

.control
set num_threads=1
op
let vcmi_err_mv = (v(vcmi) - v(vcm) / 2) * 1000
print vcmi_err_mv

* 1 Hz to 100 MHz takes in the buffer's whole closed-loop band
noise v(vcmi) vcm dec 20 1 100meg 1

* ---- integrated noise, trapezoidal, of all devices and of each divider resistor
setplot noise1
let sq_total = onoise_spectrum ^ 2
let sq_rtop = onoise_n.xdut.xbuf.xrtop.nr1 ^ 2
let sq_rbot = onoise_n.xdut.xbuf.xrbot.nr1 ^ 2
let area_total = 0
let area_rtop = 0
let area_rbot = 0
let k = 1
while k < length(frequency)
  let step = (frequency[k] - frequency[k - 1]) / 2
  let area_total = area_total + step * (sq_total[k] + sq_total[k - 1])
  let area_rtop = area_rtop + step * (sq_rtop[k] + sq_rtop[k - 1])
  let area_rbot = area_rbot + step * (sq_rbot[k] + sq_rbot[k - 1])
  if frequency[k] < 1.01e3
    let dens_1k_nv = onoise_spectrum[k] * 1e9
  end
  if frequency[k] < 1.01e6
    let dens_1m_nv = onoise_spectrum[k] * 1e9
  end
  let k = k + 1
end
let vn_uvrms = sqrt(area_total) * 1e6
let vn_rtop_uvrms = sqrt(area_rtop) * 1e6
let vn_rbot_uvrms = sqrt(area_rbot) * 1e6
print vn_uvrms vn_rtop_uvrms vn_rbot_uvrms dens_1k_nv dens_1m_nv
.endc
.end
