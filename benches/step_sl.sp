* step_sl: load step 0.01 to 0.5 mA and back with 200 ns edges in the sleep range, 5 us and then 50 us between edges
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

* a step at 20 us released 5 us later, then a step at 75 us released at 125 us
iload vout 0 pwl(0 0.01m 20u 0.01m 20.2u 0.5m 25u 0.5m 25.2u 0.01m
+ 75u 0.01m 75.2u 0.5m 125u 0.5m 125.2u 0.01m)

* a time point every 2 ns for 300 ns after each load rise, where the dip lasts tens of ns
vmark1 mark1 0 pulse(0 1 20u 2n 2n 0 4n 75)
vmark2 mark2 0 pulse(0 1 75u 2n 2n 0 4n 75)

* boost current and headroom, read on a copy of M3B as in step_lo
ecopy_gate copy_gate 0 xdut.xopen.vbn 0 1
ecopy_drain copy_drain 0 xdut.xopen.x 0 1
xcopy copy_drain copy_gate 0 0 sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 nf=5 ad=3.05 as=3.05 pd=23.1 ps=23.1

.control
set num_threads=1
save v(vout) v(xdut.xopen.vbn) v(xdut.xopen.vbp) v(xdut.xopen.x) v(xdut.xopen.vdyn)
+ @m.xcopy.msky130_fd_pr__nfet_01v8[id] @m.xcopy.msky130_fd_pr__nfet_01v8[vdsat]
tran 2n 200u 0 20n

wrdata vout_sl.txt v(vout)

* undershoot of each step, from VOUT just before it to its least value until the release
meas tran vb1 find v(vout) at=19.99u
meas tran vm1 min v(vout) from=20u to=25u
meas tran vb2 find v(vout) at=74.99u
meas tran vm2 min v(vout) from=75u to=80u
let under_5us_mv = (vb1 - vm1) * 1000
let under_50us_mv = (vb2 - vm2) * 1000
let undershoot_mv = max(under_5us_mv, under_50us_mv)

* overshoot of each release, 5 us and 50 us after its step
meas tran vr1 find v(vout) at=24.99u
meas tran vp1 max v(vout) from=25u to=75u
meas tran vr2 find v(vout) at=124.99u
meas tran vp2 max v(vout) from=125u to=200u
let over_5us_mv = (vp1 - vr1) * 1000
let over_50us_mv = (vp2 - vr2) * 1000
let overshoot_mv = max(over_5us_mv, over_50us_mv)

* settling of the second step and its release to 12 mV of the level each ends at
meas tran vfinal_step avg v(vout) from=123u to=124.9u
meas tran vfinal_release avg v(vout) from=195u to=200u
let outside_step = time * (abs(v(vout) - vfinal_step) gt 12m) * (time gt 75.2u) * (time lt 124.9u)
let outside_release = time * (abs(v(vout) - vfinal_release) gt 12m) * (time gt 125.2u) * (time lt 195u)
let late_step = (vecmax(outside_step) - 75.2u) * 1e6
let late_release = (vecmax(outside_release) - 125.2u) * 1e6
let settle_step_us = max(late_step, 0)
let settle_release_us = max(late_release, 0)
let settle_us = max(settle_step_us, settle_release_us)

* least x less M3B's saturation voltage while the boost carries over a tenth of its peak
let window = (time gt 20u) * (time lt 200u)
meas tran boost_peak max @m.xcopy.msky130_fd_pr__nfet_01v8[id] from=20u to=200u
let boosting = window * (@m.xcopy.msky130_fd_pr__nfet_01v8[id] gt 0.1 * boost_peak)
let margin = v(xdut.xopen.x) - @m.xcopy.msky130_fd_pr__nfet_01v8[vdsat]
let x_margin_mv = vecmin(boosting * margin + (1 - boosting) * 1) * 1000
meas tran xlow min v(xdut.xopen.x) from=20u to=200u
let x_min_mv = xlow * 1000
let boost_peak_ua = boost_peak * 1e6

* the boost outputs at rest before the first step
meas tran vbn_rest find v(xdut.xopen.vbn) at=19.99u
meas tran vbp_rest find v(xdut.xopen.vbp) at=19.99u
let vbn_rest_mv = vbn_rest * 1000
let vbp_rest_mv = vbp_rest * 1000

echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "under_5us_mv = $&under_5us_mv"
echo "under_50us_mv = $&under_50us_mv"
echo "over_5us_mv = $&over_5us_mv"
echo "over_50us_mv = $&over_50us_mv"
echo "settle_us = $&settle_us"
echo "settle_step_us = $&settle_step_us"
echo "settle_release_us = $&settle_release_us"
echo "x_margin_mv = $&x_margin_mv"
echo "x_min_mv = $&x_min_mv"
echo "boost_peak_ua = $&boost_peak_ua"
echo "vbn_rest_mv = $&vbn_rest_mv"
echo "vbp_rest_mv = $&vbp_rest_mv"
.endc
.end
