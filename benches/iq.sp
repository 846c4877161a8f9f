* iq: supply current at no load, mean of the last 2 us of a settled transient, both ranges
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

.control
set num_threads=1
save i(vsupply) v(vout)
tran 10n 40u 0 100n
meas tran isupply_hi avg i(vsupply) from=38u to=40u
meas tran vout_hi avg v(vout) from=38u to=40u
let iq_hi_ua = -isupply_hi * 1e6
echo "iq_hi_ua = $&iq_hi_ua"
echo "vout_hi_v = $&vout_hi"

alter vhi dc = 0
tran 10n 60u 0 100n
meas tran isupply_lo avg i(vsupply) from=58u to=60u
meas tran vout_lo avg v(vout) from=58u to=60u
let iq_lo_ua = -isupply_lo * 1e6
echo "iq_lo_ua = $&iq_lo_ua"
echo "vout_lo_v = $&vout_lo"
.endc
.end
