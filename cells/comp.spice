* succor-rail Miller and coupling capacitors
.subckt comp vout vg x vss

* nulling resistor
xnull vout mid vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ about 200 Ohm, widest kit strip for mA peaks

* Miller capacitor
* Five 1.82 pF units make 9.1 pF. The regulation's bandwidth goes as gm(M1) over the Miller and
* coupling capacitance together, so each unit taken out shortens the settling. Four units left
* 45 degrees at 0.1 mA (tt), five leave 50.
xunit1 mid vg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um square is the largest unit
xunit2 mid vg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xunit3 mid vg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xunit4 mid vg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xunit5 mid vg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit

* coupling capacitor into x
* A fall of VOUT draws C dV/dt out of x, and M2 takes that charge from the gate with no dead
* band. Seven units (12.7 pF) hold the low-range undershoot at 106 mV at fast_hot with the core
* extracted. Each further unit costs about 2 degrees of margin at 0.1 mA and half a us of
* low-range settling, and six units gave 110 mV.
xcouple1 vout x sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um square, as the Miller units
xcouple2 vout x sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcouple3 vout x sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcouple4 vout x sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcouple5 vout x sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcouple6 vout x sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcouple7 vout x sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit

.ends comp
