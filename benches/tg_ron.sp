* tg_ron : switch on-resistance and hold droop
* ============================================================================
* tg_ron.sp : switch on-resistance and hold droop testbench
* ============================================================================
.param vdd=1.2 vcm=0.6 vtrim=0.9
.param vcmi={vcm/2}

vdd vdd 0 {vdd}
von on 0 {vdd}
voff off 0 0

* ---- bottom-plate gate on, swept over the signal range
* vprobe holds B 1 mV above A, so its current gives the resistance.
va a 0 {vcm}
vprobe b a 1m
xtg a b on off vdd 0 tg

* ---- top-plate NMOS at VCMI
vtop top 0 {vcmi}
vtprobe topb top 1m
xtop top on topb 0 sg13_lv_nmos w=2u l=0.13u

* ---- hold droop, one copy for each sign across the open switch
* 25.8 um square is 1.0 pF at typical.
vdrive_low  drive_low  0 {vcm-0.25}
vdrive_high drive_high 0 {vcm+0.25}
xhold_high drive_low  hold_high off on vdd 0 tg
xhold_low  drive_high hold_low  off on vdd 0 tg
xcap_high  hold_high  0 cap_cmim w=25.8u l=25.8u
xcap_low   hold_low   0 cap_cmim w=25.8u l=25.8u
.ic v(hold_high)={vcm+0.25} v(hold_low)={vcm-0.25}

.control
set num_threads=1
save vprobe#branch vtprobe#branch hold_high hold_low

* ---- on-resistance
let sweep_start = @va[dc] - 0.25
let sweep_stop = @va[dc] + 0.25
dc va $&sweep_start $&sweep_stop 0.005
let ron = 1m / abs(i(vprobe))
let ron_max_kohm = vecmax(ron) / 1k
print ron_max_kohm

op
let ron_top_kohm = 1m / abs(i(vtprobe)) / 1k
print ron_top_kohm

* ---- droop over 5 us
tran 10n 5u
let last = length(time) - 1
let droop_high = abs(v(hold_high)[$&last] - v(hold_high)[0])
let droop_low = abs(v(hold_low)[$&last] - v(hold_low)[0])
let droop_mv = 1000 * max(droop_high, droop_low)
print droop_mv
.endc
.end
