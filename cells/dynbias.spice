* dynamic bias of the error-stage cascode gate
.subckt dynbias vin vop vdyn ibn vss

* line input and static sink
Xref1 ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, two take the ibn line
Xref2 ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink md3 ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit for half the line

* MD4, boost input
* MD4 mirrors the ota_b output diode, so it is off while that OTA rests and copies its
* output current during an undershoot.
Xmd4 md3 vop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1:1 with the ota_b output diode

* MD3 and MD2, mirror into vdyn
Xmd3 md3 md3 vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, short for a fast md3 node
Xmd2a vdyn md3 vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, eight for 8x MD3 (4x the line)
Xmd2b vdyn md3 vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xmd2c vdyn md3 vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xmd2d vdyn md3 vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xmd2e vdyn md3 vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xmd2f vdyn md3 vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xmd2g vdyn md3 vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xmd2h vdyn md3 vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* MD1, vdyn diode
Xmd1 vdyn vdyn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ W/L 0.4 for strong inversion, 0.75 V at 1.5 uA

.ends dynbias
