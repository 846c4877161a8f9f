* beta-multiplier current reference with range-switched line mirrors
.subckt bias vin awake bias_hi vss ibn_lv ibn_ota ibp_ota ibn_dyn ibn_err ibp_err vcm_t vcm_b

* core, 0.125 uA a branch, on in every range
* A quarter-scale copy of the 0.5 uA core: a quarter of each side's width and four times its
* resistor, so every node sits at the full core's level and a unit on pg carries 31 nA. The
* common-mode branch and the sleep groups hang on pg, which no range change touches.
Xcore_pa1 ng pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 4 for 0.125 uA into the NMOS diode
Xcore_pa2 ng pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pa3 ng pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pa4 ng pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pb1 pg pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, diode side, sets pg
Xcore_pb2 pg pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pb3 pg pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pb4 pg pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
* The diode has a quarter of the full core's W/L (w 1, l 8 against w 2, l 4), and the eight
* nb units become two, so both sides run at the full core's current density. A diode of
* four units in series ran 7 to 10 % high, and the whole NMOS side at L = 16 matched but
* loaded ng with 15 pF once the awake branch copied it.
Xcore_na ng ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of the full core's diode
Xcore_nb1 pg ng rs vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ core unit, two for K = 8
Xcore_nb2 pg ng rs vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XRcore1 rs rcore1 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ 16 x 43 kOhm; L trimmed from 42 so the lines match the full core's within 0.6 % at every corner
XRcore2 rcore1 rcore2 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRcore3 rcore2 rcore3 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRcore4 rcore3 rcore4 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRcore5 rcore4 rcore5 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRcore6 rcore5 rcore6 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRcore7 rcore6 rcore7 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRcore8 rcore7 rcore8 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRcore9 rcore8 rcore9 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRcore10 rcore9 rcore10 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRcore11 rcore10 rcore11 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRcore12 rcore11 rcore12 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRcore13 rcore12 rcore13 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRcore14 rcore13 rcore14 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRcore15 rcore14 rcore15 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRcore16 rcore15 vss vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment

* holds
* pg carries the common-mode levels, so it is held against the drain swing of the sleep
* groups' switches. At 5 pF the quarter-current core took 12 us to settle after power-up, so
* pg has 2.5 pF. pg_awake and nref hold the awake lines through a bias_hi change, where the
* switched drains couple a few mV in through their overlap capacitance. On an awake edge each
* OTA's tail moves by about 130 mV and its pair's gate capacitance kicks the common-mode level
* it takes: without holds vcm_t moved 9.3 mV at fast_hot, with 2.5 pF on each 5.9 mV.
Xpg_cap1 pg vin sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, 2 plates
Xpg_cap2 pg vin sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ plate
Xpg_awake_cap1 pg_awake vin sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, 4 plates
Xpg_awake_cap2 pg_awake vin sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ plate
Xpg_awake_cap3 pg_awake vin sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ plate
Xpg_awake_cap4 pg_awake vin sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ plate
Xnref_cap1 nref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, 4 plates
Xnref_cap2 nref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ plate
Xnref_cap3 nref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ plate
Xnref_cap4 nref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ plate
Xvcm_t_cap1 vcm_t vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, 4 plates
Xvcm_t_cap2 vcm_t vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ plate
Xvcm_t_cap3 vcm_t vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ plate
Xvcm_t_cap4 vcm_t vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ plate
Xvcm_b_cap1 vcm_b vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, 2 plates
Xvcm_b_cap2 vcm_b vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ plate

