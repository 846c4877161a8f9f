* core: err, ota_t, ota_b and dynbias alone, worst settled |VOUT - VREF| at no load and at 20 mA, high range
.include benches/harness.spice

vsupply supply 0 {vdd}
xsupply supply vin supply_feed
vreference vref 0 {vref}

* v1 stands for lvgc's output stage
rv1 vref v1 1k

* reference lines at the bias cell's high-range levels
iibn_err vin ibn_err dc 1.125u
iibp_err ibp_err 0 dc 0.5625u
iibn_ota vin ibn_ota dc 0.5u
iibp_ota ibp_ota 0 dc 0.5u
iibn_dyn vin ibn_dyn dc 0.375u

* OTA common-mode levels, each input through the high-pass resistor
vcm_t cm_t_source 0 0.77
rcm_t cm_t_source vcm_t 100k
rhp_t vcm_t hp_t 400k
vcm_b cm_b_source 0 0.12
rcm_b cm_b_source vcm_b 100k
rhp_b vcm_b hp_b 400k

xerr vin vout vg x v1 vdyn vbn vbp ibn_err ibp_err 0 err
xota_t vin vcm_t hp_t vbp ibn_ota 0 ota_t
xota_b vin vcm_b hp_b vbn kick_ota ibp_ota 0 ota_b
xdynbias vin vbn vdyn kick_dyn ibn_dyn 0 dynbias

* kick capacitors from VOUT, as in hpf
ckick_ota vout kick_ota 0.8p
ckick_dyn vout kick_dyn 1.8p
ckick_tail vout ibn_ota 5.4p

* pass device, all four segments on
xpass0a vout vg vin vin sky130_fd_pr__pfet_01v8 w=562.5 l=0.18 nf=75 ad=82.65 as=82.65 pd=592 ps=592
xpass0b vout vg vin vin sky130_fd_pr__pfet_01v8 w=562.5 l=0.18 nf=75 ad=82.65 as=82.65 pd=592 ps=592
xpass1a vout vg vin vin sky130_fd_pr__pfet_01v8 w=562.5 l=0.18 nf=75 ad=82.65 as=82.65 pd=592 ps=592
xpass1b vout vg vin vin sky130_fd_pr__pfet_01v8 w=562.5 l=0.18 nf=75 ad=82.65 as=82.65 pd=592 ps=592
xpass2a vout vg vin vin sky130_fd_pr__pfet_01v8 w=562.5 l=0.18 nf=75 ad=82.65 as=82.65 pd=592 ps=592
xpass2b vout vg vin vin sky130_fd_pr__pfet_01v8 w=562.5 l=0.18 nf=75 ad=82.65 as=82.65 pd=592 ps=592
xpass3a vout vg vin vin sky130_fd_pr__pfet_01v8 w=562.5 l=0.18 nf=75 ad=82.65 as=82.65 pd=592 ps=592
xpass3b vout vg vin vin sky130_fd_pr__pfet_01v8 w=562.5 l=0.18 nf=75 ad=82.65 as=82.65 pd=592 ps=592

* Miller and coupling capacitors and the on-chip load
cmiller vout vg 9.1p
ccouple vout x 12.7p
cload vout 0 100p
iload vout 0 dc 0

.control
set num_threads=1
save v(vout) v(vref)
dc iload 0 20m 1m
let error = abs(v(vout) - v(vref)) * 1000
meas dc err_0ma_mv find error at=0
meas dc err_20ma_mv find error at=20m
let err_mv = (err_0ma_mv + err_20ma_mv + abs(err_0ma_mv - err_20ma_mv)) / 2
echo "err_mv = $&err_mv"
echo "err_0ma_mv = $&err_0ma_mv"
echo "err_20ma_mv = $&err_20ma_mv"
.endc
.end
