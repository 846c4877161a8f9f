* wake: sleep to high through rangectl at its least clock period, then 20 mA as soon as ready allows
.include cells/ldo.spice
.include benches/harness.spice

vsupply supply 0 pwl(0 0 10u {vdd})
xsupply supply vin supply_feed
vreference reference 0 pwl(0 0 10u {vref})
xreference reference vref reference_feed

* always-on pins: a 2 us clock from 11 us, reset released at 12 us, hi high, and sleep high
* with the supply until it falls at 100 us
vclock clock_source 0 pulse(0 {vdd} 11u 1n 1n 1u 2u)
xclock clock_source clk logic_feed
vreset reset_source 0 pwl(0 0 12u 0 12.001u {vdd})
xreset reset_source rst_n logic_feed
vhi hi_source 0 pwl(0 0 10u {vdd})
xhi hi_source hi logic_feed
vsleep sleep_source 0 pwl(0 0 10u {vdd} 100u {vdd} 100.001u 0)
xsleep sleep_source sleep logic_feed
xdut vin vout vref hi sleep clk rst_n ready 0 succor
cload vout 0 100p

* half the pin swing, for the edge measures
vhalf half 0 {vdd / 2}

* 0.1 mA in sleep, then a 200 ns ramp to 20 mA once ready is high after 101 us, as in ready_step
rpreload vout 0 12k
varm arm 0 pwl(0 0 101u 0 101.001u 1)
bstart 0 ramp i = (v(arm) > 0.5 && v(ready) > 0.5 * v(vin)) ? 5u * min(1, max(0, 20 * (1 - v(ramp)))) : 0
cramp ramp 0 1p
rramp ramp 0 1g
bload vout 0 i = 19.9m * max(0, min(1, v(ramp)))

.control
set num_threads=1
save v(vout) v(ready) v(sleep_source) v(ramp) v(xdut.en3) v(vin) v(half)
tran 2n 170u 0 20n

* wake time: the sleep pin's fall to ready's rise
meas tran t_sleep_fall when v(sleep_source)=v(half) fall=1 from=99u
meas tran t_ready_rise when v(ready)=v(half) rise=1 from=101u
let wake_us = (t_ready_rise - t_sleep_fall) * 1e6
meas tran en3_at_ready find v(xdut.en3) at=$&t_ready_rise
meas tran vin_at_ready find v(vin) at=$&t_ready_rise
let en3_at_ready_pct = en3_at_ready / vin_at_ready * 100

* undershoot of the step that ready allowed
meas tran t_ramp_start when v(ramp)=0.01 rise=1
let t_window = t_ramp_start + 5u
meas tran v_before find v(vout) at=t_ramp_start
meas tran v_least min v(vout) from=$&t_ramp_start to=$&t_window
let undershoot_mv = (v_before - v_least) * 1000

echo "undershoot_mv = $&undershoot_mv"
echo "wake_us = $&wake_us"
echo "en3_at_ready_pct = $&en3_at_ready_pct"
.endc
.end
