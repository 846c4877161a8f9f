* step_lo: load step 0.05 to 5 mA with 200 ns edges, low range, then load bursts and the release
.include cells/ldo.spice
.include benches/harness.spice

vsupply supply 0 {vdd}
xsupply supply vin supply_feed
vreference reference 0 {vref}
xreference reference vref reference_feed
vhi hi_source 0 0
xhi hi_source hi logic_feed
vawake awake_source 0 {vdd}
xawake awake_source awake logic_feed
xdut vin vout vref awake hi hi hi hi 0 ldo
cload vout 0 100p

* step at 15 us, bursts 5-0.05-5 mA with gaps of 20 ns, 100 ns, 500 ns and 2 us, release at 80 us
iload vout 0 pwl(0 0.05m 15u 0.05m 15.2u 5m
+ 30u 5m 30.2u 0.05m 30.22u 0.05m 30.42u 5m
+ 42u 5m 42.2u 0.05m 42.3u 0.05m 42.5u 5m
+ 54u 5m 54.2u 0.05m 54.7u 0.05m 54.9u 5m
+ 66u 5m 66.2u 0.05m 68.2u 0.05m 68.4u 5m
+ 80u 5m 80.2u 0.05m)

* boost current and headroom
* A copy of M3B (same size) sees vbn at its gate and x at its drain, so the boost current and
* its saturation voltage read the same on the schematic and on the extracted core.
ecopy_gate copy_gate 0 xdut.xopen.vbn 0 1
ecopy_drain copy_drain 0 xdut.xopen.x 0 1
xcopy copy_drain copy_gate 0 0 sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 nf=5 ad=3.05 as=3.05 pd=23.1 ps=23.1

.control
set num_threads=1
save v(vout) v(xdut.xopen.vbn) v(xdut.xopen.x) v(xdut.xopen.vdyn)
+ @m.xcopy.msky130_fd_pr__nfet_01v8[id] @m.xcopy.msky130_fd_pr__nfet_01v8[vdsat]
tran 1n 100u 0 2.5n

* VOUT for the datasheet's plot
wrdata vout.txt v(vout)

* single step
meas tran vbefore find v(vout) at=14.99u
meas tran vlow min v(vout) from=15u to=20u
let undershoot_mv = (vbefore - vlow) * 1000
* vbn past the boost dead band; a run where it never crosses keeps the 1 s start value
let tvbn = 1
meas tran tvbn when v(xdut.xopen.vbn)=0.5 rise=1 from=15u to=20u
let t_vbn_ns = (tvbn - 15u) * 1e9

* x, vdyn and the boost during the step
meas tran xlow min v(xdut.xopen.x) from=15u to=20u
meas tran vdynhigh max v(xdut.xopen.vdyn) from=15u to=20u
meas tran boost_peak max @m.xcopy.msky130_fd_pr__nfet_01v8[id] from=15u to=20u
let x_min_mv = xlow * 1000
let vdyn_peak_mv = vdynhigh * 1000
let boost_peak_ua = boost_peak * 1e6
* least x - vdsat(M3B) while the boost carries more than a tenth of its peak; 1 V elsewhere
let window = (time gt 15u) * (time lt 20u)
let boosting = window * (@m.xcopy.msky130_fd_pr__nfet_01v8[id] gt 0.1 * boost_peak)
let margin = v(xdut.xopen.x) - @m.xcopy.msky130_fd_pr__nfet_01v8[vdsat]
let x_margin_mv = vecmin(boosting * margin + (1 - boosting) * 1) * 1000

* bursts: the settled 5 mA level minus the least value after the load returns
meas tran vb1 find v(vout) at=29.99u
meas tran vm1 min v(vout) from=30.22u to=35.22u
meas tran vb2 find v(vout) at=41.99u
meas tran vm2 min v(vout) from=42.3u to=47.3u
meas tran vb3 find v(vout) at=53.99u
meas tran vm3 min v(vout) from=54.7u to=59.7u
meas tran vb4 find v(vout) at=65.99u
meas tran vm4 min v(vout) from=68.2u to=73.2u
let burst_20ns_mv = (vb1 - vm1) * 1000
let burst_100ns_mv = (vb2 - vm2) * 1000
let burst_500ns_mv = (vb3 - vm3) * 1000
let burst_2us_mv = (vb4 - vm4) * 1000
let burst_short = (burst_20ns_mv + burst_100ns_mv + abs(burst_20ns_mv - burst_100ns_mv)) / 2
let burst_long = (burst_500ns_mv + burst_2us_mv + abs(burst_500ns_mv - burst_2us_mv)) / 2
let burst_undershoot_mv = (burst_short + burst_long + abs(burst_short - burst_long)) / 2

* burst overshoot, apart: the highest VOUT from each release to 5 us after the load returns
meas tran vp1 max v(vout) from=30u to=35.22u
meas tran vp2 max v(vout) from=42u to=47.3u
meas tran vp3 max v(vout) from=54u to=59.7u
meas tran vp4 max v(vout) from=66u to=73.2u
let over12 = (vp1 - vb1 + vp2 - vb2 + abs(vp1 - vb1 - vp2 + vb2)) / 2
let over34 = (vp3 - vb3 + vp4 - vb4 + abs(vp3 - vb3 - vp4 + vb4)) / 2
let burst_overshoot_mv = (over12 + over34 + abs(over12 - over34)) / 2 * 1000

* release
meas tran vhigh max v(vout) from=80u to=85u
meas tran vloaded find v(vout) at=79.99u
let overshoot_mv = (vhigh - vloaded) * 1000

* settling: the last time VOUT is more than 12 mV from its final level, from the end of the
* step's edge and of the release's edge; 0 where it never leaves the band
meas tran vfinal_step avg v(vout) from=29u to=29.9u
meas tran vfinal_release avg v(vout) from=98u to=100u
let outside_step = time * (abs(v(vout) - vfinal_step) gt 12m) * (time gt 15.2u) * (time lt 29.9u)
let outside_release = time * (abs(v(vout) - vfinal_release) gt 12m) * (time gt 80.2u) * (time lt 98u)
let late_step = (vecmax(outside_step) - 15.2u) * 1e6
let late_release = (vecmax(outside_release) - 80.2u) * 1e6
let settle_step_us = (late_step + abs(late_step)) / 2
let settle_release_us = (late_release + abs(late_release)) / 2
let settle_us = (settle_step_us + settle_release_us + abs(settle_step_us - settle_release_us)) / 2

echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "settle_us = $&settle_us"
echo "settle_step_us = $&settle_step_us"
echo "settle_release_us = $&settle_release_us"
echo "t_vbn_ns = $&t_vbn_ns"
echo "x_min_mv = $&x_min_mv"
echo "vdyn_peak_mv = $&vdyn_peak_mv"
echo "boost_peak_ua = $&boost_peak_ua"
echo "x_margin_mv = $&x_margin_mv"
echo "burst_20ns_mv = $&burst_20ns_mv"
echo "burst_100ns_mv = $&burst_100ns_mv"
echo "burst_500ns_mv = $&burst_500ns_mv"
echo "burst_2us_mv = $&burst_2us_mv"
echo "burst_undershoot_mv = $&burst_undershoot_mv"
echo "burst_overshoot_mv = $&burst_overshoot_mv"
.endc
.end
