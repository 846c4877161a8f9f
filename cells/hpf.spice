* high-pass couplers from vout into the transient OTAs
.subckt hpf vout hp_t vcm_t hp_b vcm_b vss

* top coupler, 2 pF and 520 kOhm for a 153 kHz corner
* two 1 pF plates keep each side at or under 30 um
Xcap_t1 vout hp_t sky130_fd_pr__cap_mim_m3_1 w=25 l=20 $ 1 pF half of CT
Xcap_t2 vout hp_t sky130_fd_pr__cap_mim_m3_1 w=25 l=20 $ 1 pF half of CT
Xres_t1 hp_t rt1 vss sky130_fd_pr__res_high_po w=0.35 l=129 $ 130 kOhm quarter of RT
Xres_t2 rt1 rt2 vss sky130_fd_pr__res_high_po w=0.35 l=129 $ 130 kOhm quarter of RT
Xres_t3 rt2 rt3 vss sky130_fd_pr__res_high_po w=0.35 l=129 $ 130 kOhm quarter of RT
Xres_t4 rt3 vcm_t vss sky130_fd_pr__res_high_po w=0.35 l=129 $ 130 kOhm quarter of RT

* bottom coupler, same values
Xcap_b1 vout hp_b sky130_fd_pr__cap_mim_m3_1 w=25 l=20 $ 1 pF half of CB
Xcap_b2 vout hp_b sky130_fd_pr__cap_mim_m3_1 w=25 l=20 $ 1 pF half of CB
Xres_b1 hp_b rb1 vss sky130_fd_pr__res_high_po w=0.35 l=129 $ 130 kOhm quarter of RB
Xres_b2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=129 $ 130 kOhm quarter of RB
Xres_b3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l=129 $ 130 kOhm quarter of RB
Xres_b4 rb3 vcm_b vss sky130_fd_pr__res_high_po w=0.35 l=129 $ 130 kOhm quarter of RB

.ends hpf
