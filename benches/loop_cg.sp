* loop_cg: common-gate loop broken at the pass gate by Tian's probe, lvgc loop closed, OTAs live, every range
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
xdut vin vout vref awake hi hi hi hi 0 vg_err vg_pass v1 v1 ldo_open
cload vout 0 100p
iload vout 0 dc 0

* the pass device senses vg_pass, the error stage drives vg_err
vprobe vg_pass vg_err dc 0 ac 0
iprobe 0 vg_err dc 0 ac 0

.control
set num_threads=1
save v(vg_err) v(vg_pass) i(vprobe)
foreach load 0 100 150 200 250 300 400 500 700 1000 5000 20000
  let load_amps = $load * 1e-6
  alter iload dc = $&load_amps
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 1 1g
  wrdata hi_{$load}ua.v.txt v(vg_err) v(vg_pass)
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
  wrdata lo_{$load}ua.v.txt v(vg_err) v(vg_pass)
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
  wrdata sl_{$load}ua.v.txt v(vg_err) v(vg_pass)
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1 1g
  wrdata sl_{$load}ua.i.txt i(vprobe)
  destroy all
end
.endc
.end
