* succor-rail regulator: the leaf cells joined, with the loop break points brought out

.subckt ldo_open vin vout vref bias_hi en1 en2 en3 vss vg_err vg_pass v1 fb
* reference currents and common-mode levels
xbias vin bias_hi vss ibn_lv ibn_ota ibp_ota ibn_dyn ibn_err ibp_err vcm_t vcm_b bias

* linking voltage and error stage
xlvgc vin vref fb v1 ibn_lv vss lvgc
xerr vin vout vg_err x v1 vdyn vbn vbp ibn_err ibp_err vss err
xcomp vout vg_err x vss comp

* pass device
xpass vin vout vg_pass en1 en2 en3 vss pass

* transient path
xhpf vout hp_t vcm_t hp_b vcm_b kick_ota kick_dyn vss hpf
xota_t vin vcm_t hp_t vbp ibn_ota vss ota_t
xota_b vin vcm_b hp_b vbn kick_ota ibp_ota vss ota_b
xdynbias vin vbn vdyn kick_dyn ibn_dyn vss dynbias

* wire estimates: pass-gate bus across the four segments, and the vin and vout straps
cwire_vg vg_pass vss 0.3p
cwire_vout vout vss 0.5p
cwire_vin vin vss 0.5p
.ends

.subckt ldo vin vout vref bias_hi en1 en2 en3 vss
xopen vin vout vref bias_hi en1 en2 en3 vss vg vg v1 v1 ldo_open
.ends
