* iq: supply current at no load through the whole IP with its sequencer, mean of 2 us of a settled transient in each range, sleep last
.include cells/ldo.spice
.include benches/harness.spice

* The sequencer runs in Icarus and draws nothing from vin, so its own share is not in these
* figures. The flow counts it instead (report_power at 32.768 kHz). The output
* buffers and the segment drivers that take rangectl's outputs are in them. The clock and the
* other pins charge the sequencer's pin loads from their bench sources and not from vin, so the
* clock's edges add nothing here.

vsupply supply 0 pwl(0 0 10u {vdd})
xsupply supply vin supply_feed
vreference reference 0 pwl(0 0 10u {vref})
xreference reference vref reference_feed

* always-on pins as in regulate: a 4 us clock from 11 us, reset released at 12 us, hi high
* with the supply and low from 56 us, and sleep high from 140 us
vclock clock_source 0 pulse(0 {vdd} 11u 1n 1n 2u 4u)
xclock clock_source clk logic_feed
vreset reset_source 0 pwl(0 0 12u 0 12.001u {vdd})
xreset reset_source rst_n logic_feed
vhi hi_source 0 pwl(0 0 10u {vdd} 56u {vdd} 56.001u 0)
xhi hi_source hi logic_feed
vsleep sleep_source 0 pwl(0 0 140u 0 140.001u {vdd})
xsleep sleep_source sleep logic_feed
xdut vin vout vref hi sleep clk rst_n ready 0 succor
cload vout 0 100p

.control
set num_threads=1
save i(vsupply) v(vout) v(vin) v(ready)

* Reset selects the high range, and ready is up at 27 us. After hi falls, bias_hi drops last
* at 79 us and ready rises at 87 us, and the low range settles for 49 us before sleep rises.
* awake falls about three clocks after sleep, and the sleep range then settles for about
* 240 us before the end.
tran 10n 400u 0 100n

* high range: the last 2 us before hi falls
meas tran isupply_hi avg i(vsupply) from=54u to=56u
meas tran vout_hi avg v(vout) from=54u to=56u
meas tran ready_hi min v(ready) from=54u to=56u
meas tran vin_hi min v(vin) from=54u to=56u
let iq_hi_ua = -isupply_hi * 1e6

* low range: the last 2 us before sleep rises
meas tran isupply_lo avg i(vsupply) from=136u to=138u
meas tran vout_lo avg v(vout) from=136u to=138u
meas tran ready_lo min v(ready) from=136u to=138u
meas tran vin_lo min v(vin) from=136u to=138u
let iq_lo_ua = -isupply_lo * 1e6

* sleep: the last 2 us of the transient, and 20 us earlier as a check that it has settled
meas tran isupply_sl avg i(vsupply) from=398u to=400u
meas tran isupply_sl_early avg i(vsupply) from=378u to=380u
meas tran vout_sl avg v(vout) from=398u to=400u
meas tran ready_sl min v(ready) from=398u to=400u
meas tran vin_sl min v(vin) from=398u to=400u
let iq_sleep_ua = -isupply_sl * 1e6
let iq_sleep_drift_pct = 100 * (isupply_sl - isupply_sl_early) / isupply_sl

* a figure only where ready shows its range in place
if ready_hi > 0.5 * vin_hi
  echo "iq_hi_ua = $&iq_hi_ua"
  echo "vout_hi_v = $&vout_hi"
else
  echo "iq: ready is low in the high-range window"
end
if ready_lo > 0.5 * vin_lo
  echo "iq_lo_ua = $&iq_lo_ua"
  echo "vout_lo_v = $&vout_lo"
else
  echo "iq: ready is low in the low-range window"
end
if ready_sl > 0.5 * vin_sl
  echo "iq_sleep_ua = $&iq_sleep_ua"
  echo "iq_sleep_drift_pct = $&iq_sleep_drift_pct"
  echo "vout_sleep_v = $&vout_sl"
else
  echo "iq: ready is low in the sleep window"
end
.endc
.end
