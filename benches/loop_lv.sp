* loop_lv: linking-voltage loop broken at the lvgc input by Tian's probe, common-gate loop closed, OTAs live, every range
.include cells/ldo.spice
.include benches/harness.spice

vsupply supply 0 {vdd}
xsupply supply vin supply_feed
vreference reference 0 {vref}
xreference reference vref reference_feed
vhi hi_source 0 {vdd}
xhi hi_source hi logic_feed
vawake awake_source 0 {vdd}
xawake awake_source awake logic_feed
xdut vin vout vref awake hi hi hi hi 0 vg vg v1 fb ldo_open
cload vout 0 100p
iload vout 0 dc 0

* the lvgc input senses fb, its second stage drives v1
vprobe fb v1 dc 0 ac 0
iprobe 0 v1 dc 0 ac 0

.control
set num_threads=1
save v(v1) v(fb) i(vprobe)
foreach load 0 100 1000 5000 20000
  let load_amps = $load * 1e-6
  alter iload dc = $&load_amps
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 1 1g
  wrdata hi_{$load}ua.v.txt v(v1) v(fb)
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1 1g
  wrdata hi_{$load}ua.i.txt i(vprobe)
  destroy all
end

alter vhi dc = 0
foreach load 0 50 1000 5000
  let load_amps = $load * 1e-6
  alter iload dc = $&load_amps
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 1 1g
  wrdata lo_{$load}ua.v.txt v(v1) v(fb)
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1 1g
  wrdata lo_{$load}ua.i.txt i(vprobe)
  destroy all
end

alter vawake dc = 0
foreach load 0 5 50 500
  let load_amps = $load * 1e-6
  alter iload dc = $&load_amps
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 1 1g
  wrdata sl_{$load}ua.v.txt v(v1) v(fb)
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1 1g
  wrdata sl_{$load}ua.i.txt i(vprobe)
  destroy all
end
.endc
.end
