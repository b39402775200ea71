* ota_op : OTA operating point, saturation margins and supply current
.param vdd=1.2 vcm=0.6 vtrim=0.9

* ============================================================================
* supplies and bias
* ============================================================================
* The bench sink stands for the bias output and follows the corner through
* the temperature: 0.7 of typical when cold, and 1.5 of typical when hot so
* that the fast run is also the high-current saturation check.
vdd   vdd  0 {vdd}
vcmi  vcmi 0 {vcm/2}
bib   ib   0 i = temper < 0 ? 1.4u : (temper > 100 ? 3.0u : 2.0u)
cwib  ib   0 20f

* ============================================================================
* device under test
* ============================================================================
* The divider holds OUT at twice INN, so OUT sits at VCM. It is 10 Mohm, not
* 1 Gohm, so that the input pair's gate current at 125 C (about 50 pA) moves
* OUT by millivolts only.
xdut  vcmi sum out ib vdd 0 ota
rfb   out  sum 10meg
rgnd  sum  0   10meg
cwout out  0   20f
cwsum sum  0   20f

.control
set num_threads=1
save v(out) v(sum) v(vcmi) v(ib) i(vdd)
op

* saturation margins
* PSP reports VDS and VDSAT of a PMOS with either sign, so magnitudes are used.
let sat_min_mv = 1e6
foreach dev xm1 xm2 xm5 xm7 xmb
  set vds = @n.xdut.{$dev}.nsg13_lv_pmos[vds]
  set vdss = @n.xdut.{$dev}.nsg13_lv_pmos[vdss]
  let margin = (abs($vds) - abs($vdss)) * 1000
  echo margin $dev $&margin mV
  if margin < sat_min_mv
    let sat_min_mv = margin
  end
end
foreach dev xm3 xm4 xm6
  set vds = @n.xdut.{$dev}.nsg13_lv_nmos[vds]
  set vdss = @n.xdut.{$dev}.nsg13_lv_nmos[vdss]
  let margin = (abs($vds) - abs($vdss)) * 1000
  echo margin $dev $&margin mV
  if margin < sat_min_mv
    let sat_min_mv = margin
  end
end

* supply current, output level, input offset, bias pin
let idd_ua = -i(vdd) * 1e6
let out_v = v(out)
let vos_mv = (v(sum) - v(vcmi)) * 1000
let ib_v = v(ib)
print sat_min_mv idd_ua out_v vos_mv ib_v
.endc
.end
