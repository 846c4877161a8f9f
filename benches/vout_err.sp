* vout_err: worst |VOUT - VREF| / VREF over DC loads of 0, 1, 5, 10 and 20 mA, high range, split at v1
.include cells/ldo.spice
.include benches/harness.spice

vsupply supply 0 {vdd}
xsupply supply vin supply_feed
vreference reference 0 {vref}
xreference reference vref reference_feed
vhi hi_source 0 {vdd}
xhi hi_source hi logic_feed
vawake awake_source 0 {vdd}
xawake awake_source awake logic_feed
xdut vin vout vref awake hi hi hi hi 0 ldo
cload vout 0 100p
iload vout 0 dc 0

.control
set num_threads=1
save v(vout) v(reference) v(xdut.v1)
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

* lvgc offset and the M1 to ML6 difference at no load
meas dc v1_0ma find v(xdut.v1) at=0
meas dc vref_0ma find v(reference) at=0
meas dc vout_0ma find v(vout) at=0
meas dc vout_20ma find v(vout) at=20m
let load_regulation_mv = (vout_0ma - vout_20ma) * 1000
let lvgc_offset_mv = (v1_0ma - vref_0ma) * 1000
let replica_diff_mv = (vout_0ma - v1_0ma) * 1000

echo "err_max_pct = $&err_max_pct"
echo "err_0ma_pct = $&err_0ma"
echo "err_20ma_pct = $&err_20ma"
echo "load_regulation_mv = $&load_regulation_mv"
echo "lvgc_offset_mv = $&lvgc_offset_mv"
echo "replica_diff_mv = $&replica_diff_mv"
.endc
.end
