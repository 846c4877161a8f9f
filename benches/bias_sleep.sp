* bias_sleep: the bias cell with its loads through high, low and sleep, line currents, its own supply current in sleep, vcm across awake edges, OTA dead bands and start-up in sleep
.include benches/harness.spice

.param ramp=1u t_low=30u t_sleep=80u t_wake=200u wake_level=1 sweep=0
vsupply supply 0 pwl(0 0 {ramp} {vdd})
xsupply supply vin supply_feed
* the bias cell draws through its own zero-volt source, so its supply current is read alone
vbias_supply vin vin_bias 0

* pins as rangectl moves them: bias_hi falls, then awake falls, and awake rises on waking
vhi hi_source 0 pwl(0 0 {ramp} {vdd} {t_low} {vdd} {t_low + 1n} 0)
xhi hi_source hi logic_feed
vawake awake_source 0 pwl(0 0 {ramp} {vdd * wake_level} {t_sleep} {vdd * wake_level} {t_sleep + 1n} 0 {t_wake} 0 {t_wake + 1n} {vdd})
xawake awake_source awake logic_feed
xbias vin_bias awake hi 0 line_lv line_ota line_pota line_dyn line_err line_perr vcm_t vcm_b bias

* each line reaches its load through a zero-volt source
vs_err line_err ibn_err 0
vs_perr ibp_err line_perr 0
vs_lv line_lv ibn_lv 0
vs_ota line_ota ibn_ota 0
vs_pota ibp_ota line_pota 0
vs_dyn line_dyn ibn_dyn 0

* loads as in the cells that take each line: err's XDN and XDP, lvgc's XDT
xload_err ibn_err ibn_err 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the gates of err's 25 mirror units on the ibn line
cload_err ibn_err 0 10p
xload_errp ibp_err ibp_err vin vin sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_lv ibn_lv ibn_lv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the high-pass, the two OTAs and dynbias as in ldo_open, with VOUT held at VREF; offset_t
* and offset_b move each OTA's sensing input away from its high-pass node
vout_held vout_held 0 {vref}
xhpf vout_held hp_t vcm_t hp_b vcm_b kick_ota kick_dyn ibn_ota 0 hpf
* in the sleep start-up run these ramp one after the other, 60 mV in 200 us each
voffset_t sense_t hp_t pwl(0 0 150u 0 350u {sweep} 351u 0)
voffset_b sense_b hp_b pwl(0 0 400u 0 600u {-sweep})
xota_t vin vcm_t sense_t vbp ibn_ota 0 ota_t
xota_b vin vcm_b sense_b vbn kick_ota ibp_ota 0 ota_b
xdynbias vin vbn vdyn kick_dyn ibn_dyn 0 dynbias

.control
set num_threads=1
save i(vs_err) i(vs_perr) i(vs_lv) i(vs_ota) i(vs_pota) i(vs_dyn) i(vbias_supply) v(vcm_t) v(vcm_b) v(xbias.sx) v(vin) v(vbp) v(vbn) v(sense_t) v(sense_b)

* high from 25 to 30 us, low from 75 to 80 us, sleep from 180 to 200 us
tran 5n 250u 0 20n uic
meas tran err_high avg i(vs_err) from=25u to=30u
meas tran err_low avg i(vs_err) from=75u to=80u
meas tran err_sleep avg i(vs_err) from=180u to=200u
meas tran perr_high avg i(vs_perr) from=25u to=30u
meas tran perr_low avg i(vs_perr) from=75u to=80u
meas tran perr_sleep avg i(vs_perr) from=180u to=200u
meas tran lv_high avg i(vs_lv) from=25u to=30u
meas tran lv_low avg i(vs_lv) from=75u to=80u
meas tran lv_sleep avg i(vs_lv) from=180u to=200u
meas tran ota_high avg i(vs_ota) from=25u to=30u
meas tran ota_low avg i(vs_ota) from=75u to=80u
meas tran ota_sleep avg i(vs_ota) from=180u to=200u
meas tran pota_high avg i(vs_pota) from=25u to=30u
meas tran pota_low avg i(vs_pota) from=75u to=80u
meas tran pota_sleep avg i(vs_pota) from=180u to=200u
meas tran dyn_high avg i(vs_dyn) from=25u to=30u
meas tran dyn_low avg i(vs_dyn) from=75u to=80u
meas tran dyn_sleep avg i(vs_dyn) from=180u to=200u
meas tran bias_sleep avg i(vbias_supply) from=180u to=200u
meas tran err_woken avg i(vs_err) from=245u to=250u
meas tran sx_sleep min v(xbias.sx) from=80u to=200u
meas tran vin_sleep avg v(vin) from=180u to=200u

* vcm_t and vcm_b from their level before each awake edge until 50 us after it
meas tran vcm_t_awake find v(vcm_t) at=79.9u
meas tran vcm_b_awake find v(vcm_b) at=79.9u
meas tran vcm_t_asleep find v(vcm_t) at=199.9u
meas tran vcm_b_asleep find v(vcm_b) at=199.9u
let fall_window = (time gt 80u) * (time lt 130u)
let rise_window = (time gt 200u) * (time lt 250u)
let vcm_t_fall_mv = vecmax(abs(v(vcm_t) - vcm_t_awake) * fall_window) * 1000
let vcm_b_fall_mv = vecmax(abs(v(vcm_b) - vcm_b_awake) * fall_window) * 1000
let vcm_t_rise_mv = vecmax(abs(v(vcm_t) - vcm_t_asleep) * rise_window) * 1000
let vcm_b_rise_mv = vecmax(abs(v(vcm_b) - vcm_b_asleep) * rise_window) * 1000
let vcm_t_step_mv = (vcm_t_asleep - vcm_t_awake) * 1000

