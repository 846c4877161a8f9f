* err: common-gate error stage with replica and boost devices
.subckt err vin vout vg x v1 vdyn vbn vbp ibn ibp vss

* common-gate input and replica
* M1 and ML6 sit at gm/Id 10 at 1 uA and 5.8 at 4.5 uA. A longer or narrower pair lowers gm
* further but drops vset below ML7's headroom in the high range at slow_cold.
XM1 x vset vout vout sky130_fd_pr__pfet_01v8_lvt w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 24 um2 for VSG matching
XML6 vset vset v1 v1 sky130_fd_pr__pfet_01v8_lvt w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ replica of M1

* nmos mirror from ibn
XDN diode ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, 64 um2: its error scales M3 and ML7 but not M4, so VOUT moves with it one for one
XML7_0 sink ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 units for I
XML7_1 sink ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML7_2 sink ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML7_3 sink ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3_0 x ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 units for 2I
XM3_1 x ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3_2 x ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3_3 x ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3_4 x ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3_5 x ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3_6 x ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3_7 x ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* minimum load
* The pass device must carry more than M1's current at no load, or its gm falls to that of M1
* and the common-gate loop loses its margin. These sink 3I from vout in either range, which
* also sets how fast an overshoot drains once the pass device is off.
XMBL_0 vout ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 12 units for 3I, the diode's size: at a quarter of its area it ran 16 mV lower in VGS and carried a third less
XMBL_1 vout ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBL_2 vout ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBL_3 vout ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBL_4 vout ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBL_5 vout ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBL_6 vout ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBL_7 vout ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBL_8 vout ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBL_9 vout ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBL_10 vout ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBL_11 vout ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascodes on vdyn
* Sky130 nfets lose a few percent of current below 0.4 V drain voltage even at long L. These
* cascodes hold the diode and ML7 drains within tens of mV of x, so M3, ML7 and the diode
* match: at rest in the high range ML7's drain sits 10 to 44 mV below x and the diode's 8 to 65
* mV below it (tt, slow_cold, fast_hot). MC7's gate loads vdyn, whose pole sets the phase of
* the kick path at the common-gate loop's light-load crossover, so MC7 is a quarter of M2's
* width, and lvt to make up the VGS of four times M2's current density: at the regular Vt, with
* MCD at W 1 too, function_corners rose from 3.4 to 10.1 mV at slow_cold.
XMCD ibn vdyn diode vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter of M2 for the line current
XMC7 vset vdyn sink vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a quarter of M2's width at M2's current; at M2's width the margin above was about 2 degrees lower

* pmos source from ibp
XDP ibp ibp vin vin sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit device, wide for a low VSG at 1.38 V, long L for matching
XM4_0 vg ibp vin vin sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 units for I
XM4_1 vg ibp vin vin sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4_2 vg ibp vin vin sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4_3 vg ibp vin vin sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4_4 vg ibp vin vin sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4_5 vg ibp vin vin sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4_6 vg ibp vin vin sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4_7 vg ibp vin vin sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode to the pass gate
* M2 also passes the coupling capacitor's current (comp) during an undershoot, a few hundred uA.
* A narrow M2 keeps vdyn light, so the kick from dynbias lifts it within the first 20 ns; at
* 64 um the same kick arrived later and the low-range undershoot was 10 mV worse.
XM2 vg vdyn x vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ x near 0.3 V at rest, about 1 mA at vdyn 1.2 V

* boost devices, off at rest
XM3B x vbn vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 nf=5 ad=3.05 as=3.05 pd=23.1 ps=23.1 $ 25x the ota_b output diode, up to 50 uA; wider is slower through its own gate load
* release pull-up
* M4B sources into the gate through MS, a diode-connected copy of the pass device from the
* same gate, so the pull-up can never exceed a fixed share of the pass current. It is strong
* while the pass device still carries the load and fades as the gate reaches the base-load
* level, so the gate is not wound past it. M4B alone at 80x the diode (no MS) wound the gate up,
* and the low-range bursts missed. L = 0.15 leaks 0.13 uA at fast_hot, so M4B uses 0.18.
XM4B pullup vbp vin vin sky130_fd_pr__pfet_01v8 w=67.2 l=0.18 nf=8 ad=19.49 as=19.49 pd=139.04 ps=139.04 $ 160x the ota_t output diode; 240x cut the high range by 10 mV but added 8 mV in the low
XMS vg vg pullup vin sky130_fd_pr__pfet_01v8 w=675 l=0.18 nf=90 ad=195.75 as=195.75 pd=1402 ps=1402 $ 15 % of the pass width, 60 % of segment 0; 900 um wound the low range's gate further (burst_lo 4 mV higher), 225 um left 128 mV of low-range overshoot

.ends err
