* bias_start: the bias cell with its high-pass, OTAs and diode loads, supply ramps of 1 us and 1 ms, range changes, OTA dead bands
.include benches/harness.spice

.param ramp=1u t_low=1 t_high=2
vsupply supply 0 pwl(0 0 {ramp} {vdd})
xsupply supply vin supply_feed
* bias_hi is a vin-level pin: high range while the supply comes up, then low from t_low to t_high
vhi hi_source 0 pwl(0 0 {ramp} {vdd} {t_low} {vdd} {t_low + 1n} 0 {t_high} 0 {t_high + 1n} {vdd})
xhi hi_source hi logic_feed
vawake awake_source 0 pwl(0 0 {ramp} {vdd})
xawake awake_source awake logic_feed
xbias vin awake hi 0 ibn_lv ibn_ota ibp_ota ibn_dyn ibn_err ibp_err vcm_t vcm_b bias

* loads as in the cells that take each line: err's XDN and XDP, lvgc's XDT, dynbias's two units
vsense ibn_err sense 0
xload_err sense sense 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the gates of err's 25 mirror units on the ibn line
cload_err sense 0 10p
xload_errp ibp_err ibp_err vin vin sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_lv ibn_lv ibn_lv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the high-pass, the two OTAs and dynbias as in ldo_open, with VOUT held at VREF; offset_t
* and offset_b move each OTA's sensing input away from its high-pass node
vout_held vout_held 0 {vref}
xhpf vout_held hp_t vcm_t hp_b vcm_b kick_ota kick_dyn ibn_ota 0 hpf
voffset_t sense_t hp_t 0
voffset_b sense_b hp_b 0
xota_t vin vcm_t sense_t vbp ibn_ota 0 ota_t
xota_b vin vcm_b sense_b vbn kick_ota ibp_ota 0 ota_b
xdynbias vin vbn vdyn kick_dyn ibn_dyn 0 dynbias

.control
set num_threads=1
save i(vsense) v(vin) v(vcm_t) v(vcm_b) v(vbp) v(vbn) v(sense_t) v(sense_b)

* start-up: the last time the ibn_err line is more than 5% from its final value, counted
* from the end of the ramp (0 if it never is after the ramp); final current in uA
tran 2n 40u 0 20n uic
meas tran ref_fast avg i(vsense) from=35u to=40u
let outside = time * (abs(i(vsense) - ref_fast) gt 0.05 * abs(ref_fast))
let late_fast = (vecmax(outside) - 1u) * 1e6
let t_settle_1us_ramp_us = (late_fast + abs(late_fast)) / 2
let ref_1us_ramp_ua = abs(ref_fast) * 1e6
let vdd_now = v(vin)[length(v(vin)) - 1]
set settle_fast = $&t_settle_1us_ramp_us
set current_fast = $&ref_1us_ramp_ua
set vdd_value = $&vdd_now

alterparam ramp=1m
reset
tran 100n 1.04m 0 1u uic
meas tran ref_slow avg i(vsense) from=1.03m to=1.04m
let outside = time * (abs(i(vsense) - ref_slow) gt 0.05 * abs(ref_slow))
let late_slow = (vecmax(outside) - 1m) * 1e6
let t_settle_1ms_ramp_us = (late_slow + abs(late_slow)) / 2
let ref_1ms_ramp_ua = abs(ref_slow) * 1e6
set settle_slow = $&t_settle_1ms_ramp_us
set current_slow = $&ref_1ms_ramp_ua

