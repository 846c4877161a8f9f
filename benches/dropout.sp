* dropout: VIN - VOUT at 20 mA where VOUT has fallen 1% below its value at VIN = 1.8 V, and headroom at 1.38 V
.include cells/ldo.spice
.include benches/harness.spice

vsupply supply 0 1.8
xsupply supply vin supply_feed
vreference reference 0 {vref}
xreference reference vref reference_feed
vhi hi_source 0 1.8
xhi hi_source hi logic_feed
xdut vin vout vref hi hi hi hi 0 ldo
cload vout 0 100p
iload vout 0 dc 20m

.control
set num_threads=1
save v(vin) v(vout) v(xdut.xopen.x) v(xdut.xopen.xerr.vset) v(xdut.xopen.xerr.sink) v(xdut.v1)
+ @m.xdut.xopen.xerr.xml7_0.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xopen.xerr.xmc7.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xopen.xerr.xm3_0.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xopen.xlvgc.xml5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
* the supply pin follows the sweep down through 1 Ohm at 20 mA; the logic pin follows too
dc vsupply 1.85 1.25 -0.0025
meas dc vout_ref find v(vout) when v(vin)=1.8
let target = 0.99 * vout_ref
meas dc vin_drop find v(vin) when v(vout)=target cross=1
meas dc vout_drop find v(vout) when v(vout)=target cross=1
let dropout_mv = (vin_drop - vout_drop) * 1000

* headroom at VIN = 1.38 V: drain-source voltage less saturation voltage
let ml7_margin = v(xdut.xopen.xerr.sink) - @m.xdut.xopen.xerr.xml7_0.msky130_fd_pr__nfet_01v8[vdsat]
let mc7_margin = v(xdut.xopen.xerr.vset) - v(xdut.xopen.xerr.sink) - @m.xdut.xopen.xerr.xmc7.msky130_fd_pr__nfet_01v8[vdsat]
let m3_margin = v(xdut.xopen.x) - @m.xdut.xopen.xerr.xm3_0.msky130_fd_pr__nfet_01v8[vdsat]
let ml5_margin = v(vin) - v(xdut.v1) - abs(@m.xdut.xopen.xlvgc.xml5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas dc headroom_ml7 find ml7_margin when v(vin)=1.38
meas dc headroom_mc7 find mc7_margin when v(vin)=1.38
meas dc headroom_m3 find m3_margin when v(vin)=1.38
meas dc headroom_ml5 find ml5_margin when v(vin)=1.38
meas dc vout_138 find v(vout) when v(vin)=1.38
let headroom_ml7_mv = headroom_ml7 * 1000
let headroom_mc7_mv = headroom_mc7 * 1000
let headroom_m3_mv = headroom_m3 * 1000
let headroom_ml5_mv = headroom_ml5 * 1000

echo "dropout_mv = $&dropout_mv"
echo "vout_at_1v8_v = $&vout_ref"
echo "vout_at_1v38_v = $&vout_138"
echo "headroom_ml7_mv = $&headroom_ml7_mv"
echo "headroom_mc7_mv = $&headroom_mc7_mv"
echo "headroom_m3_mv = $&headroom_m3_mv"
echo "headroom_ml5_mv = $&headroom_ml5_mv"
.endc
.end
