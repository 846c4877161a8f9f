* leak: current that the pass device's three off segments put into the pass gate, over the gate's range
.include benches/harness.spice

vsupply supply 0 {vdd}
xsupply supply vin supply_feed
vout vout 0 {vref}
vgate vin vg dc 0.5
xpass vin vout vg 0 0 0 0 pass

.control
set num_threads=1
save i(vgate) v(vin)

* The gate rests from about 0.1 V to 0.9 V below vin over loads, ranges and corners. Current
* that the cell puts into vg leaves through vgate from its negative node, so i(vgate) is negative.
dc vgate 0.1 1.0 0.02
let leak = -i(vgate)
meas dc leak_max max leak
let vg_leak_na = leak_max * 1e9
echo "vg_leak_na = $&vg_leak_na"
.endc
.end
