* regulate: power-up, load steps in the high range, range changes both ways at no load and at 5 mA, settled VOUT error
.include cells/ldo.spice
.include benches/harness.spice

vsupply supply 0 pwl(0 0 10u {vdd})
xsupply supply vin supply_feed
vreference reference 0 pwl(0 0 10u {vref})
xreference reference vref reference_feed
* hi is a vin-level pin that follows the supply up; range changes at 100 us (to low, 0 mA),
* 180 us (to high, 5 mA), 220 us (to low, 5 mA) and 280 us (to high, 0 mA)
vhi hi_source 0 pwl(0 0 10u {vdd} 100u {vdd} 100.001u 0 180u 0 180.001u {vdd}
+ 220u {vdd} 220.001u 0 280u 0 280.001u {vdd})
xhi hi_source hi logic_feed
xdut vin vout vref hi hi hi hi 0 ldo
cload vout 0 100p

* high range 0, 5, 20, 0 mA; low range 0, 1, 0, 5 mA; high 5 mA; low 5 mA; low and high 0 mA
* The 5 mA release in the low range winds the gate up and takes longer than 18 us to settle,
* so it gets 40 us before its window, and its error 18 us after the release is printed apart.
iload vout 0 pwl(0 0 40u 0 40.2u 5m 60u 5m 60.2u 20m 80u 20m 80.2u 0
+ 120u 0 120.2u 1m 140u 1m 140.2u 0 160u 0 160.2u 5m 240u 5m 240.2u 0 300u 0)

.control
set num_threads=1
save v(vout) v(reference) v(xdut.xopen.vbn) v(xdut.xopen.vbp) v(vin)
tran 5n 300u 0 50n

* settled error: the last 2 us of every load and range
let deviation = abs(v(vout) - v(reference)) * 1000
meas tran e_hi_0ma max deviation from=38u to=40u
meas tran e_hi_5ma max deviation from=58u to=60u
meas tran e_hi_20ma max deviation from=78u to=80u
meas tran e_hi_0ma_again max deviation from=98u to=100u
meas tran e_lo_0ma max deviation from=118u to=120u
meas tran e_lo_1ma max deviation from=138u to=140u
meas tran e_lo_0ma_again max deviation from=158u to=160u
meas tran e_lo_5ma max deviation from=178u to=180u
meas tran e_hi_5ma_again max deviation from=218u to=220u
meas tran e_lo_5ma_again max deviation from=238u to=240u
meas tran e_lo_release_18us max deviation from=257u to=258u
meas tran e_lo_0ma_last max deviation from=278u to=280u
meas tran e_hi_0ma_last max deviation from=298u to=300u
let worst_a = (e_hi_0ma + e_hi_5ma + abs(e_hi_0ma - e_hi_5ma)) / 2
let worst_b = (e_hi_20ma + e_hi_0ma_again + abs(e_hi_20ma - e_hi_0ma_again)) / 2
let worst_c = (e_lo_0ma + e_lo_1ma + abs(e_lo_0ma - e_lo_1ma)) / 2
let worst_d = (e_lo_0ma_again + e_lo_5ma + abs(e_lo_0ma_again - e_lo_5ma)) / 2
let worst_e = (e_hi_5ma_again + e_lo_5ma_again + abs(e_hi_5ma_again - e_lo_5ma_again)) / 2
let worst_f = (e_lo_0ma_last + e_hi_0ma_last + abs(e_lo_0ma_last - e_hi_0ma_last)) / 2
let worst_ab = (worst_a + worst_b + abs(worst_a - worst_b)) / 2
let worst_cd = (worst_c + worst_d + abs(worst_c - worst_d)) / 2
let worst_ef = (worst_e + worst_f + abs(worst_e - worst_f)) / 2
let worst_abcd = (worst_ab + worst_cd + abs(worst_ab - worst_cd)) / 2
let err_max_mv = (worst_abcd + worst_ef + abs(worst_abcd - worst_ef)) / 2

