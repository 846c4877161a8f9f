* line: VIN 1.5 to 1.95 V and back with 1 us edges, at no load and at full load in every range
.include cells/ldo.spice
.include benches/harness.spice

* supply steps up at 10 us and down at 30 us; hi is a vin-level pin, so it follows the supply
vsupply supply 0 pwl(0 1.5 10u 1.5 11u 1.95 30u 1.95 31u 1.5)
xsupply supply vin supply_feed
vreference reference 0 {vref}
xreference reference vref reference_feed
ehi hi_source 0 supply 0 1
xhi hi_source hi logic_feed
eawake awake_source 0 supply 0 1
xawake awake_source awake logic_feed
xdut vin vout vref awake hi hi hi hi 0 ldo
cload vout 0 100p
iload vout 0 dc 0

.control
set num_threads=1
save v(vout)

* each case: the largest move of VOUT, either way, from its level before each edge until the
* next edge or the end; the worst of each range is kept as a variable across the runs
set worst_hi = 0
foreach load 0 20
  let amps = $load * 1e-3
  alter iload dc = $&amps
  tran 5n 50u 0 20n
  wrdata line_hi_{$load}ma.txt v(vout)
  meas tran before_up find v(vout) at=9.99u
  meas tran before_down find v(vout) at=29.99u
  meas tran high_up max v(vout) from=10u to=30u
  meas tran low_up min v(vout) from=10u to=30u
  meas tran high_down max v(vout) from=30u to=50u
  meas tran low_down min v(vout) from=30u to=50u
  let move_up = max(high_up - before_up, before_up - low_up) * 1000
  let move_down = max(high_down - before_down, before_down - low_down) * 1000
  echo "line_hi_{$load}ma_up_mv = $&move_up"
  echo "line_hi_{$load}ma_down_mv = $&move_down"
  let worst = max(max(move_up, move_down), $worst_hi)
  set worst_hi = "$&worst"
  destroy all
end

alter ehi gain = 0
set worst_lo = 0
foreach load 0 5
  let amps = $load * 1e-3
  alter iload dc = $&amps
  tran 5n 50u 0 20n
  wrdata line_lo_{$load}ma.txt v(vout)
  meas tran before_up find v(vout) at=9.99u
  meas tran before_down find v(vout) at=29.99u
  meas tran high_up max v(vout) from=10u to=30u
  meas tran low_up min v(vout) from=10u to=30u
  meas tran high_down max v(vout) from=30u to=50u
  meas tran low_down min v(vout) from=30u to=50u
  let move_up = max(high_up - before_up, before_up - low_up) * 1000
  let move_down = max(high_down - before_down, before_down - low_down) * 1000
  echo "line_lo_{$load}ma_up_mv = $&move_up"
  echo "line_lo_{$load}ma_down_mv = $&move_down"
  let worst = max(max(move_up, move_down), $worst_lo)
  set worst_lo = "$&worst"
  destroy all
end

* sleep: the edges 50 us apart, because the sleep loop recovers in tens of us; the transient
* path's nodes are printed with each case (M4B's largest VSG, vdyn's peak, and each kicked
* node's largest move from its level before an edge)
alter eawake gain = 0
save v(vin) v(xdut.xopen.vbp) v(xdut.xopen.vdyn) v(xdut.xopen.kick_dyn) v(xdut.xopen.kick_ota) v(xdut.xopen.ibn_ota)
alter @vsupply[pwl] = [ 0 1.5 10u 1.5 11u 1.95 60u 1.95 61u 1.5 ]
set worst_sleep = 0
foreach load 0 500
  let amps = $load * 1e-6
  alter iload dc = $&amps
  tran 5n 110u 0 20n
  wrdata line_sleep_{$load}ua.txt v(vout)
  meas tran before_up find v(vout) at=9.99u
  meas tran before_down find v(vout) at=59.99u
  meas tran high_up max v(vout) from=10u to=60u
  meas tran low_up min v(vout) from=10u to=60u
  meas tran high_down max v(vout) from=60u to=110u
  meas tran low_down min v(vout) from=60u to=110u
  let move_up = max(high_up - before_up, before_up - low_up) * 1000
  let move_down = max(high_down - before_down, before_down - low_down) * 1000
  echo "line_sleep_{$load}ua_up_mv = $&move_up"
  echo "line_sleep_{$load}ua_down_mv = $&move_down"
  let worst = max(max(move_up, move_down), $worst_sleep)
  set worst_sleep = "$&worst"

  let vsg_m4b = v(vin) - v(xdut.xopen.vbp)
  meas tran vsg_m4b_max max vsg_m4b from=10u to=110u
  meas tran vdyn_max max v(xdut.xopen.vdyn) from=10u to=110u
  let m4b_vsg_mv = vsg_m4b_max * 1000
  let vdyn_peak_mv = vdyn_max * 1000
  echo "line_sleep_{$load}ua_m4b_vsg_mv = $&m4b_vsg_mv"
  echo "line_sleep_{$load}ua_vdyn_peak_mv = $&vdyn_peak_mv"
  foreach node kick_dyn kick_ota ibn_ota
    meas tran node_before find v(xdut.xopen.$node) at=9.99u
    meas tran node_high max v(xdut.xopen.$node) from=10u to=110u
    meas tran node_low min v(xdut.xopen.$node) from=10u to=110u
    let node_move = max(node_high - node_before, node_before - node_low) * 1000
    echo "line_sleep_{$load}ua_{$node}_move_mv = $&node_move"
  end
  destroy all
end

echo "line_hi_mv = $worst_hi"
echo "line_lo_mv = $worst_lo"
echo "line_sleep_mv = $worst_sleep"
.endc
.end
