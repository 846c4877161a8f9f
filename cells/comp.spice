* succor-rail Miller and coupling capacitors
.subckt comp vout vg x vss

* nulling resistor
xnull vout mid vss sky130_fd_pr__res_high_po w=5.73 l=2.2 $ about 200 Ohm, widest kit strip for mA peaks

* Miller capacitor
* Sixteen 1.82 pF units make 29 pF, for the no-load phase margin and the gate's tracking of VOUT.
xunit1 mid vg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um square is the largest unit
xunit2 mid vg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xunit3 mid vg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xunit4 mid vg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xunit5 mid vg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xunit6 mid vg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xunit7 mid vg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xunit8 mid vg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xunit9 mid vg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xunit10 mid vg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xunit11 mid vg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xunit12 mid vg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xunit13 mid vg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xunit14 mid vg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xunit15 mid vg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xunit16 mid vg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit


* coupling capacitor into x
* A fall of VOUT draws C dV/dt out of x, and M2 takes that charge from the gate with no dead
* band. Sixteen units (29 pF) gave 10 to 15 mV less low-range undershoot than eleven (20 pF).
xcouple1 vout x sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 30 um square, as the Miller units
xcouple2 vout x sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcouple3 vout x sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcouple4 vout x sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcouple5 vout x sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcouple6 vout x sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcouple7 vout x sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcouple8 vout x sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcouple9 vout x sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcouple10 vout x sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcouple11 vout x sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcouple12 vout x sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcouple13 vout x sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcouple14 vout x sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcouple15 vout x sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xcouple16 vout x sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit

.ends comp
