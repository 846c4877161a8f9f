* transient OTA for undershoot, PMOS pair, output rests at vss
.subckt ota_b vin inp inn out kick ibp vss

* tail, 4x the ibp line
Xref ibp ibp vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, takes the ibp line
Xtail1 tail ibp vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, four for 4x the line
Xtail2 tail ibp vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
Xtail3 tail ibp vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
Xtail4 tail ibp vin vin sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit

* input pair
Xpair_p kick inp tail vin sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 40 um2 each for 1.3 mV pair sigma, weak inversion
Xpair_n out inn tail vin sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ matched to Xpair_p

* mirror load
* Four output units against two diode units sink 2x the pair current at zero input, so out
* sits at vss until inn is about 20 mV below inp. L = 1 keeps the mirror pole fast; the ratio
* is wider than at L = 4 to hold the dead band above 5 sigma of the larger mirror offset.
* The mirror gate is also the kick port: a capacitor from VOUT (hpf) pulls it down on a fast
* fall, the output units let go of out, and vbn passes 0.5 V about 12 ns earlier.
Xload_d1 kick kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, short for a fast mirror pole
Xload_d2 kick kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xload_o1 out kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, 4 against 2 for the offset
Xload_o2 out kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xload_o3 out kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xload_o4 out kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* output diode
* The boost devices M3B (err) and MD4 (dynbias) mirror this diode, so the boost current is a
* bounded multiple of the OTA's output current. A high-impedance output here drove M3B
* rail to rail and the boost loop went into a relaxation oscillation.
Xdiode out out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit of the boost mirrors

.ends ota_b
