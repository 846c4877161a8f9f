* beta-multiplier current reference with range-switched line mirrors
.subckt bias vin bias_hi vss ibn_lv ibn_ota ibp_ota ibn_dyn ibn_err ibp_err vcm_t vcm_b

* core, 0.5 uA a branch
* Both PMOS sides are 16 units of the output unit (L = 4, 31 nA each in weak inversion).
Xcore_pa1 ng pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 16 for 0.5 uA into the NMOS diode
Xcore_pa2 ng pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pa3 ng pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pa4 ng pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pa5 ng pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pa6 ng pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pa7 ng pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pa8 ng pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pa9 ng pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pa10 ng pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pa11 ng pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pa12 ng pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pa13 ng pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pa14 ng pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pa15 ng pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pa16 ng pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pb1 pg pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, diode side, sets pg for every output
Xcore_pb2 pg pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pb3 pg pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pb4 pg pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pb5 pg pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pb6 pg pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pb7 pg pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pb8 pg pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pb9 pg pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pb10 pg pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pb11 pg pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pb12 pg pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pb13 pg pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pb14 pg pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pb15 pg pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_pb16 pg pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xcore_na ng ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one core unit, diode
Xcore_nb1 pg ng rs vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ core unit, eight for K = 8
Xcore_nb2 pg ng rs vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ core unit
Xcore_nb3 pg ng rs vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ core unit
Xcore_nb4 pg ng rs vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ core unit
Xcore_nb5 pg ng rs vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ core unit
Xcore_nb6 pg ng rs vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ core unit
Xcore_nb7 pg ng rs vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ core unit
Xcore_nb8 pg ng rs vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ core unit
XRcore1 rs rcore1 vss sky130_fd_pr__res_high_po w=0.35 l=42 $ 4 x 43 kOhm sets 0.5 uA from n*UT*ln(8)
XRcore2 rcore1 rcore2 vss sky130_fd_pr__res_high_po w=0.35 l=42 $ segment
XRcore3 rcore2 rcore3 vss sky130_fd_pr__res_high_po w=0.35 l=42 $ segment
XRcore4 rcore3 vss vss sky130_fd_pr__res_high_po w=0.35 l=42 $ segment

* pg and nref hold
* The switched drains still couple a few mV into pg and nref through their overlap capacitance
* on every range change, and the common-mode generators turn that into tens of mV at vcm_t.
* 5 pF on each node, against about 3 pF of gates, cuts it by three.
Xpg_cap1 pg vin sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, four plates
Xpg_cap2 pg vin sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ plate
Xpg_cap3 pg vin sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ plate
Xpg_cap4 pg vin sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ plate
Xnref_cap1 nref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, four plates
Xnref_cap2 nref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ plate
Xnref_cap3 nref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ plate
Xnref_cap4 nref vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ plate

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

* The high-range units keep their gates on pg or nref and are switched in their drains.
* Switching their gates dumped the charge of about 50 unit gates into pg on every change to
* the high range: pg jumped 0.25 V, every line stopped for 4 us, and vcm_t fell 355 mV (tt).
* An off unit's drain floats to its source, so it carries nothing; the node it shares
* holds only drain charge.
Xsw_err ibn_err_hi bias_lo ibn_err vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drain switch, logic size
Xsw_lv ibn_lv_hi bias_lo ibn_lv vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drain switch, logic size
Xsw_ota ibn_ota_hi bias_lo ibn_ota vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drain switch, logic size
Xsw_dyn ibn_dyn_hi bias_lo ibn_dyn vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drain switch, logic size
Xsw_perr ibp_err_hi bias_on ibp_err vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drain switch, logic size
Xsw_pota ibp_ota_hi bias_on ibp_ota vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drain switch, logic size

