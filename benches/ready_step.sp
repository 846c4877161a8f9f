* ready_step: hi rises in the low range at 0.1 mA, and 20 mA arrives as soon as ready allows, then the same ramp again with the range long settled
.include cells/ldo.spice
.include benches/harness.spice

vsupply supply 0 pwl(0 0 10u {vdd})
xsupply supply vin supply_feed
vreference reference 0 pwl(0 0 10u {vref})
xreference reference vref reference_feed

* always-on pins: the fastest clock that the sequencer allows (2 us) leaves the least time
* between a segment's join and ready; hi falls at 30 us and rises at 60 us
vclock clock_source 0 pulse(0 {vdd} 11u 1n 1n 1u 2u)
xclock clock_source clk logic_feed
vreset reset_source 0 pwl(0 0 12u 0 12.001u {vdd})
xreset reset_source rst_n logic_feed
vhi hi_source 0 pwl(0 0 10u {vdd} 30u {vdd} 30.001u 0 60u 0 60.001u {vdd})
xhi hi_source hi logic_feed
vsleep sleep_source 0 0
xsleep sleep_source sleep logic_feed
xdut vin vout vref hi sleep clk rst_n ready 0 succor
cload vout 0 100p

* half the pin swing, for the edge measures
vhalf half 0 {vdd / 2}

* the user's load: 0.1 mA, then a 200 ns ramp to 20 mA once ready is high after 61 us
* (by then a ready that follows the hi pin has fallen)
* The 0.1 mA is a resistor, because a fixed current held VOUT below ground at the supply's 0 V
* start, and at slow_cold the climb then ran until 75 us, through the range change and the ramp.
rpreload vout 0 12k
varm arm 0 pwl(0 0 61u 0 61.001u 1)
bstart 0 ramp i = (v(arm) > 0.5 && v(ready) > 0.5 * v(vin)) ? 5u * min(1, max(0, 20 * (1 - v(ramp)))) : 0
cramp ramp 0 1p
rramp ramp 0 1g

* the same ramp again at 130 us, after a release at 90 us and 40 us at 0.1 mA in the high range
vdrop drop 0 pwl(0 0 90u 0 90.2u 1)
vrearm rearm 0 pwl(0 0 130u 0 130.001u 1)
bagain 0 again i = v(rearm) > 0.5 ? 5u * min(1, max(0, 20 * (1 - v(again)))) : 0
cagain again 0 1p
ragain again 0 1g
bload vout 0 i = 19.9m * (max(0, min(1, v(ramp))) * (1 - v(drop)) + max(0, min(1, v(again))))

.control
set num_threads=1
save v(vout) v(ready) v(hi_source) v(ramp) v(again) v(xdut.en3) v(vin) v(half) v(reference)
tran 2n 136u 0 20n

* ready's fall after the hi pin falls, and its rise after hi rises
meas tran t_hi_fall when v(hi_source)=v(half) fall=1 from=29u
meas tran t_ready_fall when v(ready)=v(half) fall=1 from=29u
meas tran t_hi_rise when v(hi_source)=v(half) rise=1 from=59u
meas tran t_ready_rise when v(ready)=v(half) rise=1 from=59u
let ready_fall_ns = (t_ready_fall - t_hi_fall) * 1e9
let ready_delay_us = (t_ready_rise - t_hi_rise) * 1e6

* the range in place when the load arrives
meas tran en3_at_ready find v(xdut.en3) at=$&t_ready_rise
meas tran vin_at_ready find v(vin) at=$&t_ready_rise
let en3_at_ready_pct = en3_at_ready / vin_at_ready * 100

* undershoot of the step that ready allowed
meas tran t_ramp_start when v(ramp)=0.01 rise=1
meas tran t_ramp_end when v(ramp)=0.95 rise=1
let ramp_ns = (t_ramp_end - t_ramp_start) * 1e9
let t_window = t_ramp_start + 5u
meas tran v_before find v(vout) at=t_ramp_start
meas tran v_least min v(vout) from=$&t_ramp_start to=$&t_window
let undershoot_mv = (v_before - v_least) * 1000
meas tran v_settled avg v(vout) from=86u to=88u
meas tran v_reference avg v(reference) from=86u to=88u
let settled_error_mv = abs(v_settled - v_reference) * 1000

* the settled ramp, measured as the first, and the first's excess over it
meas tran t_again_start when v(again)=0.01 rise=1
let t_again_window = t_again_start + 5u
meas tran v_before_again find v(vout) at=t_again_start
meas tran v_least_again min v(vout) from=$&t_again_start to=$&t_again_window
let settled_undershoot_mv = (v_before_again - v_least_again) * 1000
let ready_step_excess_pct = 100 * (undershoot_mv - settled_undershoot_mv) / settled_undershoot_mv

echo "undershoot_mv = $&undershoot_mv"
echo "ready_fall_ns = $&ready_fall_ns"
echo "ready_delay_us = $&ready_delay_us"
echo "en3_at_ready_pct = $&en3_at_ready_pct"
echo "ramp_ns = $&ramp_ns"
echo "settled_error_mv = $&settled_error_mv"
echo "settled_undershoot_mv = $&settled_undershoot_mv"
echo "ready_step_excess_pct = $&ready_step_excess_pct"
.endc
.end
