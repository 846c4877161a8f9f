* dropout: VIN - VOUT at 20 mA where VOUT has fallen 1% below its value at VIN = 1.8 V, and headroom at 1.38 V
.include cells/ldo.spice
.include benches/harness.spice

vsupply supply 0 1.8
xsupply supply vin supply_feed
vreference reference 0 {vref}
xreference reference vref reference_feed
vhi hi_source 0 1.8
xhi hi_source hi logic_feed
vawake awake_source 0 1.8
xawake awake_source awake logic_feed
xdut vin vout vref awake hi hi hi hi 0 ldo
cload vout 0 100p
iload vout 0 dc 20m

* bench replica of one M3 unit at M3's gate and drain voltages, for its saturation voltage
* without reading a device inside the drawn core
ereplica_gate replica_gate 0 xdut.xopen.ibn_err 0 1
ereplica_drain replica_drain 0 xdut.xopen.x 0 1
xm3_replica replica_drain replica_gate 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
save v(vin) v(vout) v(xdut.xopen.x) v(xdut.v1)
+ @m.xm3_replica.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xopen.xlvgc.xml5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
* the supply pin follows the sweep down through 1 Ohm at 20 mA; the logic pin follows too
dc vsupply 1.85 1.15 -0.0025
meas dc vout_ref find v(vout) when v(vin)=1.8
let target = 0.99 * vout_ref
meas dc vin_drop find v(vin) when v(vout)=target cross=1
meas dc vout_drop find v(vout) when v(vout)=target cross=1
let dropout_mv = (vin_drop - vout_drop) * 1000

* headroom at VIN = 1.38 V: drain-source voltage less saturation voltage
* ML7 and its cascode sit on nets inside the drawn core; make records prints them
let m3_margin = v(xdut.xopen.x) - @m.xm3_replica.msky130_fd_pr__nfet_01v8[vdsat]
let ml5_margin = v(vin) - v(xdut.v1) - abs(@m.xdut.xopen.xlvgc.xml5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas dc headroom_m3 find m3_margin when v(vin)=1.38
meas dc headroom_ml5 find ml5_margin when v(vin)=1.38
meas dc vout_138 find v(vout) when v(vin)=1.38
let headroom_m3_mv = headroom_m3 * 1000
let headroom_ml5_mv = headroom_ml5 * 1000

echo "dropout_mv = $&dropout_mv"
echo "vout_at_1v8_v = $&vout_ref"
echo "vout_at_1v38_v = $&vout_138"
echo "headroom_m3_mv = $&headroom_m3_mv"
echo "headroom_ml5_mv = $&headroom_ml5_mv"
.endc
.end
