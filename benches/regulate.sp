* regulate: power-up, load steps in the high range, range changes through rangectl both ways at no load and at 5 mA, a reset pulse in the low range, settled VOUT error
.include cells/ldo.spice
.include benches/harness.spice

vsupply supply 0 pwl(0 0 10u {vdd})
xsupply supply vin supply_feed
vreference reference 0 pwl(0 0 10u {vref})
xreference reference vref reference_feed

* always-on pins: a 4 us clock (the fastest that the sequencer allows is 2 us) from 11 us,
* reset released at 12 us, and hi following the supply up
vclock clock_source 0 pulse(0 {vdd} 11u 1n 1n 2u 4u)
xclock clock_source clk logic_feed
* reset pulse at 310 us, in the low range at 5 mA
vreset reset_source 0 pwl(0 0 12u 0 12.001u {vdd} 310u {vdd} 310.001u 0 312u 0 312.001u {vdd})
xreset reset_source rst_n logic_feed
* range changes at 100 us (to low, 0 mA), 210 us (to high, 5 mA), 260 us (to low, 5 mA)
* and 400 us (to high, 0 mA)
vhi hi_source 0 pwl(0 0 10u {vdd} 100u {vdd} 100.001u 0 210u 0 210.001u {vdd}
+ 260u {vdd} 260.001u 0 400u 0 400.001u {vdd})
xhi hi_source hi logic_feed
vsleep sleep_source 0 0
xsleep sleep_source sleep logic_feed
xdut vin vout vref hi sleep clk rst_n ready 0 succor
cload vout 0 100p

* high range 0, 5, 20, 0 mA; low range 0, 1, 0, 5 mA; high 5 mA; low 5 mA; reset; low 0 mA; high 0 mA
* The 5 mA release in the low range winds the gate up and takes longer than 18 us to settle,
* so it gets 40 us before its window, and its error 18 us after the release is printed apart.
iload vout 0 pwl(0 0 40u 0 40.2u 5m 60u 5m 60.2u 20m 80u 20m 80.2u 0
+ 150u 0 150.2u 1m 170u 1m 170.2u 0 190u 0 190.2u 5m 360u 5m 360.2u 0 450u 0)

.control
set num_threads=1
save v(vout) v(reference) v(xdut.xldo.xopen.vbn) v(xdut.xldo.xopen.vbp) v(vin) v(ready)
tran 5n 450u 0 50n

* settled error: the last 2 us of every load and range
let deviation = abs(v(vout) - v(reference)) * 1000
meas tran e_hi_0ma max deviation from=38u to=40u
meas tran e_hi_5ma max deviation from=58u to=60u
meas tran e_hi_20ma max deviation from=78u to=80u
meas tran e_hi_0ma_again max deviation from=98u to=100u
meas tran e_lo_0ma max deviation from=148u to=150u
meas tran e_lo_1ma max deviation from=168u to=170u
meas tran e_lo_0ma_again max deviation from=188u to=190u
meas tran e_lo_5ma max deviation from=208u to=210u
meas tran e_hi_5ma_again max deviation from=258u to=260u
meas tran e_lo_5ma_again max deviation from=308u to=310u
meas tran e_lo_5ma_reset max deviation from=358u to=360u
meas tran e_lo_release_18us max deviation from=378u to=379u
meas tran e_lo_0ma_last max deviation from=398u to=400u
meas tran e_hi_0ma_last max deviation from=448u to=450u
let worst_a = (e_hi_0ma + e_hi_5ma + abs(e_hi_0ma - e_hi_5ma)) / 2
let worst_b = (e_hi_20ma + e_hi_0ma_again + abs(e_hi_20ma - e_hi_0ma_again)) / 2
let worst_c = (e_lo_0ma + e_lo_1ma + abs(e_lo_0ma - e_lo_1ma)) / 2
let worst_d = (e_lo_0ma_again + e_lo_5ma + abs(e_lo_0ma_again - e_lo_5ma)) / 2
let worst_g = (e_lo_5ma_again + e_lo_5ma_reset + abs(e_lo_5ma_again - e_lo_5ma_reset)) / 2
let worst_e = (e_hi_5ma_again + worst_g + abs(e_hi_5ma_again - worst_g)) / 2
let worst_f = (e_lo_0ma_last + e_hi_0ma_last + abs(e_lo_0ma_last - e_hi_0ma_last)) / 2
let worst_ab = (worst_a + worst_b + abs(worst_a - worst_b)) / 2
let worst_cd = (worst_c + worst_d + abs(worst_c - worst_d)) / 2
let worst_ef = (worst_e + worst_f + abs(worst_e - worst_f)) / 2
let worst_abcd = (worst_ab + worst_cd + abs(worst_ab - worst_cd)) / 2
let err_max_mv = (worst_abcd + worst_ef + abs(worst_abcd - worst_ef)) / 2

