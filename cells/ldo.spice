* succor-rail regulator: the leaf cells joined, with the loop break points brought out

.subckt ldo_open vin vout vref awake bias_hi en1 en2 en3 vss vg_err vg_pass v1 fb
* reference currents and common-mode levels
xbias vin awake bias_hi vss ibn_lv ibn_ota ibp_ota ibn_dyn ibn_err ibp_err vcm_t vcm_b bias

* linking voltage and error stage
xlvgc vin vref fb v1 ibn_lv vss lvgc
xerr vin vout vg_err x v1 vdyn vbn vbp ibn_err ibp_err vss err
xcomp vout vg_err x vss comp

* pass device
xpass vin vout vg_pass en1 en2 en3 vss pass

* transient path
xhpf vout hp_t vcm_t hp_b vcm_b kick_ota kick_dyn ibn_ota vss hpf
xota_t vin vcm_t hp_t vbp ibn_ota vss ota_t
xota_b vin vcm_b hp_b vbn kick_ota ibp_ota vss ota_b
xdynbias vin vbn vdyn kick_dyn ibn_dyn vss dynbias

* wire estimates: pass-gate bus across the four segments, and the vin and vout straps
cwire_vg vg_pass vss 0.3p
cwire_vout vout vss 0.5p
cwire_vin vin vss 0.5p
.ends

.subckt ldo vin vout vref awake bias_hi en1 en2 en3 vss
xopen vin vout vref awake bias_hi en1 en2 en3 vss vg vg v1 v1 ldo_open
.ends

* the regulator with its range sequencer, which runs in Icarus through d_cosim
.subckt succor vin vout vref hi sleep clk rst_n ready vss
* pin loads of the sequencer's input cells
chi_pin hi vss 2f
csleep_pin sleep vss 2f
cclk_pin clk vss 2f
crst_pin rst_n vss 2f

* sequencer; d_cosim lists a vector's bits from the top down
* The pin bridges have one threshold: a band between in_low and in_high passes X, and Icarus
* takes 0 to X and X to 1 as two rising clock edges.
apins [hi sleep clk rst_n] [hi_d sleep_d clk_d rst_n_d] pin_in
asequencer [hi_d sleep_d rst_n_d clk_d] [ready_d awake_d bias_hi_d en3_d en2_d en1_d] rangectl_logic
adrive [ready_d awake_d bias_hi_d en3_d en2_d en1_d] [ready_l awake_l bias_hi_l en3_l en2_l en1_l] logic_out
.model pin_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1n fall_delay=0.1n)
.model rangectl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rangectl_cosim.vvp"]
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* output cells in the vin domain
xready ready_l ready vin vss logic_buffer
xawake awake_l awake vin vss logic_buffer
xbias_hi bias_hi_l bias_hi vin vss logic_buffer
xen1 en1_l en1 vin vss logic_buffer
xen2 en2_l en2 vin vss logic_buffer
xen3 en3_l en3 vin vss logic_buffer

xldo vin vout vref awake bias_hi en1 en2 en3 vss ldo
.ends

* two inverters of minimum logic, so the sequencer's outputs swing to vin with real edges
.subckt logic_buffer in out vin vss
xinv_p mid in vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.25 against hot leakage, as in pass
xinv_n mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xdrv_p out mid vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.25 against hot leakage, as in pass
xdrv_n out mid vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
.ends