* start-up
* sx starts at vss with its capacitor, so Xstart feeds ng until the core's own copy (Xsense)
* lifts sx to vin. Once started nothing flows: Xstart is off and Xsense sees no load.
* Xleak is an off NMOS whose leakage outweighs that of the off Xsense units, so the zero-current
* state is no DC solution either: with the core off, sx sinks to vss and Xstart conducts.
Xstart ng sx vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ narrow and weak, only kicks ng
* The core alone took 7 us to pull the pg capacitors down at slow_cold, limited by its source
* resistors. While sx is low, Xstart_pg holds pg at vss, so every unit conducts and the Xsense
* units charge sx at once; the core then settles from above.
Xsx_p nsx sx vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic inverter
Xsx_n nsx sx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic inverter
Xstart_pg pg nsx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off once sx is high
Xsense1 sx pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, four charge sx in about 1.5 us
Xsense2 sx pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsense3 sx pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsense4 sx pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xstart_cap sx vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF holds sx low during the vin ramp
Xleak sx vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off, short L for leakage far above the L = 4 PMOS units

* range control
* Two slow inverters give the switches edges of a few us, slow enough for the core to hold
* pg and nref while the switched drains swing; with 1 ns edges pg still moved 20 mV.
Xinv_p bias_lo bias_hi vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, weak pull-up
Xinv_n bias_lo bias_hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, weak pull-down
Xinv_cap bias_lo vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF slows the edge
Xbuf_p bias_on bias_lo vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, weak pull-up
Xbuf_n bias_on bias_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, weak pull-down
Xbuf_cap bias_on vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF slows the edge
* awake moves the same way
Xwake_inv_p awake_lo awake vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, weak pull-up
Xwake_inv_n awake_lo awake vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, weak pull-down
Xwake_inv_cap awake_lo vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF slows the edge
Xwake_buf_p awake_on awake_lo vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, weak pull-up
Xwake_buf_n awake_on awake_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, weak pull-down
Xwake_buf_cap awake_on vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF slows the edge