* range glitch: the largest move from the level before each change (and the reset) until 48 us after it
meas tran v_before_low_0ma find v(vout) at=99.99u
meas tran v_before_high_5ma find v(vout) at=209.99u
meas tran v_before_low_5ma find v(vout) at=259.99u
meas tran v_before_reset_5ma find v(vout) at=309.99u
meas tran v_before_high_0ma find v(vout) at=399.99u
let move_low_0ma = abs(v(vout) - v_before_low_0ma) * (time gt 100u) * (time lt 148u)
let move_high_5ma = abs(v(vout) - v_before_high_5ma) * (time gt 210u) * (time lt 258u)
let move_low_5ma = abs(v(vout) - v_before_low_5ma) * (time gt 260u) * (time lt 308u)
let move_reset_5ma = abs(v(vout) - v_before_reset_5ma) * (time gt 310u) * (time lt 358u)
let move_high_0ma = abs(v(vout) - v_before_high_0ma) * (time gt 400u) * (time lt 448u)
let glitch_low_0ma_mv = vecmax(move_low_0ma) * 1000
let glitch_high_5ma_mv = vecmax(move_high_5ma) * 1000
let glitch_low_5ma_mv = vecmax(move_low_5ma) * 1000
let glitch_reset_5ma_mv = vecmax(move_reset_5ma) * 1000
let glitch_high_0ma_mv = vecmax(move_high_0ma) * 1000
let glitch_0ma = (glitch_low_0ma_mv + glitch_high_0ma_mv + abs(glitch_low_0ma_mv - glitch_high_0ma_mv)) / 2
let glitch_5ma = (glitch_low_5ma_mv + glitch_high_5ma_mv + abs(glitch_low_5ma_mv - glitch_high_5ma_mv)) / 2
let glitch_change = (glitch_0ma + glitch_5ma + abs(glitch_0ma - glitch_5ma)) / 2
let range_glitch_mv = (glitch_change + glitch_reset_5ma_mv + abs(glitch_change - glitch_reset_5ma_mv)) / 2

* ready: low while a change is under way, high once the range is in place
meas tran ready_mid_change find v(ready) at=115u
meas tran ready_after_change find v(ready) at=147u
meas tran ready_mid_reset find v(ready) at=330u
meas tran ready_after_reset find v(ready) at=357u

* boost drive during each change: peak vbn above vss and peak vbp below vin
let vbn_up = v(xdut.xldo.xopen.vbn)
let vbp_down = v(vin) - v(xdut.xldo.xopen.vbp)
meas tran vbn_low_0ma max vbn_up from=100u to=148u
meas tran vbn_high_5ma max vbn_up from=210u to=258u
meas tran vbn_low_5ma max vbn_up from=260u to=308u
meas tran vbn_reset_5ma max vbn_up from=310u to=358u
meas tran vbn_high_0ma max vbn_up from=400u to=448u
meas tran vbp_low_0ma max vbp_down from=100u to=148u
meas tran vbp_high_5ma max vbp_down from=210u to=258u
meas tran vbp_low_5ma max vbp_down from=260u to=308u
meas tran vbp_reset_5ma max vbp_down from=310u to=358u
meas tran vbp_high_0ma max vbp_down from=400u to=448u
meas tran vbn_rest max vbn_up from=95u to=100u
meas tran vbp_rest max vbp_down from=95u to=100u
let vbn_peak_low_0ma_mv = vbn_low_0ma * 1000
let vbn_peak_high_5ma_mv = vbn_high_5ma * 1000
let vbn_peak_low_5ma_mv = vbn_low_5ma * 1000
let vbn_peak_reset_5ma_mv = vbn_reset_5ma * 1000
let vbn_peak_high_0ma_mv = vbn_high_0ma * 1000
let vbp_peak_low_0ma_mv = vbp_low_0ma * 1000
let vbp_peak_high_5ma_mv = vbp_high_5ma * 1000
let vbp_peak_low_5ma_mv = vbp_low_5ma * 1000
let vbp_peak_reset_5ma_mv = vbp_reset_5ma * 1000
let vbp_peak_high_0ma_mv = vbp_high_0ma * 1000
let vbn_rest_mv = vbn_rest * 1000
let vbp_rest_mv = vbp_rest * 1000

echo "err_max_mv = $&err_max_mv"
echo "range_glitch_mv = $&range_glitch_mv"
echo "glitch_to_low_0ma_mv = $&glitch_low_0ma_mv"
echo "glitch_to_high_5ma_mv = $&glitch_high_5ma_mv"
echo "glitch_to_low_5ma_mv = $&glitch_low_5ma_mv"
echo "glitch_to_high_0ma_mv = $&glitch_high_0ma_mv"
echo "glitch_reset_5ma_mv = $&glitch_reset_5ma_mv"
echo "vbn_rest_mv = $&vbn_rest_mv"
echo "vbn_peak_to_low_0ma_mv = $&vbn_peak_low_0ma_mv"
echo "vbn_peak_to_high_5ma_mv = $&vbn_peak_high_5ma_mv"
echo "vbn_peak_to_low_5ma_mv = $&vbn_peak_low_5ma_mv"
echo "vbn_peak_reset_5ma_mv = $&vbn_peak_reset_5ma_mv"
echo "vbn_peak_to_high_0ma_mv = $&vbn_peak_high_0ma_mv"
echo "vbp_rest_mv = $&vbp_rest_mv"
echo "vbp_peak_to_low_0ma_mv = $&vbp_peak_low_0ma_mv"
echo "vbp_peak_to_high_5ma_mv = $&vbp_peak_high_5ma_mv"
echo "vbp_peak_to_low_5ma_mv = $&vbp_peak_low_5ma_mv"
echo "vbp_peak_reset_5ma_mv = $&vbp_peak_reset_5ma_mv"
echo "vbp_peak_to_high_0ma_mv = $&vbp_peak_high_0ma_mv"
echo "err_hi_20ma_mv = $&e_hi_20ma"
echo "err_lo_5ma_mv = $&e_lo_5ma"
echo "err_lo_release_18us_mv = $&e_lo_release_18us"
.endc
.end
