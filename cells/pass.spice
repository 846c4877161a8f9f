* succor-rail segmented PMOS pass device, written by cells/make_pass.py: edit the script, not this file
.subckt pass vin vout vg en1 en2 en3 vss

* segment 0, always joined
* Every segment is two 562.5 um halves because the kit bins on total width (wmax 1010 um).
xpass0a vout vg vin vin sky130_fd_pr__pfet_01v8 w=562.5 l=0.18 nf=75 ad=82.65 as=82.65 pd=592 ps=592 $ 7.5 um fingers, 1.125 mm per segment for 20 mA at slow_cold dropout
xpass0b vout vg vin vin sky130_fd_pr__pfet_01v8 w=562.5 l=0.18 nf=75 ad=82.65 as=82.65 pd=592 ps=592 $ 7.5 um fingers, 1.125 mm per segment for 20 mA at slow_cold dropout

* segment 1
xpass1a vout gate1 vin vin sky130_fd_pr__pfet_01v8 w=562.5 l=0.18 nf=75 ad=82.65 as=82.65 pd=592 ps=592 $ matches segment 0
xpass1b vout gate1 vin vin sky130_fd_pr__pfet_01v8 w=562.5 l=0.18 nf=75 ad=82.65 as=82.65 pd=592 ps=592 $ matches segment 0

* en1 buffers
* Logic PMOS use L 0.25 because at L 0.15 they leak about 50 nA/um at fast_hot.
xinv1p en1_b en1 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xinv1n en1_b en1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xbuf1p en1_buf en1_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xbuf1n en1_buf en1_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* soft join switch
xweak1n vg en1_buf gate1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for a 1 us join
xweak1p vg en1_b gate1 vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt conducts at mid-rail at slow_cold, long L for a 1 us join

* release pull-up
xpullup1 gate1 en1_buf vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for a 1 us release

* strong switch
* At slow_cold the switch has a dead band near vg = 0.9 V (RC up to about 10 ns), because
* both devices lose their overdrive there and an lvt PMOS would leak too much when off.
xstrong1n vg strong1 gate1 vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ lvt narrows the mid-rail dead band, off VGS is negative
xstrong1p vg strong1_b gate1 vin sky130_fd_pr__pfet_01v8 w=100 l=0.18 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ regular Vt at L 0.18, as lvt or L 0.15 leak uA into vg when off

* strong switch delay
xdelay1r1 en1_buf delay1_r1 vss sky130_fd_pr__res_high_po w=0.35 l=270 $ four in series, 1.1 MOhm with the cap for 1 us
xdelay1r2 delay1_r1 delay1_r2 vss sky130_fd_pr__res_high_po w=0.35 l=270 $ four in series, 1.1 MOhm with the cap for 1 us
xdelay1r3 delay1_r2 delay1_r3 vss sky130_fd_pr__res_high_po w=0.35 l=270 $ four in series, 1.1 MOhm with the cap for 1 us
xdelay1r4 delay1_r3 delay1 vss sky130_fd_pr__res_high_po w=0.35 l=270 $ four in series, 1.1 MOhm with the cap for 1 us
xdelay1c delay1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, largest unit
xreset1 delay1 en1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears the delay so a quick rejoin waits the full time
xsense1p delay1_b delay1 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L limits crossbar current on the slow ramp
xsense1n delay1_b delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L limits crossbar current on the slow ramp

* strong switch drive
* The NOR takes en directly as well, so the switch opens within a few ns of en falling.
xnor1pa nor1_mid en1_b vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, 2x for rise time
xnor1pb strong1 delay1_b nor1_mid vin sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, 2x for rise time
xnor1na strong1 en1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 0.2 pF in ns
xnor1nb strong1 delay1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 0.2 pF in ns
xdrv1p strong1_b strong1 vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 0.2 pF in ns
xdrv1n strong1_b strong1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 0.2 pF in ns

* segment 2
xpass2a vout gate2 vin vin sky130_fd_pr__pfet_01v8 w=562.5 l=0.18 nf=75 ad=82.65 as=82.65 pd=592 ps=592 $ matches segment 0
xpass2b vout gate2 vin vin sky130_fd_pr__pfet_01v8 w=562.5 l=0.18 nf=75 ad=82.65 as=82.65 pd=592 ps=592 $ matches segment 0

* en2 buffers
xinv2p en2_b en2 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xinv2n en2_b en2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xbuf2p en2_buf en2_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xbuf2n en2_buf en2_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* soft join switch
xweak2n vg en2_buf gate2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for a 1 us join
xweak2p vg en2_b gate2 vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt conducts at mid-rail at slow_cold, long L for a 1 us join

