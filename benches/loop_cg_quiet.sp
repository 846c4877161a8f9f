* loop_cg_quiet: loop_cg with the tails of ota_t and ota_b off (R3), a schematic record
* The regulator is joined here as in ldo_open, except that ota_t's line input is tied to vss
* and ota_b's to vin, so both tails carry nothing; the bias lines meant for them end open.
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
* the cells of ldo_open, the OTA line inputs turned off
xbias vin awake hi 0 ibn_lv ibn_ota_open ibp_ota_open ibn_dyn ibn_err ibp_err vcm_t vcm_b bias
xlvgc vin vref v1 v1 ibn_lv 0 lvgc
xerr vin vout vg_err x v1 vdyn vbn vbp ibn_err ibp_err 0 err
xcomp vout vg_err x 0 comp
xpass vin vout vg_pass hi hi hi 0 pass
xhpf vout hp_t vcm_t hp_b vcm_b kick_ota kick_dyn 0 0 hpf
xota_t vin vcm_t hp_t vbp 0 0 ota_t
xota_b vin vcm_b hp_b vbn kick_ota vin 0 ota_b
xdynbias vin vbn vdyn kick_dyn ibn_dyn 0 dynbias
cwire_vg vg_pass 0 0.3p
cwire_vout vout 0 0.5p
cwire_vin vin 0 0.5p
cload vout 0 100p
iload vout 0 dc 0

* the pass device senses vg_pass, the error stage drives vg_err
vprobe vg_pass vg_err dc 0 ac 0
iprobe 0 vg_err dc 0 ac 0

.control
set num_threads=1
save v(vg_err) v(vg_pass) i(vprobe)
foreach load 0 100 1000 5000 20000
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
