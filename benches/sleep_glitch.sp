* sleep_glitch: sleep to low and back at 0 and 0.5 mA, and a reset pulse taken in sleep, through rangectl at its least clock period
.include cells/ldo.spice
.include benches/harness.spice

vsupply supply 0 pwl(0 0 10u {vdd})
xsupply supply vin supply_feed
vreference reference 0 pwl(0 0 10u {vref})
xreference reference vref reference_feed

* always-on pins: a 2 us clock (the least period allowed) from 11 us, reset released at 12 us
* and pulsed at 360 us; hi stays low, and sleep follows the supply up, falls at 100 us and
* 260 us, and rises at 150 us and 310 us
vclock clock_source 0 pulse(0 {vdd} 11u 1n 1n 1u 2u)
xclock clock_source clk logic_feed
vreset reset_source 0 pwl(0 0 12u 0 12.001u {vdd} 360u {vdd} 360.001u 0 362u 0 362.001u {vdd})
xreset reset_source rst_n logic_feed
vhi hi_source 0 0
xhi hi_source hi logic_feed
vsleep sleep_source 0 pwl(0 0 10u {vdd} 100u {vdd} 100.001u 0 150u 0 150.001u {vdd}
+ 260u {vdd} 260.001u 0 310u 0 310.001u {vdd})
xsleep sleep_source sleep logic_feed
xdut vin vout vref hi sleep clk rst_n ready 0 succor
cload vout 0 100p

* no load until the sleep range's 0.5 mA arrives at 200 us, 60 us before the next change
iload vout 0 pwl(0 0 200u 0 200.2u 0.5m)

.control
set num_threads=1
save v(vout) v(ready) v(vin) v(xdut.awake) v(xdut.xldo.xopen.vbn) v(xdut.xldo.xopen.vbp)
+ v(xdut.xldo.xopen.vcm_t) v(xdut.xldo.xopen.vcm_b)
tran 5n 440u 0 50n

* each change: the largest move of VOUT from its level at the pin edge, for 50 us
let move = 0
let vbn_peak = 0
let vbp_least = 10
let vcm_t_move = 0
let vcm_b_move = 0
foreach start 100 150 260 310 360
  let t0 = $start * 1e-6
  let t1 = t0 + 50u
  meas tran v_edge find v(vout) at=$&t0
  meas tran v_high max v(vout) from=$&t0 to=$&t1
  meas tran v_low min v(vout) from=$&t0 to=$&t1
  meas tran vbn_high max v(xdut.xldo.xopen.vbn) from=$&t0 to=$&t1
  meas tran vbp_low min v(xdut.xldo.xopen.vbp) from=$&t0 to=$&t1
  meas tran vcm_t_edge find v(xdut.xldo.xopen.vcm_t) at=$&t0
  meas tran vcm_t_high max v(xdut.xldo.xopen.vcm_t) from=$&t0 to=$&t1
  meas tran vcm_t_low min v(xdut.xldo.xopen.vcm_t) from=$&t0 to=$&t1
  meas tran vcm_b_edge find v(xdut.xldo.xopen.vcm_b) at=$&t0
  meas tran vcm_b_high max v(xdut.xldo.xopen.vcm_b) from=$&t0 to=$&t1
  meas tran vcm_b_low min v(xdut.xldo.xopen.vcm_b) from=$&t0 to=$&t1
  let case_mv = max(v_high - v_edge, v_edge - v_low) * 1000
  let case_vcm_t_mv = max(vcm_t_high - vcm_t_edge, vcm_t_edge - vcm_t_low) * 1000
  let case_vcm_b_mv = max(vcm_b_high - vcm_b_edge, vcm_b_edge - vcm_b_low) * 1000
  echo "glitch_{$start}us_mv = $&case_mv"
  echo "vcm_t_{$start}us_mv = $&case_vcm_t_mv"
  echo "vcm_b_{$start}us_mv = $&case_vcm_b_mv"
  let move = max(move, case_mv)
  let vbn_peak = max(vbn_peak, vbn_high)
  let vbp_least = min(vbp_least, vbp_low)
  let vcm_t_move = max(vcm_t_move, max(vcm_t_high - vcm_t_edge, vcm_t_edge - vcm_t_low))
  let vcm_b_move = max(vcm_b_move, max(vcm_b_high - vcm_b_edge, vcm_b_edge - vcm_b_low))
end

* ready back after each change, as a check that the sequencer reached each range
meas tran ready_low find v(ready) at=149u
meas tran ready_sleep find v(ready) at=199u
meas tran ready_after_reset find v(ready) at=439u
meas tran vin_end find v(vin) at=439u
let ready_ok = (ready_low gt 0.5 * vin_end) * (ready_sleep gt 0.5 * vin_end) * (ready_after_reset gt 0.5 * vin_end)

let sleep_glitch_mv = move
let vbn_peak_mv = vbn_peak * 1000
let vbp_least_mv = vbp_least * 1000
let vcm_t_move_mv = vcm_t_move * 1000
let vcm_b_move_mv = vcm_b_move * 1000
if ready_ok > 0.5
  echo "sleep_glitch_mv = $&sleep_glitch_mv"
else
  echo "sleep_glitch: ready is low at the end of a change"
end
echo "vbn_peak_mv = $&vbn_peak_mv"
echo "vbp_least_mv = $&vbp_least_mv"
echo "vcm_t_move_mv = $&vcm_t_move_mv"
echo "vcm_b_move_mv = $&vcm_b_move_mv"
.endc
.end
