* transient OTA for overshoot, NMOS pair, output rests at vin
.subckt ota_t vin inp inn out kick ibn vss

* tail, 4x the ibn line
Xref ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, takes the ibn line
Xtail1 tail ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, four for 4x the line
Xtail2 tail ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xtail3 tail ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xtail4 tail ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* input pair
Xpair_p kick inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ 16 um2 each for 1.2 mV pair sigma, weak inversion
Xpair_n out inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ matched to Xpair_p

* mirror load
* The mirror gate is also the kick port: a capacitor from VOUT (hpf) lifts it on a fast rise of
* VOUT, which turns the load off, so the pair's whole current pulls out down before the
* high-pass has moved the pair. Seven output units against four diode units source 1.75x the pair current at zero input,
* so out sits at vin until inn is about 11 mV above inp at slow_cold (6 sigma).
* Wide units keep the rest level within 60 mV of vin.
Xload_d1 kick kick vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit, L = 2 for mirror matching
Xload_d2 kick kick vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xload_d3 kick kick vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xload_d4 kick kick vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xload_o1 out kick vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit, 7 against 4 for the offset
Xload_o2 out kick vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xload_o3 out kick vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xload_o4 out kick vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xload_o5 out kick vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xload_o6 out kick vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit
Xload_o7 out kick vin vin sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit

* output diode
* M4B (err) mirrors this diode, so the overshoot boost is a bounded multiple of the OTA's
* output current.
Xdiode out out vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit of the M4B mirror, L as M4B

.ends ota_t