let line_nA = 1e9
let err_high_na = abs(err_high) * line_nA
let err_low_na = abs(err_low) * line_nA
let err_sleep_na = abs(err_sleep) * line_nA
let perr_high_na = abs(perr_high) * line_nA
let perr_low_na = abs(perr_low) * line_nA
let perr_sleep_na = abs(perr_sleep) * line_nA
let lv_high_na = abs(lv_high) * line_nA
let lv_low_na = abs(lv_low) * line_nA
let lv_sleep_na = abs(lv_sleep) * line_nA
let ota_high_na = abs(ota_high) * line_nA
let ota_low_na = abs(ota_low) * line_nA
let ota_sleep_na = abs(ota_sleep) * line_nA
let pota_high_na = abs(pota_high) * line_nA
let pota_low_na = abs(pota_low) * line_nA
let pota_sleep_na = abs(pota_sleep) * line_nA
let dyn_high_na = abs(dyn_high) * line_nA
let dyn_low_na = abs(dyn_low) * line_nA
let dyn_sleep_na = abs(dyn_sleep) * line_nA
let bias_sleep_ua = abs(bias_sleep) * 1e6
let err_ratio_sleep = perr_sleep_na / err_sleep_na
let err_woken_pct = (abs(err_woken) * line_nA / err_low_na - 1) * 100
let sx_margin_mv = (sx_sleep - vin_sleep) * 1000
echo "err_high_na = $&err_high_na"
echo "err_low_na = $&err_low_na"
echo "err_sleep_na = $&err_sleep_na"
echo "perr_high_na = $&perr_high_na"
echo "perr_low_na = $&perr_low_na"
echo "perr_sleep_na = $&perr_sleep_na"
echo "lv_high_na = $&lv_high_na"
echo "lv_low_na = $&lv_low_na"
echo "lv_sleep_na = $&lv_sleep_na"
echo "ota_high_na = $&ota_high_na"
echo "ota_low_na = $&ota_low_na"
echo "ota_sleep_na = $&ota_sleep_na"
echo "pota_high_na = $&pota_high_na"
echo "pota_low_na = $&pota_low_na"
echo "pota_sleep_na = $&pota_sleep_na"
echo "dyn_high_na = $&dyn_high_na"
echo "dyn_low_na = $&dyn_low_na"
echo "dyn_sleep_na = $&dyn_sleep_na"
echo "bias_sleep_ua = $&bias_sleep_ua"
echo "err_ratio_sleep = $&err_ratio_sleep"
echo "err_woken_pct = $&err_woken_pct"
echo "sx_margin_mv = $&sx_margin_mv"
echo "vcm_t_fall_mv = $&vcm_t_fall_mv"
echo "vcm_b_fall_mv = $&vcm_b_fall_mv"
echo "vcm_t_rise_mv = $&vcm_t_rise_mv"
echo "vcm_b_rise_mv = $&vcm_b_rise_mv"
echo "vcm_t_step_mv = $&vcm_t_step_mv"
let vcm_awake_mv = max(max(vcm_t_fall_mv, vcm_t_rise_mv), max(vcm_b_fall_mv, vcm_b_rise_mv))
echo "vcm_awake_mv = $&vcm_awake_mv"

* start-up with awake low from the supply ramp, so the zero-current state is no solution in
* sleep; then the dead bands in sleep, the input offset at which each OTA output leaves its
* rest by 100 mV
alterparam wake_level=0
alterparam t_sleep=2u
alterparam t_wake=1
alterparam sweep=60m
reset
tran 5n 600u 0 50n uic
meas tran start_sleep avg i(vs_err) from=140u to=150u
meas tran start_sleep_early avg i(vs_err) from=90u to=100u
let start_sleep_na = abs(start_sleep) * 1e9
let start_sleep_drift_pct = (start_sleep / start_sleep_early - 1) * 100
echo "start_sleep_na = $&start_sleep_na"
echo "start_sleep_drift_pct = $&start_sleep_drift_pct"

meas tran vbp_rest find v(vbp) at=149u
meas tran vin_rest find v(vin) at=149u
let vbp_fired = vbp_rest - 0.1
let input_t = v(sense_t) - v(vcm_t)
* an output that never leaves its rest within the 60 mV sweep keeps the 1 V start value
let deadband_t = 1
meas tran deadband_t find input_t when v(vbp)=vbp_fired cross=1 from=150u to=350u
let deadband_t_sleep_mv = deadband_t * 1000
let vbp_rest_sleep_mv = (vin_rest - vbp_rest) * 1000
echo "deadband_t_sleep_mv = $&deadband_t_sleep_mv"
echo "vbp_rest_sleep_mv = $&vbp_rest_sleep_mv"
meas tran vbn_rest find v(vbn) at=399u
let vbn_fired = vbn_rest + 0.1
let input_b = v(vcm_b) - v(sense_b)
let deadband_b = 1
meas tran deadband_b find input_b when v(vbn)=vbn_fired cross=1 from=400u to=600u
let deadband_b_sleep_mv = deadband_b * 1000
let vbn_rest_sleep_mv = vbn_rest * 1000
echo "deadband_b_sleep_mv = $&deadband_b_sleep_mv"
echo "vbn_rest_sleep_mv = $&vbn_rest_sleep_mv"
.endc
.end
