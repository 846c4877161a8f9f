* records: device currents and headroom inside the drawn core, schematic only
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
save v(vin) v(vout) v(xdut.xopen.xerr.vset) v(xdut.xopen.xerr.sink)
+ @m.xdut.xopen.xerr.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xopen.xerr.xml6.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xopen.xerr.xm3b.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xopen.xerr.xm4b.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xopen.xerr.xml7_0.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xopen.xerr.xmc7.msky130_fd_pr__nfet_01v8[vdsat]

* M1 over its replica, and boost rest currents, at no load in each range
dc iload 0 1u 1u
let m1_current = abs(@m.xdut.xopen.xerr.xm1.msky130_fd_pr__pfet_01v8_lvt[id])
let replica_current = abs(@m.xdut.xopen.xerr.xml6.msky130_fd_pr__pfet_01v8_lvt[id])
let m3b_current = abs(@m.xdut.xopen.xerr.xm3b.msky130_fd_pr__nfet_01v8[id])
let m4b_current = abs(@m.xdut.xopen.xerr.xm4b.msky130_fd_pr__pfet_01v8[id])
meas dc m1_hi find m1_current at=0
meas dc i_hi find replica_current at=0
meas dc m3b_hi find m3b_current at=0
meas dc m4b_hi find m4b_current at=0
let m1_ratio_hi = m1_hi / i_hi
let replica_hi_ua = i_hi * 1e6
let m3b_rest_hi_na = m3b_hi * 1e9
let m4b_rest_hi_na = m4b_hi * 1e9
let boost_rest_hi_pct = (m3b_hi + m4b_hi) / i_hi * 100
set ratio_hi = $&m1_ratio_hi
set replica_hi = $&replica_hi_ua
set m3b_hi_na = $&m3b_rest_hi_na
set m4b_hi_na = $&m4b_rest_hi_na
set rest_hi = $&boost_rest_hi_pct

alter vhi dc = 0
dc iload 0 1u 1u
let m1_current = abs(@m.xdut.xopen.xerr.xm1.msky130_fd_pr__pfet_01v8_lvt[id])
let replica_current = abs(@m.xdut.xopen.xerr.xml6.msky130_fd_pr__pfet_01v8_lvt[id])
let m3b_current = abs(@m.xdut.xopen.xerr.xm3b.msky130_fd_pr__nfet_01v8[id])
let m4b_current = abs(@m.xdut.xopen.xerr.xm4b.msky130_fd_pr__pfet_01v8[id])
meas dc m1_lo find m1_current at=0
meas dc i_lo find replica_current at=0
meas dc m3b_lo find m3b_current at=0
meas dc m4b_lo find m4b_current at=0
let m1_ratio_lo = m1_lo / i_lo
let replica_lo_ua = i_lo * 1e6
let m3b_rest_lo_na = m3b_lo * 1e9
let m4b_rest_lo_na = m4b_lo * 1e9
let boost_rest_lo_pct = (m3b_lo + m4b_lo) / i_lo * 100
set ratio_lo = $&m1_ratio_lo
set replica_lo = $&replica_lo_ua
set m3b_lo_na = $&m3b_rest_lo_na
set m4b_lo_na = $&m4b_rest_lo_na
set rest_lo = $&boost_rest_lo_pct

* ML7 and its cascode at VIN = 1.38 V and 20 mA, high range; the supply pin follows through 1 Ohm
alter vhi dc = 1.8
alter iload dc = 20m
dc vsupply 1.42 1.38 -0.0025
let ml7_margin = v(xdut.xopen.xerr.sink) - @m.xdut.xopen.xerr.xml7_0.msky130_fd_pr__nfet_01v8[vdsat]
let mc7_margin = v(xdut.xopen.xerr.vset) - v(xdut.xopen.xerr.sink) - @m.xdut.xopen.xerr.xmc7.msky130_fd_pr__nfet_01v8[vdsat]
meas dc headroom_ml7 find ml7_margin when v(vin)=1.38
meas dc headroom_mc7 find mc7_margin when v(vin)=1.38
let headroom_ml7_mv = headroom_ml7 * 1000
let headroom_mc7_mv = headroom_mc7 * 1000

echo "m1_ratio_hi = $ratio_hi"
echo "m1_ratio_lo = $ratio_lo"
echo "replica_hi_ua = $replica_hi"
echo "replica_lo_ua = $replica_lo"
echo "m3b_rest_hi_na = $m3b_hi_na"
echo "m4b_rest_hi_na = $m4b_hi_na"
echo "m3b_rest_lo_na = $m3b_lo_na"
echo "m4b_rest_lo_na = $m4b_lo_na"
echo "boost_rest_hi_pct = $rest_hi"
echo "boost_rest_lo_pct = $rest_lo"
echo "headroom_ml7_mv = $&headroom_ml7_mv"
echo "headroom_mc7_mv = $&headroom_mc7_mv"
.endc
.end
