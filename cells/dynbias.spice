* dynamic bias of the error-stage cascode gate
.subckt dynbias vin vop vdyn kick ibn vss

* line input and static sink
Xref1 ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, two take the ibn line
Xref2 ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink kick ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit for half the line

* MD4, boost input
* MD4 mirrors the ota_b output diode, so it is off while that OTA rests and copies its
* output current during an undershoot.
Xmd4 kick vop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1:1 with the ota_b output diode

* MD3 and MD2, mirror into vdyn
* The MD3 gate is the kick port. A capacitor from VOUT (hpf) pulls it down as VOUT falls, so
* vdyn rises with the coupling current through M2 and x keeps its headroom, long before vbn
* moves.
Xmd3 kick kick vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, short for a fast kick node
Xmd2_1 vdyn kick vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, sixteen for 16x MD3 (8x the line)
Xmd2_2 vdyn kick vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xmd2_3 vdyn kick vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xmd2_4 vdyn kick vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xmd2_5 vdyn kick vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xmd2_6 vdyn kick vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xmd2_7 vdyn kick vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xmd2_8 vdyn kick vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xmd2_9 vdyn kick vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xmd2_10 vdyn kick vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xmd2_11 vdyn kick vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xmd2_12 vdyn kick vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xmd2_13 vdyn kick vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xmd2_14 vdyn kick vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xmd2_15 vdyn kick vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xmd2_16 vdyn kick vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* MD1, vdyn diode
* W/L 0.21 gives vdyn a wide swing for a given kick current and puts it 0.9 V at rest in the
* high range, which keeps x near 0.3 V with the narrow M2.
Xmd1 vdyn vdyn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong inversion, 0.92 V at 3 uA (tt)

.ends dynbias
