* psrr: rejection of a supply ripple at VOUT, at no load and at full load in both ranges
.include cells/ldo.spice
.include benches/harness.spice

vsupply supply 0 dc {vdd} ac 1
xsupply supply vin supply_feed
vreference reference 0 {vref}
xreference reference vref reference_feed
vhi hi_source 0 {vdd}
xhi hi_source hi logic_feed
vawake awake_source 0 {vdd}
xawake awake_source awake logic_feed
xdut vin vout vref awake hi hi hi hi 0 ldo
cload vout 0 100p
iload vout 0 dc 0

.control
set num_threads=1
save v(vout) v(vin)

* rejection in dB: VIN's ripple at the pin over VOUT's, at four frequencies
foreach load 0 20
  let amps = $load * 1e-3
  alter iload dc = $&amps
  ac dec 20 100 10meg
  let rejection = vdb(vin) - vdb(vout)
  wrdata psrr_hi_{$load}ma.txt rejection
  meas ac r1k find rejection at=1k
  meas ac r10k find rejection at=10k
  meas ac r100k find rejection at=100k
  meas ac r1meg find rejection at=1meg
  echo "psrr_hi_{$load}ma_1khz_db = $&r1k"
  echo "psrr_hi_{$load}ma_10khz_db = $&r10k"
  echo "psrr_hi_{$load}ma_100khz_db = $&r100k"
  echo "psrr_hi_{$load}ma_1mhz_db = $&r1meg"
  destroy all
end

alter vhi dc = 0
foreach load 0 5
  let amps = $load * 1e-3
  alter iload dc = $&amps
  ac dec 20 100 10meg
  let rejection = vdb(vin) - vdb(vout)
  wrdata psrr_lo_{$load}ma.txt rejection
  meas ac r1k find rejection at=1k
  meas ac r10k find rejection at=10k
  meas ac r100k find rejection at=100k
  meas ac r1meg find rejection at=1meg
  echo "psrr_lo_{$load}ma_1khz_db = $&r1k"
  echo "psrr_lo_{$load}ma_10khz_db = $&r10k"
  echo "psrr_lo_{$load}ma_100khz_db = $&r100k"
  echo "psrr_lo_{$load}ma_1mhz_db = $&r1meg"
  destroy all
end
.endc
.end
