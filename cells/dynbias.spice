* dynamic bias of the error-stage cascode gate
.subckt dynbias vin vop vdyn kick ibn vss

* line input and sink
Xref1 ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, two take the ibn line
Xref2 ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
* Xcg's rest current sets the kick path's corner, gm(Xcg) over the kick capacitor, and MD3's
* gm the diode node's pole. The corner lies below the common-gate loop's crossover at light
* load in the high range (about 10 MHz) and the pole a few times above it, and both set how far
* the path lags there. So the sinks carry three times the line and MD2 mirrors it three times:
* with two times and four, the margin there was about 4 degrees lower at ss, 1.95 V and 85 C
* with the passives low. Above the corner the path's gain is about Vov(MD1) / (2 n Vt) whatever
* the ratio, while the ratio sets the kick current that an undershoot puts into vdyn.
Xsink1 kick ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, six for three times the line through Xcg and MD3; with one unit the diode node was too slow for the kick
Xsink2 kick ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink3 kick ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink4 kick ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink5 kick ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
Xsink6 kick ibn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit

* common-gate kick port
* The kick capacitor (hpf) drives the source of Xcg, a node that the ibn line holds against
* vss, so a fall of VOUT raises Xcg's current and MD3 mirrors it into vdyn, while a step of vin
* leaves the kick node alone. After a rise of VOUT Xcg is off and the sinks bring the node
* back, at a current that no supply step switches off.
Xcg diode ibn kick vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, short and wide, so the kick node rests 90 to 260 mV above vss and MD4 stays saturated; at L 0.5 undershoot_lo was 10 mV higher

* MD4, boost input
* MD4 mirrors the ota_b output diode, so it is off while that OTA rests and copies its
* output current during an undershoot. It pulls the kick node, whose 1.8 pF slows its pull
* as the kick capacitor on MD3's gate once did. On MD3's light diode node it set off a
* ringing of vdyn after each burst.
Xmd4_1 kick vop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit of the ota_b output diode, four against MD2's 4x gain where one had 16x
Xmd4_2 kick vop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
Xmd4_3 kick vop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit
Xmd4_4 kick vop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit

* MD3 and MD2, mirror into vdyn
* Small units keep the diode node light, because Xcg charges it with its own current.
Xmd3 diode diode vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit; at W 1 L 1 the extracted burst_lo reached 122 mV at tt
Xmd2_1 vdyn diode vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit, three for 3x MD3 (9x the line); sixteen against a one-unit sink left the diode node slow
Xmd2_2 vdyn diode vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit
Xmd2_3 vdyn diode vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit

* MD1, vdyn diode
* W/L 0.21 gives vdyn a wide swing for a given kick current and puts it 0.9 V at rest in the
* high range, which keeps x near 0.3 V with the narrow M2.
Xmd1 vdyn vdyn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong inversion, 0.93 V at 3.4 uA (tt)

.ends dynbias