* range glitch: the largest move from the settled level in the 18 us after each change
meas tran v_before_low_0ma find v(vout) at=99.99u
meas tran v_before_high_5ma find v(vout) at=179.99u
meas tran v_before_low_5ma find v(vout) at=219.99u
meas tran v_before_high_0ma find v(vout) at=279.99u
let move_low_0ma = abs(v(vout) - v_before_low_0ma) * (time gt 100u) * (time lt 118u)
let move_high_5ma = abs(v(vout) - v_before_high_5ma) * (time gt 180u) * (time lt 198u)
let move_low_5ma = abs(v(vout) - v_before_low_5ma) * (time gt 220u) * (time lt 238u)
let move_high_0ma = abs(v(vout) - v_before_high_0ma) * (time gt 280u) * (time lt 298u)
let glitch_low_0ma_mv = vecmax(move_low_0ma) * 1000
let glitch_high_5ma_mv = vecmax(move_high_5ma) * 1000
let glitch_low_5ma_mv = vecmax(move_low_5ma) * 1000
let glitch_high_0ma_mv = vecmax(move_high_0ma) * 1000
let glitch_0ma = (glitch_low_0ma_mv + glitch_high_0ma_mv + abs(glitch_low_0ma_mv - glitch_high_0ma_mv)) / 2
let glitch_5ma = (glitch_low_5ma_mv + glitch_high_5ma_mv + abs(glitch_low_5ma_mv - glitch_high_5ma_mv)) / 2
let range_glitch_mv = (glitch_0ma + glitch_5ma + abs(glitch_0ma - glitch_5ma)) / 2

* boost drive during each change: peak vbn above vss and peak vbp below vin
let vbn_up = v(xdut.xopen.vbn)
let vbp_down = v(vin) - v(xdut.xopen.vbp)
meas tran vbn_low_0ma max vbn_up from=100u to=118u
meas tran vbn_high_5ma max vbn_up from=180u to=198u
meas tran vbn_low_5ma max vbn_up from=220u to=238u
meas tran vbn_high_0ma max vbn_up from=280u to=298u
meas tran vbp_low_0ma max vbp_down from=100u to=118u
meas tran vbp_high_5ma max vbp_down from=180u to=198u
meas tran vbp_low_5ma max vbp_down from=220u to=238u
meas tran vbp_high_0ma max vbp_down from=280u to=298u
meas tran vbn_rest max vbn_up from=95u to=100u
meas tran vbp_rest max vbp_down from=95u to=100u
let vbn_peak_low_0ma_mv = vbn_low_0ma * 1000
let vbn_peak_high_5ma_mv = vbn_high_5ma * 1000
let vbn_peak_low_5ma_mv = vbn_low_5ma * 1000
let vbn_peak_high_0ma_mv = vbn_high_0ma * 1000
let vbp_peak_low_0ma_mv = vbp_low_0ma * 1000
let vbp_peak_high_5ma_mv = vbp_high_5ma * 1000
let vbp_peak_low_5ma_mv = vbp_low_5ma * 1000
let vbp_peak_high_0ma_mv = vbp_high_0ma * 1000
let vbn_rest_mv = vbn_rest * 1000
let vbp_rest_mv = vbp_rest * 1000

echo "err_max_mv = $&err_max_mv"
echo "range_glitch_mv = $&range_glitch_mv"
echo "glitch_to_low_0ma_mv = $&glitch_low_0ma_mv"
echo "glitch_to_high_5ma_mv = $&glitch_high_5ma_mv"
echo "glitch_to_low_5ma_mv = $&glitch_low_5ma_mv"
echo "glitch_to_high_0ma_mv = $&glitch_high_0ma_mv"
echo "vbn_rest_mv = $&vbn_rest_mv"
echo "vbn_peak_to_low_0ma_mv = $&vbn_peak_low_0ma_mv"
echo "vbn_peak_to_high_5ma_mv = $&vbn_peak_high_5ma_mv"
echo "vbn_peak_to_low_5ma_mv = $&vbn_peak_low_5ma_mv"
echo "vbn_peak_to_high_0ma_mv = $&vbn_peak_high_0ma_mv"
echo "vbp_rest_mv = $&vbp_rest_mv"
echo "vbp_peak_to_low_0ma_mv = $&vbp_peak_low_0ma_mv"
echo "vbp_peak_to_high_5ma_mv = $&vbp_peak_high_5ma_mv"
echo "vbp_peak_to_low_5ma_mv = $&vbp_peak_low_5ma_mv"
echo "vbp_peak_to_high_0ma_mv = $&vbp_peak_high_0ma_mv"
echo "err_hi_20ma_mv = $&e_hi_20ma"
echo "err_lo_5ma_mv = $&e_lo_5ma"
echo "err_lo_release_18us_mv = $&e_lo_release_18us"
.endc
.end