* ibn_err line, 1.125 / 0.3125 uA
* Ten units in the low range rather than eight, because gm(M1) sets the low range's settling:
* 7.9 us at tt with eight against the 8 us row, 6.9 us with ten.
Xibn_err_on1 ibn_err pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 10 always on
Xibn_err_on2 ibn_err pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_on3 ibn_err pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_on4 ibn_err pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_on5 ibn_err pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_on6 ibn_err pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_on7 ibn_err pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_on8 ibn_err pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_on9 ibn_err pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_on10 ibn_err pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi1 ibn_err_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 26 more in the high range
Xibn_err_hi2 ibn_err_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi3 ibn_err_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi4 ibn_err_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi5 ibn_err_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi6 ibn_err_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi7 ibn_err_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi8 ibn_err_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi9 ibn_err_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi10 ibn_err_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi11 ibn_err_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi12 ibn_err_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi13 ibn_err_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi14 ibn_err_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi15 ibn_err_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi16 ibn_err_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi17 ibn_err_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi18 ibn_err_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi19 ibn_err_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi20 ibn_err_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi21 ibn_err_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi22 ibn_err_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi23 ibn_err_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi24 ibn_err_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi25 ibn_err_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_err_hi26 ibn_err_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* ibn_lv line, 0.25 / 0.094 uA
Xibn_lv_on1 ibn_lv pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 3 always on
Xibn_lv_on2 ibn_lv pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_lv_on3 ibn_lv pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_lv_hi1 ibn_lv_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 5 more in the high range
Xibn_lv_hi2 ibn_lv_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_lv_hi3 ibn_lv_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_lv_hi4 ibn_lv_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_lv_hi5 ibn_lv_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* ibn_ota line, 0.5 / 0.25 uA
* Eight units in the low range rather than ten, because ota_t's pull units take twice the
* line at rest: with ten, iq_lo reached 20.0 uA at fast_hot.
Xibn_ota_on1 ibn_ota pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 8 always on
Xibn_ota_on2 ibn_ota pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_ota_on3 ibn_ota pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_ota_on4 ibn_ota pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_ota_on5 ibn_ota pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_ota_on6 ibn_ota pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_ota_on7 ibn_ota pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_ota_on8 ibn_ota pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_ota_hi1 ibn_ota_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 8 more in the high range
Xibn_ota_hi2 ibn_ota_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_ota_hi3 ibn_ota_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_ota_hi4 ibn_ota_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_ota_hi5 ibn_ota_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_ota_hi6 ibn_ota_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_ota_hi7 ibn_ota_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_ota_hi8 ibn_ota_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* ibn_dyn line, 0.375 / 0.094 uA
Xibn_dyn_on1 ibn_dyn pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 3 always on
Xibn_dyn_on2 ibn_dyn pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_dyn_on3 ibn_dyn pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_dyn_hi1 ibn_dyn_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 9 more in the high range
Xibn_dyn_hi2 ibn_dyn_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_dyn_hi3 ibn_dyn_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_dyn_hi4 ibn_dyn_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_dyn_hi5 ibn_dyn_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_dyn_hi6 ibn_dyn_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_dyn_hi7 ibn_dyn_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_dyn_hi8 ibn_dyn_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibn_dyn_hi9 ibn_dyn_hi pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* sink reference, 0.5 uA
* The ibp_err line sets M4 against the ibn_err line, and M1 carries the difference, so their
* ratio error moves VOUT one for one. With four units a side this branch was the largest
* mismatch term of VOUT (3.7 % sigma of the line ratio), so it has sixteen.
Xsink_ref_p1 nref pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, sixteen for 0.5 uA
Xsink_ref_p2 nref pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_p3 nref pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_p4 nref pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_p5 nref pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_p6 nref pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_p7 nref pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_p8 nref pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_p9 nref pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_p10 nref pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_p11 nref pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_p12 nref pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_p13 nref pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_p14 nref pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_p15 nref pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_p16 nref pg vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink_ref_n1 nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS unit, diode, 31 nA each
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

* ibp_err line, 0.5625 / 0.15625 uA, half the ibn_err line in both ranges
Xibp_err_on1 ibp_err nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 5 always on
Xibp_err_on2 ibp_err nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_err_on3 ibp_err nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_err_on4 ibp_err nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_err_on5 ibp_err nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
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

* ibp_ota line, 0.5 / 0.31 uA
Xibp_ota_on1 ibp_ota nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 10 always on
Xibp_ota_on2 ibp_ota nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_ota_on3 ibp_ota nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_ota_on4 ibp_ota nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_ota_on5 ibp_ota nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_ota_on6 ibp_ota nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_ota_on7 ibp_ota nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_ota_on8 ibp_ota nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_ota_on9 ibp_ota nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_ota_on10 ibp_ota nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_ota_hi1 ibp_ota_hi nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 6 more in the high range
Xibp_ota_hi2 ibp_ota_hi nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_ota_hi3 ibp_ota_hi nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_ota_hi4 ibp_ota_hi nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_ota_hi5 ibp_ota_hi nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xibp_ota_hi6 ibp_ota_hi nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* OTA common-mode levels, 0.4 uA in both ranges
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
