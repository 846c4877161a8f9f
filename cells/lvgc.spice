* lvgc: two-stage op-amp that holds v1 at vref
.subckt lvgc vin vref fb v1 ibn vss

* tail
XDT ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit device, long L for matching
XMT_0 tail ibn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 units for the tail
XMT_1 tail ibn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT_2 tail ibn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT_3 tail ibn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
XMPOS out vref tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 16 um2 for offset
XMNEG mirror fb tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ matched to XMPOS

* lvt mirror load
* Wide lvt loads keep the pair's drains high enough to stay saturated at 1.38 V
XLDIODE mirror mirror vin vin sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ low VSG for headroom
XLOUT out mirror vin vin sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ matched to XLDIODE

* second stage
XML5 v1 out vin vin sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=10 ad=11.6 as=11.6 pd=84.58 ps=84.58 $ weak inversion for 0.18 V across it

* miller compensation
XCC v1 comp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF
XRZ comp out vss sky130_fd_pr__res_high_po w=0.35 l=21.5 $ 22 kOhm, between 1/gm of ML5 in the two ranges
.ends lvgc