* release pull-up
xpullup2 gate2 en2_buf vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for a 1 us release

* strong switch
xstrong2n vg strong2 gate2 vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ lvt narrows the mid-rail dead band, off VGS is negative
xstrong2p vg strong2_b gate2 vin sky130_fd_pr__pfet_01v8 w=100 l=0.18 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ regular Vt at L 0.18, as lvt or L 0.15 leak uA into vg when off

* strong switch delay
xdelay2r1 en2_buf delay2_r1 vss sky130_fd_pr__res_high_po w=0.35 l=270 $ four in series, 1.1 MOhm with the cap for 1 us
xdelay2r2 delay2_r1 delay2_r2 vss sky130_fd_pr__res_high_po w=0.35 l=270 $ four in series, 1.1 MOhm with the cap for 1 us
xdelay2r3 delay2_r2 delay2_r3 vss sky130_fd_pr__res_high_po w=0.35 l=270 $ four in series, 1.1 MOhm with the cap for 1 us
xdelay2r4 delay2_r3 delay2 vss sky130_fd_pr__res_high_po w=0.35 l=270 $ four in series, 1.1 MOhm with the cap for 1 us
xdelay2c delay2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, largest unit
xreset2 delay2 en2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears the delay so a quick rejoin waits the full time
xsense2p delay2_b delay2 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L limits crossbar current on the slow ramp
xsense2n delay2_b delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L limits crossbar current on the slow ramp

* strong switch drive
* The NOR takes en directly as well, so the switch opens within a few ns of en falling.
xnor2pa nor2_mid en2_b vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, 2x for rise time
xnor2pb strong2 delay2_b nor2_mid vin sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, 2x for rise time
xnor2na strong2 en2_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 0.2 pF in ns
xnor2nb strong2 delay2_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 0.2 pF in ns
xdrv2p strong2_b strong2 vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 0.2 pF in ns
xdrv2n strong2_b strong2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 0.2 pF in ns

* segment 3
xpass3a vout gate3 vin vin sky130_fd_pr__pfet_01v8 w=562.5 l=0.18 nf=75 ad=82.65 as=82.65 pd=592 ps=592 $ matches segment 0
xpass3b vout gate3 vin vin sky130_fd_pr__pfet_01v8 w=562.5 l=0.18 nf=75 ad=82.65 as=82.65 pd=592 ps=592 $ matches segment 0

* en3 buffers
xinv3p en3_b en3 vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xinv3n en3_b en3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xbuf3p en3_buf en3_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xbuf3n en3_buf en3_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* soft join switch
xweak3n vg en3_buf gate3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for a 1 us join
xweak3p vg en3_b gate3 vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt conducts at mid-rail at slow_cold, long L for a 1 us join

* release pull-up
xpullup3 gate3 en3_buf vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for a 1 us release

* strong switch
xstrong3n vg strong3 gate3 vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ lvt narrows the mid-rail dead band, off VGS is negative
xstrong3p vg strong3_b gate3 vin sky130_fd_pr__pfet_01v8 w=100 l=0.18 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ regular Vt at L 0.18, as lvt or L 0.15 leak uA into vg when off

* strong switch delay
xdelay3r1 en3_buf delay3_r1 vss sky130_fd_pr__res_high_po w=0.35 l=270 $ four in series, 1.1 MOhm with the cap for 1 us
xdelay3r2 delay3_r1 delay3_r2 vss sky130_fd_pr__res_high_po w=0.35 l=270 $ four in series, 1.1 MOhm with the cap for 1 us
xdelay3r3 delay3_r2 delay3_r3 vss sky130_fd_pr__res_high_po w=0.35 l=270 $ four in series, 1.1 MOhm with the cap for 1 us
xdelay3r4 delay3_r3 delay3 vss sky130_fd_pr__res_high_po w=0.35 l=270 $ four in series, 1.1 MOhm with the cap for 1 us
xdelay3c delay3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, largest unit
xreset3 delay3 en3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears the delay so a quick rejoin waits the full time
xsense3p delay3_b delay3 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L limits crossbar current on the slow ramp
xsense3n delay3_b delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L limits crossbar current on the slow ramp

* strong switch drive
* The NOR takes en directly as well, so the switch opens within a few ns of en falling.
xnor3pa nor3_mid en3_b vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, 2x for rise time
xnor3pb strong3 delay3_b nor3_mid vin sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, 2x for rise time
xnor3na strong3 en3_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 0.2 pF in ns
xnor3nb strong3 delay3_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 0.2 pF in ns
xdrv3p strong3_b strong3 vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 0.2 pF in ns
xdrv3n strong3_b strong3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 0.2 pF in ns

.ends pass
