* succor-rail Miller compensation capacitor
.subckt comp vout vg vss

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

.ends comp
