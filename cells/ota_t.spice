* transient OTA for overshoot, NMOS pair, output rests at vin
.subckt ota_t vin inp inn out ibn vss

* tail, 4x the ibn line
Xref ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, takes the ibn line
Xtail1 tail ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, four for 4x the line
Xtail2 tail ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xtail3 tail ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xtail4 tail ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* input pair
Xpair_p mirror inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ 16 um2 each for 1.2 mV pair sigma, weak inversion
Xpair_n out inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ matched to Xpair_p

* mirror load
* Eleven output units against four diode units source 2.75x the left current at zero
* input, which is 1.5x the line more than the right side and the pull units sink, as the
* 7:4 mirror had without them. So out sits at vin until inn is a few mV above inp.
* Wide units keep the rest level within 60 mV of vin.
Xload_d1 mirror mirror vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit, L = 2 for mirror matching
Xload_d2 mirror mirror vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xload_d3 mirror mirror vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xload_d4 mirror mirror vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xload_o1 out mirror vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit, 11 against 4 for the offset with the pull units; 12 kept more dead band but left 110 mV of low-range overshoot at fast_hot against 96 (schematic)
Xload_o2 out mirror vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xload_o3 out mirror vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xload_o4 out mirror vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xload_o5 out mirror vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xload_o6 out mirror vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xload_o7 out mirror vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xload_o8 out mirror vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xload_o9 out mirror vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xload_o10 out mirror vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xload_o11 out mirror vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit

* mirror hold
* A MOS capacitor holds the mirror gate to vin, so the mirror keeps its rest current while
* a kicked tail raises the pair's current, and out falls with the right side and the pull
* units. A supply step moves the gate with vin and leaves the load as it was.
Xhold1 vin mirror vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit, twelve for 1200 um2; 400 um2 left 121 mV of low-range overshoot at fast_hot against 112 (extracted)
Xhold2 vin mirror vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
Xhold3 vin mirror vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
Xhold4 vin mirror vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
Xhold5 vin mirror vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
Xhold6 vin mirror vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
Xhold7 vin mirror vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
Xhold8 vin mirror vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
Xhold9 vin mirror vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
Xhold10 vin mirror vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
Xhold11 vin mirror vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit
Xhold12 vin mirror vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit

* pull units, the release kick
* Their gates are the kicked tail line, so a rise of VOUT makes them sink from out at once,
* against a mirror that the hold keeps at its rest current. At rest they take 2x the line,
* which the eleven output units cover.
Xpull1 out ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit, two for 2x the line; the hold alone left 201 mV of overshoot_hi at fast_hot (schematic)
Xpull2 out ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit

* output diode
* M4B (err) mirrors this diode, so the overshoot boost is a bounded multiple of the OTA's
* output current.
Xdiode out out vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit of the M4B mirror, L as M4B

.ends ota_t
