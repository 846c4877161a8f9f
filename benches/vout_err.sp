* vout_err: worst |VOUT - VREF| / VREF over DC loads of 0, 1, 5, 10 and 20 mA, high range, and boost rest currents
.include cells/ldo.spice
.include benches/harness.spice

vsupply supply 0 {vdd}
xsupply supply vin supply_feed
vreference reference 0 {vref}
xreference reference vref reference_feed
vhi hi_source 0 {vdd}
xhi hi_source hi logic_feed
xdut vin vout vref hi hi hi hi 0 ldo
cload vout 0 100p
iload vout 0 dc 0

.control
set num_threads=1
save v(vout) v(reference)
+ @m.xdut.xopen.xerr.xm3b.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xopen.xerr.xm4b.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xopen.xerr.xml6.msky130_fd_pr__pfet_01v8_lvt[id]
dc iload 0 20m 1m
let error = abs(v(vout) - v(reference)) / v(reference) * 100
meas dc err_0ma find error at=0
meas dc err_1ma find error at=1m
meas dc err_5ma find error at=5m
meas dc err_10ma find error at=10m
meas dc err_20ma find error at=20m
let worst_low = (err_0ma + err_1ma + abs(err_0ma - err_1ma)) / 2
let worst_mid = (err_5ma + err_10ma + abs(err_5ma - err_10ma)) / 2
let worst_two = (worst_low + worst_mid + abs(worst_low - worst_mid)) / 2
let err_max_pct = (worst_two + err_20ma + abs(worst_two - err_20ma)) / 2

* boost rest currents at no load, as a share of I
let m3b_rest = abs(@m.xdut.xopen.xerr.xm3b.msky130_fd_pr__nfet_01v8[id])
let m4b_rest = abs(@m.xdut.xopen.xerr.xm4b.msky130_fd_pr__pfet_01v8[id])
let replica = abs(@m.xdut.xopen.xerr.xml6.msky130_fd_pr__pfet_01v8_lvt[id])
meas dc m3b_amps find m3b_rest at=0
meas dc m4b_amps find m4b_rest at=0
meas dc replica_amps find replica at=0
let boost_m3b_rest_pct = m3b_amps / replica_amps * 100
let boost_m4b_rest_pct = m4b_amps / replica_amps * 100
let boost_m3b_rest_na = m3b_amps * 1e9
let boost_m4b_rest_na = m4b_amps * 1e9
meas dc vout_0ma find v(vout) at=0
meas dc vout_20ma find v(vout) at=20m
let load_regulation_mv = (vout_0ma - vout_20ma) * 1000

echo "err_max_pct = $&err_max_pct"
echo "err_0ma_pct = $&err_0ma"
echo "err_20ma_pct = $&err_20ma"
echo "load_regulation_mv = $&load_regulation_mv"
echo "boost_m3b_rest_na = $&boost_m3b_rest_na"
echo "boost_m4b_rest_na = $&boost_m4b_rest_na"
echo "boost_m3b_rest_pct = $&boost_m3b_rest_pct"
echo "boost_m4b_rest_pct = $&boost_m4b_rest_pct"
.endc
.end
