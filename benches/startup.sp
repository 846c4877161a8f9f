* startup: VIN ramped from 0 in 10 us with every node at 0 V and no load, rangectl in reset, time until VOUT stays within 3% of VREF
.include cells/ldo.spice
.include benches/harness.spice

vsupply supply 0 pwl(0 0 10u {vdd})
xsupply supply vin supply_feed
vreference reference 0 pwl(0 0 10u {vref})
xreference reference vref reference_feed
* always-on pins: the 32.768 kHz clock, reset held until 12 us, and hi following the supply up
vclock clock_source 0 pulse(0 {vdd} 11u 1n 1n 15.26u 30.52u)
xclock clock_source clk logic_feed
vreset reset_source 0 pwl(0 0 12u 0 12.001u {vdd})
xreset reset_source rst_n logic_feed
vhi hi_source 0 pwl(0 0 10u {vdd})
xhi hi_source hi logic_feed
vsleep sleep_source 0 0
xsleep sleep_source sleep logic_feed
xdut vin vout vref hi sleep clk rst_n ready 0 succor
cload vout 0 100p

.control
set num_threads=1
save v(vout) v(reference)
tran 5n 90u 0 50n uic
* the last sample outside the 3% band, counted from the end of the ramp; never inside gives 80 us
let outside = time * (abs(v(vout) - v(reference)) gt 0.03 * v(reference))
let t_reg_us = (vecmax(outside) - 10u) * 1e6
meas tran vout_end avg v(vout) from=88u to=90u

* climb rate up to 95% of VREF: from the later of the ramp's end and VOUT at half VREF, or
* from half VREF where VOUT is there before the ramp ends
let half_ref = 0.5 * v(reference)
let near_ref = 0.95 * v(reference)
meas tran t_half when v(vout)=half_ref cross=1
meas tran t_near when v(vout)=near_ref cross=1
meas tran vout_ramp_end find v(vout) at=10u
meas tran vref_end find v(reference) at=89u
let from_ramp_end = (t_near gt 10u) * (t_half lt 10u)
let t_from = t_half + from_ramp_end * (10u - t_half)
let v_from = 0.5 * vref_end + from_ramp_end * (vout_ramp_end - 0.5 * vref_end)
let climb_mv_per_us = (0.95 * vref_end - v_from) / (t_near - t_from) * 1e-3
echo "t_reg_us = $&t_reg_us"
echo "climb_rate_mv_per_us = $&climb_mv_per_us"
echo "vout_at_ramp_end_v = $&vout_ramp_end"
echo "vout_end_v = $&vout_end"
.endc
.end