* common-mode levels through range changes at 20 us (to low) and 40 us (to high)
alterparam ramp=1u
alterparam t_low=20u
alterparam t_high=40u
reset
tran 2n 60u 0 20n uic
meas tran vcm_t_settled find v(vcm_t) at=19.9u
meas tran vcm_b_settled find v(vcm_b) at=19.9u
let move_t = abs(v(vcm_t) - vcm_t_settled) * (time gt 20u)
let move_b = abs(v(vcm_b) - vcm_b_settled) * (time gt 20u)
let vcm_t_peak = vecmax(move_t) * 1000
let vcm_b_peak = vecmax(move_b) * 1000
set vcm_t_glitch = $&vcm_t_peak
set vcm_b_glitch = $&vcm_b_peak
* what each OTA sees: its high-pass node against its common-mode level, in its firing sense
let seen_t = (v(sense_t) - v(vcm_t)) * (time gt 20u)
let seen_b = (v(vcm_b) - v(sense_b)) * (time gt 20u)
let seen_t_peak = vecmax(seen_t) * 1000
let seen_b_peak = vecmax(seen_b) * 1000
set input_t_glitch = $&seen_t_peak
set input_b_glitch = $&seen_b_peak
meas tran vbp_settled find v(vbp) at=19.9u
meas tran vbn_settled find v(vbn) at=19.9u
let vbp_move = (vbp_settled - v(vbp)) * (time gt 20u)
let vbn_move = (v(vbn) - vbn_settled) * (time gt 20u)
let vbp_peak = vecmax(vbp_move) * 1000
let vbn_peak = vecmax(vbn_move) * 1000
set vbp_glitch = $&vbp_peak
set vbn_glitch = $&vbn_peak

* and settled in each range
alter vsupply dc = $vdd_value
alter vawake dc = $vdd_value
alter vhi dc = $vdd_value
op
let vcm_t_hi = v(vcm_t)
let vcm_b_hi = v(vcm_b)
set vcm_t_high = $&vcm_t_hi
set vcm_b_high = $&vcm_b_hi
alter vhi dc = 0
op
let vcm_t_move_mv = abs($vcm_t_high - v(vcm_t)) * 1000
let vcm_b_move_mv = abs($vcm_b_high - v(vcm_b)) * 1000
set vcm_t_move = $&vcm_t_move_mv
set vcm_b_move = $&vcm_b_move_mv
alter vhi dc = $vdd_value

* dead bands: the input offset at which each OTA output leaves its rest by 100 mV
dc voffset_t 0 60m 0.25m
meas dc vbp_rest find v(vbp) at=0
let vbp_fired = vbp_rest - 0.1
let input_t = v(sense_t) - v(vcm_t)
meas dc deadband_t find input_t when v(vbp)=vbp_fired cross=1
let deadband_t_mv = deadband_t * 1000
set deadband_top = $&deadband_t_mv
dc voffset_b 0 -60m -0.25m
meas dc vbn_rest find v(vbn) at=0
let vbn_fired = vbn_rest + 0.1
let input_b = v(vcm_b) - v(sense_b)
meas dc deadband_b find input_b when v(vbn)=vbn_fired cross=1
let deadband_b_mv = deadband_b * 1000
let deadband_t_mv = $deadband_top
let vcm_t_share_pct = $vcm_t_move / deadband_t_mv * 100
let vcm_b_share_pct = $vcm_b_move / deadband_b_mv * 100
let input_t_share_pct = $input_t_glitch / deadband_t_mv * 100
let input_b_share_pct = $input_b_glitch / deadband_b_mv * 100

echo "t_settle_1us_ramp_us = $settle_fast"
echo "t_settle_1ms_ramp_us = $settle_slow"
echo "ref_1us_ramp_ua = $current_fast"
echo "ref_1ms_ramp_ua = $current_slow"
echo "vcm_t_move_mv = $vcm_t_move"
echo "vcm_b_move_mv = $vcm_b_move"
echo "vcm_t_change_peak_mv = $vcm_t_glitch"
echo "vcm_b_change_peak_mv = $vcm_b_glitch"
echo "ota_t_input_change_peak_mv = $input_t_glitch"
echo "ota_b_input_change_peak_mv = $input_b_glitch"
echo "vbp_change_peak_mv = $vbp_glitch"
echo "vbn_change_peak_mv = $vbn_glitch"
echo "deadband_t_mv = $&deadband_t_mv"
echo "deadband_b_mv = $&deadband_b_mv"
echo "vcm_t_share_pct = $&vcm_t_share_pct"
echo "vcm_b_share_pct = $&vcm_b_share_pct"
echo "ota_t_input_share_pct = $&input_t_share_pct"
echo "ota_b_input_share_pct = $&input_b_share_pct"
.endc
.end