* awake branch, 0.875 uA
* The low- and high-range units sit on pg_awake, the diode of six copies of the core's right
* branch (nb and its resistor), so pg_awake sits at pg's level. Copies of the core's diode
* instead, with their drains at pg_awake rather than at ng, ran from -1.2 to +1.4 % over the
* corners. The copies take their gate from ng_awake, a copy of the core's left branch, so the
* charge that their drain switch moves on an awake edge stays out of the core: on ng itself
* it moved ng by 56 mV and vcm_t by 8 mV. In sleep both switches open and Xawake_clamp takes
* pg_awake to vin, so every unit on it is off without a switch of its own. Waking, pg_awake
* falls at 0.75 uA into its hold and the lines come up without a start-up burst.
Xawake_pa1 ng_awake_sw pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 4 as the core's left branch
Xawake_pa2 ng_awake_sw pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xawake_pa3 ng_awake_sw pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xawake_pa4 ng_awake_sw pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xawake_pa_switch ng_awake_sw awake_on ng_awake vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drain switch, logic size
Xawake_na ng_awake ng_awake vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the core's diode
Xawake_off ng_awake awake_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic size, holds the copies off in sleep
Xawake_nb1 awake_drain ng_awake rs_awake vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ core unit, 12 for six copies of nb
Xawake_nb2 awake_drain ng_awake rs_awake vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
Xawake_nb3 awake_drain ng_awake rs_awake vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
Xawake_nb4 awake_drain ng_awake rs_awake vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
Xawake_nb5 awake_drain ng_awake rs_awake vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
Xawake_nb6 awake_drain ng_awake rs_awake vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
Xawake_nb7 awake_drain ng_awake rs_awake vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
Xawake_nb8 awake_drain ng_awake rs_awake vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
Xawake_nb9 awake_drain ng_awake rs_awake vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
Xawake_nb10 awake_drain ng_awake rs_awake vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
Xawake_nb11 awake_drain ng_awake rs_awake vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
Xawake_nb12 awake_drain ng_awake rs_awake vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XRawake_a1 rs_awake rawake_a1 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ three strings of eight core segments, a sixth of the core's string
XRawake_a2 rawake_a1 rawake_a2 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRawake_a3 rawake_a2 rawake_a3 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRawake_a4 rawake_a3 rawake_a4 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRawake_a5 rawake_a4 rawake_a5 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRawake_a6 rawake_a5 rawake_a6 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRawake_a7 rawake_a6 rawake_a7 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRawake_a8 rawake_a7 vss vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRawake_b1 rs_awake rawake_b1 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRawake_b2 rawake_b1 rawake_b2 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRawake_b3 rawake_b2 rawake_b3 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRawake_b4 rawake_b3 rawake_b4 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRawake_b5 rawake_b4 rawake_b5 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRawake_b6 rawake_b5 rawake_b6 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRawake_b7 rawake_b6 rawake_b7 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRawake_b8 rawake_b7 vss vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRawake_c1 rs_awake rawake_c1 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRawake_c2 rawake_c1 rawake_c2 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRawake_c3 rawake_c2 rawake_c3 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRawake_c4 rawake_c3 rawake_c4 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRawake_c5 rawake_c4 rawake_c5 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRawake_c6 rawake_c5 rawake_c6 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRawake_c7 rawake_c6 rawake_c7 vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
XRawake_c8 rawake_c7 vss vss sky130_fd_pr__res_high_po w=0.35 l=41.6 $ segment
* A switch in the copies' sources instead moved ng by 125 mV on waking.
Xawake_switch awake_drain awake_on pg_awake vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drain switch, a few mV at 0.75 uA
Xawake_pb1 pg_awake pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 24 at the core's density
Xawake_pb2 pg_awake pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xawake_pb3 pg_awake pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xawake_pb4 pg_awake pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xawake_pb5 pg_awake pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xawake_pb6 pg_awake pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xawake_pb7 pg_awake pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xawake_pb8 pg_awake pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xawake_pb9 pg_awake pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xawake_pb10 pg_awake pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xawake_pb11 pg_awake pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xawake_pb12 pg_awake pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xawake_pb13 pg_awake pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xawake_pb14 pg_awake pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xawake_pb15 pg_awake pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xawake_pb16 pg_awake pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xawake_pb17 pg_awake pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xawake_pb18 pg_awake pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xawake_pb19 pg_awake pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xawake_pb20 pg_awake pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xawake_pb21 pg_awake pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xawake_pb22 pg_awake pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xawake_pb23 pg_awake pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xawake_pb24 pg_awake pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
* The clamp takes awake itself, so it lets go as vin comes up with awake high.
Xawake_clamp pg_awake awake vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic size, holds the awake units off in sleep
* Left to the copies, pg_awake took 10 us to come down from vin after power-up, so the
* start-up pulls it to vss with pg.
Xstart_pg_awake pg_awake nsx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as Xstart_pg

* The high-range units keep their gates on pg_awake or nref and are switched in their drains.
* Switching their gates dumped the charge of about 50 unit gates into pg on every change to
* the high range: pg jumped 0.25 V, every line stopped for 4 us, and vcm_t fell 355 mV (tt).
* An off unit's drain floats to its source, so it carries nothing; the node it shares
* holds only drain charge. The sleep groups of the PMOS lines are switched in the same way
* by awake_on, and are on only in sleep.
Xsw_err ibn_err_hi bias_lo ibn_err vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drain switch, logic size
Xsw_lv ibn_lv_hi bias_lo ibn_lv vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drain switch, logic size
Xsw_ota ibn_ota_hi bias_lo ibn_ota vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drain switch, logic size
Xsw_dyn ibn_dyn_hi bias_lo ibn_dyn vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drain switch, logic size
Xsw_perr ibp_err_hi bias_on ibp_err vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drain switch, logic size
Xsw_pota ibp_ota_hi bias_on ibp_ota vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drain switch, logic size
Xsw_lv_sleep ibn_lv_sleep awake_on ibn_lv vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drain switch, logic size
Xsw_ota_sleep ibn_ota_sleep awake_on ibn_ota vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drain switch, logic size
Xsw_dyn_sleep ibn_dyn_sleep awake_on ibn_dyn vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drain switch, logic size
Xsw_sink_sleep nref_sleep awake_on nref vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drain switch, logic size
Xsw_perr_low ibp_err_low awake_on ibp_err vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drain switch, logic size
Xsw_pota_low ibp_ota_low awake_on ibp_ota vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drain switch, logic size

