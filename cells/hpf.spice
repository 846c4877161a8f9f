* high-pass couplers and kick capacitors from vout into the transient path
.subckt hpf vout hp_t vcm_t hp_b vcm_b kick_ota kick_dyn kick_tail vss

* top coupler, 2 pF and 260 kOhm for a 306 kHz corner
* A slow rise of VOUT reads as slope times RC at ota_t's input. With 520 kOhm the start-up
* climb at slow_cold held ota_t past its dead band, M4B slowed the climb to about 8 mV/us, and
* VOUT was still 140 mV low when ready_step loaded it. The kicked tail now starts the release.
* two 1 pF plates keep each side at or under 30 um
Xcap_t1 vout hp_t sky130_fd_pr__cap_mim_m3_1 w=25 l=20 $ 1 pF half of CT
Xcap_t2 vout hp_t sky130_fd_pr__cap_mim_m3_1 w=25 l=20 $ 1 pF half of CT
Xres_t1 hp_t rt1 vss sky130_fd_pr__res_high_po w=0.35 l=64.5 $ 65 kOhm quarter of RT
Xres_t2 rt1 rt2 vss sky130_fd_pr__res_high_po w=0.35 l=64.5 $ 65 kOhm quarter of RT
Xres_t3 rt2 rt3 vss sky130_fd_pr__res_high_po w=0.35 l=64.5 $ 65 kOhm quarter of RT
Xres_t4 rt3 vcm_t vss sky130_fd_pr__res_high_po w=0.35 l=64.5 $ 65 kOhm quarter of RT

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
* These drive vss-referenced nodes straight from VOUT, so a boost needs no OTA dead band to
* start and a supply step leaves them alone. They carry no DC, so the rest currents stay as set
* by the mirrors.
Xkick_ota vout kick_ota sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, about 8x the ota_b mirror gate
Xkick_dyn vout kick_dyn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF into the source of dynbias's Xcg; 2.4 pF took 1 mV off undershoot_lo and added 2 mV to burst_lo (extracted)

* release kick
* A rise of VOUT lifts ota_t's tail line, which raises the tail current from 2 uA to tens of uA
* and turns on ota_t's pull units while VOUT climbs. So M4B comes on while the release edge is
* still running. It carries charge only while VOUT rises, so it stops with the overshoot.
Xkick_tail1 vout kick_tail sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 5.4 pF in three units; one unit left 207 mV at fast_hot, three 183 mV (MS 360 um)
Xkick_tail2 vout kick_tail sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
Xkick_tail3 vout kick_tail sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit

.ends hpf
