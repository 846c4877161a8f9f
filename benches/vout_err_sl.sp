* vout_err_sl: worst |VOUT - VREF| / VREF at DC loads of 0 and 0.5 mA in the sleep range
.include cells/ldo.spice
.include benches/harness.spice

vsupply supply 0 {vdd}
xsupply supply vin supply_feed
vreference reference 0 {vref}
xreference reference vref reference_feed
vrange range_source 0 0
xrange range_source range logic_feed
xdut vin vout vref range range range range range 0 ldo
cload vout 0 100p
iload vout 0 dc 0

.control
set num_threads=1
save v(vout) v(reference) v(xdut.v1)
dc iload 0 0.5m 0.05m
let error = abs(v(vout) - v(reference)) / v(reference) * 100
meas dc err_0ma find error at=0
meas dc err_500ua find error at=0.5m
let err_max_pct = max(err_0ma, err_500ua)

* lvgc offset and the M1 to ML6 difference at no load
meas dc v1_0ma find v(xdut.v1) at=0
meas dc vref_0ma find v(reference) at=0
meas dc vout_0ma find v(vout) at=0
meas dc vout_500ua find v(vout) at=0.5m
let load_regulation_mv = (vout_0ma - vout_500ua) * 1000
let lvgc_offset_mv = (v1_0ma - vref_0ma) * 1000
let replica_diff_mv = (vout_0ma - v1_0ma) * 1000

echo "err_max_pct = $&err_max_pct"
echo "err_0ma_pct = $&err_0ma"
echo "err_500ua_pct = $&err_500ua"
echo "load_regulation_mv = $&load_regulation_mv"
echo "lvgc_offset_mv = $&lvgc_offset_mv"
echo "replica_diff_mv = $&replica_diff_mv"
.endc
.end
