* regulate: power-up, load steps in the high range, a change to the low range and back, settled VOUT error
.include cells/ldo.spice
.include benches/harness.spice

vsupply supply 0 pwl(0 0 10u {vdd})
xsupply supply vin supply_feed
vreference reference 0 pwl(0 0 10u {vref})
xreference reference vref reference_feed
* hi is a vin-level pin: it follows the supply up, falls at 100 us (0 mA) and rises at 180 us (5 mA)
vhi hi_source 0 pwl(0 0 10u {vdd} 100u {vdd} 100.001u 0 180u 0 180.001u {vdd})
xhi hi_source hi logic_feed
xdut vin vout vref hi hi hi hi 0 ldo
cload vout 0 100p

* high range 0, 5, 20, 0 mA; low range 0, 1, 0, 5 mA; high range 5 mA
iload vout 0 pwl(0 0 40u 0 40.2u 5m 60u 5m 60.2u 20m 80u 20m 80.2u 0
+ 120u 0 120.2u 1m 140u 1m 140.2u 0 160u 0 160.2u 5m 200u 5m)

.control
set num_threads=1
save v(vout) v(reference)
+ @m.xdut.xopen.xerr.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xopen.xerr.xml6.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xopen.xerr.xm3b.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xopen.xerr.xm4b.msky130_fd_pr__pfet_01v8[id]
tran 5n 200u 0 50n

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
meas tran e_hi_5ma_again max deviation from=198u to=200u
let worst_a = (e_hi_0ma + e_hi_5ma + abs(e_hi_0ma - e_hi_5ma)) / 2
let worst_b = (e_hi_20ma + e_hi_0ma_again + abs(e_hi_20ma - e_hi_0ma_again)) / 2
let worst_c = (e_lo_0ma + e_lo_1ma + abs(e_lo_0ma - e_lo_1ma)) / 2
let worst_d = (e_lo_0ma_again + e_lo_5ma + abs(e_lo_0ma_again - e_lo_5ma)) / 2
let worst_ab = (worst_a + worst_b + abs(worst_a - worst_b)) / 2
let worst_cd = (worst_c + worst_d + abs(worst_c - worst_d)) / 2
let worst_abcd = (worst_ab + worst_cd + abs(worst_ab - worst_cd)) / 2
let err_max_mv = (worst_abcd + e_hi_5ma_again + abs(worst_abcd - e_hi_5ma_again)) / 2

* range glitch: the largest move from the settled level in the 18 us after each change
meas tran v_before_low find v(vout) at=99.99u
meas tran v_before_high find v(vout) at=179.99u
let move_low = abs(v(vout) - v_before_low) * (time gt 100u) * (time lt 118u)
let move_high = abs(v(vout) - v_before_high) * (time gt 180u) * (time lt 198u)
let glitch_low_mv = vecmax(move_low) * 1000
let glitch_high_mv = vecmax(move_high) * 1000
let range_glitch_mv = (glitch_low_mv + glitch_high_mv + abs(glitch_low_mv - glitch_high_mv)) / 2

* M1 current over I, and boost rest currents, at no load in each range
let m1_current = abs(@m.xdut.xopen.xerr.xm1.msky130_fd_pr__pfet_01v8_lvt[id])
let replica_current = abs(@m.xdut.xopen.xerr.xml6.msky130_fd_pr__pfet_01v8_lvt[id])
let m3b_current = abs(@m.xdut.xopen.xerr.xm3b.msky130_fd_pr__nfet_01v8[id])
let m4b_current = abs(@m.xdut.xopen.xerr.xm4b.msky130_fd_pr__pfet_01v8[id])
meas tran m1_hi avg m1_current from=98u to=100u
meas tran i_hi avg replica_current from=98u to=100u
meas tran m1_lo avg m1_current from=158u to=160u
meas tran i_lo avg replica_current from=158u to=160u
meas tran m3b_hi avg m3b_current from=98u to=100u
meas tran m4b_hi avg m4b_current from=98u to=100u
meas tran m3b_lo avg m3b_current from=158u to=160u
meas tran m4b_lo avg m4b_current from=158u to=160u
let m1_ratio_hi = m1_hi / i_hi
let m1_ratio_lo = m1_lo / i_lo
let boost_rest_hi_pct = (m3b_hi + m4b_hi) / i_hi * 100
let boost_rest_lo_pct = (m3b_lo + m4b_lo) / i_lo * 100

echo "err_max_mv = $&err_max_mv"
echo "range_glitch_mv = $&range_glitch_mv"
echo "glitch_to_low_mv = $&glitch_low_mv"
echo "glitch_to_high_mv = $&glitch_high_mv"
echo "err_hi_20ma_mv = $&e_hi_20ma"
echo "err_lo_5ma_mv = $&e_lo_5ma"
echo "m1_ratio_hi = $&m1_ratio_hi"
echo "m1_ratio_lo = $&m1_ratio_lo"
echo "boost_rest_hi_pct = $&boost_rest_hi_pct"
echo "boost_rest_lo_pct = $&boost_rest_lo_pct"
.endc
.end
