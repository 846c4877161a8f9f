* high-pass couplers and kick capacitors from vout into the transient path
.subckt hpf vout hp_t vcm_t hp_b vcm_b kick_ota kick_dyn kick_t kick_tail vss

* top coupler, 2 pF and 520 kOhm for a 153 kHz corner
* two 1 pF plates keep each side at or under 30 um
Xcap_t1 vout hp_t sky130_fd_pr__cap_mim_m3_1 w=25 l=20 $ 1 pF half of CT
Xcap_t2 vout hp_t sky130_fd_pr__cap_mim_m3_1 w=25 l=20 $ 1 pF half of CT
Xres_t1 hp_t rt1 vss sky130_fd_pr__res_high_po w=0.35 l=129 $ 130 kOhm quarter of RT
Xres_t2 rt1 rt2 vss sky130_fd_pr__res_high_po w=0.35 l=129 $ 130 kOhm quarter of RT
Xres_t3 rt2 rt3 vss sky130_fd_pr__res_high_po w=0.35 l=129 $ 130 kOhm quarter of RT
Xres_t4 rt3 vcm_t vss sky130_fd_pr__res_high_po w=0.35 l=129 $ 130 kOhm quarter of RT

* bottom coupler, 4 pF and 1.04 MOhm for a 38 kHz corner
* ota_b must keep M3B on while VOUT recovers from an undershoot, which takes several us. With
* the 153 kHz corner of the top coupler it let go after about 1 us, and VOUT sagged again to
* 145 mV below its start (high range, fast_hot). The larger plate also couples more of VOUT's
* fall past the pair's gate capacitance.
Xcap_b1 vout hp_b sky130_fd_pr__cap_mim_m3_1 w=25 l=20 $ 1 pF quarter of CB
Xcap_b2 vout hp_b sky130_fd_pr__cap_mim_m3_1 w=25 l=20 $ 1 pF quarter of CB
Xcap_b3 vout hp_b sky130_fd_pr__cap_mim_m3_1 w=25 l=20 $ 1 pF quarter of CB
Xcap_b4 vout hp_b sky130_fd_pr__cap_mim_m3_1 w=25 l=20 $ 1 pF quarter of CB
Xres_b1 hp_b rb1 vss sky130_fd_pr__res_high_po w=0.35 l=258 $ 260 kOhm quarter of RB
Xres_b2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=258 $ 260 kOhm quarter of RB
Xres_b3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l=258 $ 260 kOhm quarter of RB
Xres_b4 rb3 vcm_b vss sky130_fd_pr__res_high_po w=0.35 l=258 $ 260 kOhm quarter of RB

* kick capacitors
* These drive the mirror gates of ota_b and dynbias straight from VOUT, so the boost needs no
* OTA dead band to start. They carry no DC, so the rest currents stay as set by the mirrors.
Xkick_ota vout kick_ota sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, about 8x the ota_b mirror gate
Xkick_dyn vout kick_dyn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, so MD3's gate follows VOUT at 0.9

* release kicks
* A rise of VOUT lifts ota_t's mirror gate, which turns its load off, and its tail reference,
* which raises the tail current from 2 uA to tens of uA while VOUT climbs. So M4B comes on
* while the release edge is still running. Both carry charge only while VOUT rises, so they
* stop with the overshoot.
Xkick_t1 vout kick_t sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 3.6 pF in two units; one left 114 mV of low-range overshoot at fast_hot, two 110, three 108 with a higher burst_lo
Xkick_t2 vout kick_t sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
Xkick_tail1 vout kick_tail sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 5.4 pF in three units; one unit left 207 mV at fast_hot, three 183 mV (MS 360 um)
Xkick_tail2 vout kick_tail sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
Xkick_tail3 vout kick_tail sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit

.ends hpf