* ibn_err line, 1.125 / 0.3125 / 0.031 uA
* Ten units in the low range rather than eight, because gm(M1) sets the low range's settling:
* 7.9 us at tt with eight against the 8 us row, 6.9 us with ten. One of the ten sits on pg and
* stays on in sleep, where err runs at I = 0.125 uA; 4I then sinks the pass device's leakage
* at fast_hot with some margin.
Xibn_err_sleep1 ibn_err pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, on in every range
Xibn_err_lo1 ibn_err pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 9 more while awake
Xibn_err_lo2 ibn_err pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_lo3 ibn_err pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_lo4 ibn_err pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_lo5 ibn_err pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_lo6 ibn_err pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_lo7 ibn_err pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_lo8 ibn_err pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_lo9 ibn_err pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi1 ibn_err_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 26 more in the high range
Xibn_err_hi2 ibn_err_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi3 ibn_err_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi4 ibn_err_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi5 ibn_err_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi6 ibn_err_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi7 ibn_err_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi8 ibn_err_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi9 ibn_err_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi10 ibn_err_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi11 ibn_err_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi12 ibn_err_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi13 ibn_err_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi14 ibn_err_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi15 ibn_err_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi16 ibn_err_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi17 ibn_err_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi18 ibn_err_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi19 ibn_err_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi20 ibn_err_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi21 ibn_err_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi22 ibn_err_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi23 ibn_err_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi24 ibn_err_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi25 ibn_err_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi26 ibn_err_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* ibn_lv line, 0.25 / 0.094 / 0.021 uA
Xibn_lv_lo1 ibn_lv pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 3 while awake
Xibn_lv_lo2 ibn_lv pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_lv_lo3 ibn_lv pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_lv_hi1 ibn_lv_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 5 more in the high range
Xibn_lv_hi2 ibn_lv_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_lv_hi3 ibn_lv_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_lv_hi4 ibn_lv_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_lv_hi5 ibn_lv_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
* two stacks of three units, two thirds of a unit, for lvgc near 0.1 uA in sleep
Xibn_lv_sleep_a1 ibn_lv_sleep_a_s1 pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit in a stack of three
Xibn_lv_sleep_a2 ibn_lv_sleep_a_s2 pg ibn_lv_sleep_a_s1 vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_lv_sleep_a3 ibn_lv_sleep pg ibn_lv_sleep_a_s2 vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_lv_sleep_b1 ibn_lv_sleep_b_s1 pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit in a stack of three
Xibn_lv_sleep_b2 ibn_lv_sleep_b_s2 pg ibn_lv_sleep_b_s1 vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_lv_sleep_b3 ibn_lv_sleep pg ibn_lv_sleep_b_s2 vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* ibn_ota line, 0.5 / 0.25 / 0.016 uA
* Eight units in the low range rather than ten, because ota_t's pull units take twice the
* line at rest: with ten, iq_lo reached 20.0 uA at fast_hot.
Xibn_ota_lo1 ibn_ota pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 8 while awake
Xibn_ota_lo2 ibn_ota pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_ota_lo3 ibn_ota pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_ota_lo4 ibn_ota pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_ota_lo5 ibn_ota pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_ota_lo6 ibn_ota pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_ota_lo7 ibn_ota pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_ota_lo8 ibn_ota pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_ota_hi1 ibn_ota_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 8 more in the high range
Xibn_ota_hi2 ibn_ota_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_ota_hi3 ibn_ota_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_ota_hi4 ibn_ota_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_ota_hi5 ibn_ota_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_ota_hi6 ibn_ota_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_ota_hi7 ibn_ota_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_ota_hi8 ibn_ota_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
* a stack of two units, half a unit. The pull units' drain on vbp grows with this line, so
* the sleep release needs it: a quarter unit left 200 mV of overshoot_sleep at tt, half a
* unit 187 mV (extracted), and each doubling costs about 60 nA more of iq_sleep.
Xibn_ota_sleep1 ibn_ota_sleep_s1 pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit in a stack of two
Xibn_ota_sleep2 ibn_ota_sleep pg ibn_ota_sleep_s1 vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* ibn_dyn line, 0.375 / 0.094 / 0.012 uA
Xibn_dyn_lo1 ibn_dyn pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 3 while awake
Xibn_dyn_lo2 ibn_dyn pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_dyn_lo3 ibn_dyn pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_dyn_hi1 ibn_dyn_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 9 more in the high range
Xibn_dyn_hi2 ibn_dyn_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_dyn_hi3 ibn_dyn_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_dyn_hi4 ibn_dyn_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_dyn_hi5 ibn_dyn_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_dyn_hi6 ibn_dyn_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_dyn_hi7 ibn_dyn_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_dyn_hi8 ibn_dyn_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_dyn_hi9 ibn_dyn_hi pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
* a stack of three units, a third of a unit, for dynbias near 0.11 uA in sleep
* Xcg's rest current sets how far the kick node must fall before vdyn moves: an eighth of a
* unit left 165 mV of undershoot_sleep at tt, a third 140 mV and a half 134 mV (extracted).
Xibn_dyn_sleep1 ibn_dyn_sleep_s1 pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit in a stack of three
Xibn_dyn_sleep2 ibn_dyn_sleep_s2 pg ibn_dyn_sleep_s1 vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_dyn_sleep3 ibn_dyn_sleep pg ibn_dyn_sleep_s2 vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* sink reference, 0.5 uA awake, 0.0625 uA in sleep
* The ibp_err line sets M4 against the ibn_err line, and M1 carries the difference, so their
* ratio error moves VOUT one for one. With four units a side this branch was the largest
* mismatch term of VOUT (3.7 % sigma of the line ratio), so it has sixteen. In sleep two
* units on pg feed the same diode, so each NMOS unit on nref carries an eighth of 31 nA.
Xsink_ref_p1 nref pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, sixteen for 0.5 uA
Xsink_ref_p2 nref pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_p3 nref pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_p4 nref pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_p5 nref pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_p6 nref pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_p7 nref pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_p8 nref pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_p9 nref pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_p10 nref pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_p11 nref pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_p12 nref pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_p13 nref pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_p14 nref pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_p15 nref pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_p16 nref pg_awake vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_sleep1 nref_sleep pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, two in sleep
Xsink_ref_sleep2 nref_sleep pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_n1 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS unit, diode, 31 nA each while awake
Xsink_ref_n2 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_n3 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_n4 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_n5 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_n6 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_n7 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_n8 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_n9 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_n10 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_n11 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_n12 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_n13 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_n14 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_n15 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_n16 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* ibp_err line, 0.5625 / 0.15625 / 0.0156 uA, half the ibn_err line in every range
Xibp_err_sleep1 ibp_err nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 4 on in every range
Xibp_err_sleep2 ibp_err nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_err_sleep3 ibp_err nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_err_sleep4 ibp_err nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_err_lo1 ibp_err_low nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 1 more while awake
Xibp_err_hi1 ibp_err_hi nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 13 more in the high range
Xibp_err_hi2 ibp_err_hi nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_err_hi3 ibp_err_hi nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_err_hi4 ibp_err_hi nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_err_hi5 ibp_err_hi nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_err_hi6 ibp_err_hi nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_err_hi7 ibp_err_hi nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_err_hi8 ibp_err_hi nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_err_hi9 ibp_err_hi nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_err_hi10 ibp_err_hi nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_err_hi11 ibp_err_hi nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_err_hi12 ibp_err_hi nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_err_hi13 ibp_err_hi nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* ibp_ota line, 0.5 / 0.31 / 0.0078 uA
Xibp_ota_sleep1 ibp_ota nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 2 on in every range, a quarter unit in sleep as ibn_ota
Xibp_ota_sleep2 ibp_ota nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_ota_lo1 ibp_ota_low nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 8 more while awake
Xibp_ota_lo2 ibp_ota_low nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_ota_lo3 ibp_ota_low nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_ota_lo4 ibp_ota_low nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_ota_lo5 ibp_ota_low nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_ota_lo6 ibp_ota_low nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_ota_lo7 ibp_ota_low nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_ota_lo8 ibp_ota_low nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_ota_hi1 ibp_ota_hi nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 6 more in the high range
Xibp_ota_hi2 ibp_ota_hi nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_ota_hi3 ibp_ota_hi nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_ota_hi4 ibp_ota_hi nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_ota_hi5 ibp_ota_hi nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_ota_hi6 ibp_ota_hi nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* OTA common-mode levels, 0.4 uA in every range
* vcm_b is a tap on a resistor string, near 0.12 V, low enough that the ota_b pair
* (regular Vt, VSG near 1.1 V at slow_cold) leaves its tail 0.15 V at VIN = 1.38 V. Xcm runs
* at the ota_t pair's current density above the whole string, so vcm_t sits one pair VGS above
* 0.2 V and the ota_t tail keeps about 0.16 V at slow_cold.
Xcm_src1 vcm_t pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 13 for 0.4 uA
Xcm_src2 vcm_t pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcm_src3 vcm_t pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcm_src4 vcm_t pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcm_src5 vcm_t pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcm_src6 vcm_t pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcm_src7 vcm_t pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcm_src8 vcm_t pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcm_src9 vcm_t pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcm_src10 vcm_t pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcm_src11 vcm_t pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcm_src12 vcm_t pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcm_src13 vcm_t pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcm vcm_t vcm_t cm_top vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ density of the ota_t pair
XRcm_hi1 cm_top rcm_hi1 vss sky130_fd_pr__res_high_po w=0.35 l=49 $ 4 x 50 kOhm above the vcm_b tap
XRcm_hi2 rcm_hi1 rcm_hi2 vss sky130_fd_pr__res_high_po w=0.35 l=49 $ segment
XRcm_hi3 rcm_hi2 rcm_hi3 vss sky130_fd_pr__res_high_po w=0.35 l=49 $ segment
XRcm_hi4 rcm_hi3 vcm_b vss sky130_fd_pr__res_high_po w=0.35 l=49 $ segment
XRcm_lo1 vcm_b rcm_lo1 vss sky130_fd_pr__res_high_po w=0.35 l=49 $ 6 x 50 kOhm for vcm_b near 0.12 V
XRcm_lo2 rcm_lo1 rcm_lo2 vss sky130_fd_pr__res_high_po w=0.35 l=49 $ segment
XRcm_lo3 rcm_lo2 rcm_lo3 vss sky130_fd_pr__res_high_po w=0.35 l=49 $ segment
XRcm_lo4 rcm_lo3 rcm_lo4 vss sky130_fd_pr__res_high_po w=0.35 l=49 $ segment
XRcm_lo5 rcm_lo4 rcm_lo5 vss sky130_fd_pr__res_high_po w=0.35 l=49 $ segment
XRcm_lo6 rcm_lo5 vss vss sky130_fd_pr__res_high_po w=0.35 l=49 $ segment

* ibp_err hold
* M4 sources its current from vin, so with its gate held to vss it follows a supply step at
* once, and the pass gate with it. Without the hold the line mirror's gate follows vin and the
* gate's rise waits for the loop: a 1 us step moved VOUT by 217 mV at tt (high range, schematic),
* and with 3 pF by 138 mV. 2 pF and 4 pF gave 146 and 168 mV. Against 0.56 uA in the diode the
* hold recovers in about 0.2 us.
Xhold_perr1 ibp_err vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20 $ 1 pF, as hpf's plates
Xhold_perr2 ibp_err vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20 $ 1 pF
Xhold_perr3 ibp_err vss sky130_fd_pr__cap_mim_m3_1 w=25 l=20 $ 1 pF

.ends bias
