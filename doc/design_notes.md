# Design notes

Each entry is a failure met while building the first cut, with its cause and the fix that is now in the cells. Figures come from schematic simulations at the corner named.

## Boost loop

**Relaxation oscillation after a load step (tt, high range).** The first cut drove M3B (20 um) and dynbias's MD4 straight from the high-impedance outputs of ota_b and ota_t. After the 0.1 to 20 mA step, vbn went rail to rail, vdyn rose to 1.65 V and the gate fell far past its 20 mA level, so VOUT shot up to 1.78 V. ota_t then fired M4B, VOUT fell again, and the cycle repeated every 75 ns with VOUT swinging from 0.7 to 1.75 V for the whole 15 us window. The cause was a bang-bang boost whose turn-off (the OTA slewing back with 2 uA) was slower than the gate's response to 1 mA. The fix gives each OTA a diode-connected output device and makes M3B, MD4 and M4B mirrors of it, so the boost current is a bounded multiple of the OTA's output current (25x for M3B, 1x for MD4, 10x for M4B). The step now settles in 4.3 us.

**Wider M3B was slower.** With the current-mode boost, M3B at 25x, 50x, 100x and 150x the diode gave 253, 274, 272 and 295 mV of undershoot (tt, high range). The gate load of a wide M3B on vbn delays the boost more than its extra current helps, so M3B stays at 25x.

**Slow ota_b mirror.** The ota_b mirror at L = 4 put vbn's 0.5 V crossing 46 ns after the step. At L = 1 it is 31 ns. The mirror's offset grows at L = 1, so the built-in ratio went from 3:2 to 2:1 to keep the dead band above 5 sigma.

**Gate wind-up after a low-range release (tt).** With M4B at 48x the ota_t diode, a 1 to 0 mA release in the low range drove the gate to vin. VOUT stayed 0.28 V high while only the minimum load drained it, then fell 0.3 V below VREF when the gate came back down at I / 30 pF. At 10x, and with the minimum load raised from 2I to 3I, the settled error 18 us after the release is 8 mV. The burst rows still show the remaining wind-up in the high range (see the review table).

## Transient path, revision 3

**The dead band of ota_b was the whole delay.** In the first cut only the Miller capacitor moved the gate for the first 30 ns, until vbn crossed M3B's threshold, and undershoot_hi was 254.7 / 218.2 / 292.4 mV and undershoot_lo 230.2 / 200.3 / 264.4 mV (tt / slow_cold / fast_hot, schematic, CI run of 3f1ad2e). The new path starts with VOUT's edge and has no dead band:
- a coupling capacitor of 29 pF (sixteen 30 x 30 um MIM units, comp) from VOUT into x: the charge C dVOUT that it draws out of x, M2 takes from the gate;
- a 1.8 pF kick capacitor from VOUT into the gate of dynbias's MD3 mirror, so that vdyn rises with VOUT's fall, long before vbn moves, and M2 carries the coupling current without x collapsing;
- a 0.8 pF kick capacitor from VOUT into ota_b's mirror gate, which lets go of ota_b's output and brings vbn's 0.5 V crossing about 12 ns earlier.

Each of these was a failure of an earlier try on the way:
- Eleven coupling units (20 pF) left the low-range undershoot 10 to 15 mV higher than sixteen (29 pF).
- With M2 at 64 um the kick into vdyn arrived later through M2's gate, and the low-range undershoot was 10 mV worse than with M2 at 16 um. M2 is now 16 um, nf 4, with MCD and MC7 scaled with it so that the replica drains still sit at x.
- With ota_b on the 153 kHz high-pass of ota_t, ota_b let go of M3B about 1 us into the recovery and VOUT sagged a second time, 145 mV below its start (high range, fast_hot). ota_b now has its own 4 pF, 1.04 MOhm coupler (38 kHz).
- The slower ota_b coupler then fired on VOUT's return after a low-range release: with M4B at 10x the ota_t diode the overshoot lasted long enough to leave 42 mV of dip after a 1 mA release at slow_cold. M4B at 20x shortens the overshoot, and the bursts keep their margin (burst_hi is set by the settled VOUT before the burst, R15).
- MD1 at W/L 0.4 held vdyn too low to give x its 0.3 V at rest with the narrow M2; it is now W/L 0.21 (0.42 / 2), 0.92 V at 3 uA at tt.

With the core extracted (the layout drawn by layout/core.py, capacitance only), the step benches gave, each from `signoff sim signoff/succor.toml BENCH --corner C` on this revision:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| step_hi undershoot_mv | 89.7 | 81.1 | 97.7 |
| step_hi t_vbn_ns | 31.4 | 37.7 | 27.7 |
| step_hi x_margin_mv | 349.2 | 239.2 | 452.1 |
| step_lo undershoot_mv | 104.7 | 92.8 | 118.7 |
| step_lo t_vbn_ns | 47.6 | 55.0 | 45.0 |
| step_lo x_min_mv | 132.1 | 73.7 | 208.5 |
| loop_cg pm_min_deg | 51.3 | 50.5 | 56.3 |

The schematic run of step_hi at tt gave 84.7 mV, so the extracted core costs about 5 mV there. The low range at fast_hot keeps only 1.3 mV of margin under its 120 mV row. vbn still crosses late (31 to 55 ns): the boost through M3B now only finishes the recovery, and the budget's charge by 20 ns comes from the coupling capacitor. The release overshoot is 347 mV at tt (283 mV in the low range); the specification has no overshoot row, and it is recorded apart.

**Slow recovery after a low-range step.** After the 0.05 to 5 mA step at tt, VOUT was still 44 mV below its 5 mA level 10 us later, and 21 mV below 15 us later. We had read this as a slow second loop through the dynbias kick and the coupling capacitor. The currents say otherwise. The what-if runs below are the run folder of `signoff sim signoff/succor.toml step_lo --corner tt --schematic` (and `--corner fast_hot`) rerun by hand with ngspice, in a deck that is not kept, with the load replaced by one step at 15 us and a release to 0 at 40 us, and with device currents saved. The gate reaches its 5 mA level (0.836 V against 0.832 V) 0.2 us after the edge, while VOUT is still 60 to 75 mV low. From then on only M1's lost current, I(M3) - I(M1) - I(M4), about 0.5 uA, can bring VOUT back, and it is shared out as follows (tt, as built).

| time | VOUT | x | vdyn | I(M3) - I(M1) - I(M4) | coupling capacitor, C dVOUT/dt | coupling capacitor, x falling | left for the gate, I(M2) - I(M4) |
|---|---|---|---|---|---|---|---|
| 16 us | 1.137 V | 0.300 V | 0.831 V | 0.49 uA | -0.37 uA | 1.25 uA | -0.39 uA |
| 20 us | 1.127 V | 0.207 V | 0.742 V | 0.52 uA | 0.11 uA | 0.29 uA | 0.12 uA |
| 25 us | 1.153 V | 0.184 V | 0.716 V | 0.36 uA | 0.16 uA | 0.04 uA | 0.17 uA |
| 30 us | 1.177 V | 0.185 V | 0.716 V | 0.19 uA | 0.11 uA | -0.03 uA | 0.11 uA |

For the first 5 us the coupling capacitor takes most of that current back out of x, because the kick had lifted vdyn and x by 100 mV and x must come down again. After that x has settled, and the coupling capacitor simply sits beside the Miller capacitor, so the loop integrates M1's error current into 58 pF. In the low range gm(M1) is about 8 uS, which gives a time constant near 6 us. The kick node itself stays 11 mV above its final level while VOUT climbs, which holds vdyn and x about 17 mV low, but it does not ring: VOUT is within 1.5 mV of its final level from 40 us on and stays there to 200 us. Taking the kick capacitor out altogether only brought the error 10 us after the step from 44 to 30 mV (with 143 mV of undershoot), and taking the coupling capacitor out brought it to 4 mV (with 181 mV of undershoot). So the recovery time is set by (29 pF + C) / gm(M1), and the 5 mV aim at 10 us needs either less coupling capacitance in the low range or more gm in M1, not a faster kick node.

We then tried to buy back the undershoot that a smaller coupling capacitor costs. Each variant is listed with its undershoot, the error 10 us after the step (against the settled 5 mA level) and the error 18 us after the release (against the no-load level), from the same deck.

| variant | tt | fast_hot |
|---|---|---|
| as built | 103.0 / -42.9 / +44.4 mV | 111.8 / -46.0 / +1.1 mV |
| kick capacitor 0.9 pF (step only) | 105.3 / -37.5 / - | |
| coupling capacitor 8 units (14.5 pF) | 111.7 / -25.6 / +50.4 | 121.8 / -24.0 / -19.3 |
| coupling capacitor 12 units | 105.8 / -36.0 / +48.3 | |
| ibn_dyn line at its high-range 0.375 uA in the low range | 81.7 / -30.4 / +134.1 | 90.9 / -31.4 / +10.1 |
| the same line, coupling capacitor 8 units | 93.5 / -16.1 / +153.0 | 103.5 / -14.5 / +8.8 |
| the same, with a clamp on x (lvt PMOS from x to vss, gate on vset) | 93.5 / -16.1 / +101.3 | |
| line at 0.19 uA, coupling capacitor 10 units | 96.9 / -25.3 / +105.4 | |
| kick capacitor 3.5 pF | | 110.8 / -51.1 / -3.6 |
| kick capacitor 3.5 pF, coupling capacitor 10 units | 106.7 / -32.5 / +9.6 | |
| MD2 at 32 units | 90.6 / -49.8 / +97.9 | |
| MD1 at L 4 | 92.7 / -51.1 / +91.1 | |
| MD4 at four units | 103.0 / -52.7 / +85.9 | 109.9 / -59.4 / +105.7 |

The full dynbias line in the low range (MD3 at 190 instead of 47 nA, vdyn at 0.92 V and x at 0.37 V at rest) is worth 21 mV of undershoot, and with half the coupling capacitor it gives both a smaller undershoot and about a third of the error 10 us after the step. It fails on the release. With the bench's own decks on the schematic (`signoff sim signoff/succor.toml BENCH --corner C --schematic`), that pair gave at tt undershoot_mv 93.9 (99.5 as built), burst_undershoot_mv 30.7 (53.1), x_margin_mv 402 (142), step_hi undershoot_mv 101.3 (84.7, now past the 100 mV stretch) and pm_min_deg 50.8. In regulate it took e_lo_5ma from 19.7 to 3.6 mV at tt, but e_lo_release_18us went from 6.9 to 108.1 mV at tt and from 17.4 to 77.5 mV at slow_cold, and err_max_mv reached 132.3 mV at slow_cold in e_lo_0ma_last, against 18.6 mV as built and the 36 mV row. The coupling capacitor at 8 units alone kept the release (8.0 mV at tt) and the line alone did not (98.0 mV).

What breaks is the release. After a low-range release VOUT overshoots by about 350 mV, M1 pushes up to 10 uA into x, and x charges toward VOUT. As built, vdyn collapses to 0.43 V for about 3 us, which pinches the cascode XMCD and lifts the ibn gate line by 50 mV. M3 and the minimum load then run at nearly three times their current (5.7 and 9 uA at tt), which drains VOUT and holds x near 0.6 V. With vdyn biased higher, the collapse is shallower and shorter, x rises to 1.3 V, and the gate cannot come down until that charge has gone through M3. VOUT then crosses VREF with the gate still wound up, and ota_b, whose 38 kHz high-pass reads the 30 to 50 mV/us drain as an undershoot, fires and starts a relaxation that lasts tens of us. Every change that raised x at rest or shortened the vdyn collapse (the line, MD2, MD1, MD4) set it off at some corner. We also tried to make that drain deliberate, with PMOS copies of the ota_t output diode (0.42 / 0.18) feeding err's ibn line, on top of the full line and 8 coupling units. One or two copies brought the error 18 us after the release to 50 and 13 mV at tt, but VOUT was still swinging by 70 to 85 mV 4 us later. Four or more lifted M3 so far that x fell, M2 pulled the gate down during the overshoot, and VOUT stayed 140 to 600 mV high. A sink on VOUT alone that follows ota_t (one PMOS copy of its diode into an NMOS diode, mirrored 20 or 60 times from VOUT) drained the overshoot sooner, but VOUT still swung by 24 to 92 mV between 18 and 30 us after the release. A faster drain alone does not stop ota_b from firing on it.

The cells stay as they were. A faster low-range recovery first needs a release that ends without the relaxation, so that ota_b's high-pass does not read the drain of the overshoot as an undershoot while the gate is still wound up. Half the coupling capacitor with the full dynbias line is then the candidate, and it costs the step_hi stretch.

**A faster ota_b for the low-range step, tried and not kept.** The low-range dip bottoms out 38 ns after the edge starts (ff, 1.5 V, 85 C), and vbn passed 0.5 V only 40 ns in, so we tried to make ota_b act sooner: the ibp_ota line at its high-range 0.5 uA in both ranges, more tail units, a larger Xkick_ota, and M3B in nf = 1 units. Every figure below is from the schematic, by `signoff sim crossings/crossings.toml step_lo --corner ff_hot_low --schematic` and the same for ff_rc_high, or `signoff sim signoff/succor.toml BENCH --corner C --schematic` for tt, slow_cold and fast_hot, each with its own `--out`. The cells as they stand gave 122.9 mV at ff_hot_low, 122.6 mV at ff_rc_high, 99.5 mV at tt, and at slow_cold an x_margin_mv of 93.4 in step_lo.

| ota_b tail (line 0.5 uA in both ranges) | Xkick_ota | step_lo ff_hot_low | step_lo ff_rc_high | x_margin_mv, step_lo slow_cold |
|---|---|---|---|---|
| 4 units (2 uA) | 0.8 pF | 120.9 mV | | |
| 6 units | 1.6 pF | 117.6 mV | 119.1 mV | 35.8 |
| 8 units | 1.6 pF | 115.9 mV | 118.5 mV | 25.2 |
| 8 units | 2.4 pF | 115.8 mV | 118.2 mV | 23.9 |
| 10 units | 2.4 pF | 112.3 mV | 117.1 mV | 11.4 |
| 12 units | 2.4 pF | 111.0 mV | 116.3 mV | 3.0 |
| 16 units | 3.2 pF | 108.4 mV | | |

Some observations from these runs:
- The tail current is the lever. A larger Xkick_ota alone (2.4 pF on the present tail and line) left the dip at 122.7 mV, and on a larger tail it adds under 1 mV.
- M3B does not set the dip. With a 12-unit tail, M3B as 5 to 16 nf = 1 units of 2.1 um gave 110.4 to 111.4 mV, and with an 8-unit tail, two such units (about a quarter of today's M3B) gave 115.9 mV, the same as the present M3B.
- At slow_cold, ota_b is fast enough already (t_vbn_ns 26 with 12 units), but the dip there comes 34 ns after the edge and the boost lands on the trough of x. x_min_mv hardly moves (82 to 76), while the margin above the M3B copy's saturation voltage falls to 3 mV. The extracted core runs x about 8 mV lower there, so 12 units would fail x_headroom_lo at slow_cold and 10 units would keep only a few mV.

The 8-unit tail with a 1.6 pF kick was the best balance and passed the step rows. step_lo gave 96.5 / 88.5 / 103.6 mV at tt / slow_cold / fast_hot and step_hi gave 82.0 / 75.5 / 95.8 mV. loop_cg gave 50.8 / 50.1 / 55.7 degrees, and iq at tt was 41.7 / 15.6 uA. It failed in regulate, though: err_max_mv was 149.6 at tt, 155.0 at slow_cold and 39.5 at fast_hot, against 19.7, 18.6 and 30.4 today.

That failure is a sustained relaxation oscillation after the 5 mA release in the low range, at no load. VOUT swings between 1.22 and 1.35 V with a period of about 8 us. ota_b fires on each fall (vbn up to 0.43 V), and ota_t fires on each overshoot (vbp down to 1.30 V). It runs until the range change at 280 us. Today's cells go through the same cycle twice after that release and then settle (vbn reaches about 0.47 and 0.60 V), so the loop is only just damped. Any extra ota_b current in the low range undamps it:
- The unswitched line alone, with the tail at 4 units, raised the error 18 us after the release from 6.9 to 32.4 mV at tt.
- 6 units, with the 0.8 pF kick, still ran the oscillation to 280 us (21.6 mV in the last window).
- Weakening M3B to two nf = 1 units, with the 8-unit tail, stopped the oscillation, but the recovery from the low-range 0 to 5 mA step then slowed. e_lo_5ma rose from 19.7 to 30.5 mV at tt, and err_max_mv reached 38.2 mV at fast_hot.

As a what-if that is not in the cells, we also ran the deck by hand with 1 pF from VOUT into ota_b's tail gate (ibp_ota), on top of the 12-unit tail and a 2.4 pF Xkick_ota. It raises the tail only while VOUT falls fast. It gave 102.6 mV at ff_hot_low and 105.4 mV at ff_rc_high, but the x_margin_mv at slow_cold went to -48.

The cells are unchanged. A sooner ota_b is limited by x's trough at slow_cold and by the damping of the boost loop after a low-range release, not by ota_b itself. Both have to be fixed before ota_b's tail can grow.

## Transient envelope, revision 4

Every figure in this section comes from `signoff sim signoff/succor.toml BENCH --corner C --schematic` on a copy of the cells with the change named, unless the line says extracted (the same command without `--schematic`, core drawn by layout/core.py). The copies are not kept. Figures are tt / slow_cold / fast_hot where three are given.

**The loop was slow because of its capacitors, not loop_cg.** With 29 pF of Miller and 29 pF of coupling capacitance (sixteen units each), settle_hi was 6.8 us and settle_lo 11.7 us at tt against rows of 4 and 8 us, with pm_cg at 50.8 degrees. Settling after a release ends at light load, where it runs at (Cm + Cc) / gm(M1). We took both capacitors down together and reran loop_cg and both step benches for each pair:

| Miller / coupling units | result at tt | kept? |
|---|---|---|
| 16 / 16 (29 / 29 pF) | settle 6.8 / 11.7 us, pm_cg 50.8 | no, settling |
| 4 / 8 | settle 3.2 / 7.9 us, pm_cg 45.0 | no, no margin on 45 |
| 5 / 8 | settle_lo 8.47 us | no |
| 5 / 6 | undershoot_lo 110.4 mV at fast_hot, extracted | no, under 10 % of margin |
| 5 / 7 (9.1 / 12.7 pF) | undershoot_lo 106.2 mV at fast_hot, settle_lo 7.87 us, extracted | yes |
| 3 / any | pm_cg 35 | no |
| 2 / 16, 4 / 16 | pm_cg 28, 38 | no |

A longer nulling resistor in comp (L 11, 16 and 22 um) cut pm_cg to 44.3, 38.9 and 32.1 degrees at tt, so Rz stays as it was. comp_coupling.patch was regenerated for seven coupling units and is still caught by undershoot_hi.

**The low range settled just inside its row.** With eight units on the low-range ibn_err line, settle_lo was 7.9 us at tt, because gm(M1) sets the low range's tail. Ten units (0.3125 uA) give 6.9 us, and the ibp_err line went from four to five units to stay at half of it, so M1 still carries I. The low range's quiescent current rises with the line.

**The gate lagged a supply step.** On a rise of VIN the ibp_err line followed vin through the gate capacitance of XDP and M4, so M4's current stayed at I and the gate could rise only as fast as the loop let it, while the Miller capacitor asked for more. A MIM capacitor from ibp_err to vss holds the line's absolute level during the edge, so M4's VSG grows with VIN and M4 pulls the gate up with the supply. The line bench at tt gave:

| hold capacitor on ibp_err | line_hi | line_lo |
|---|---|---|
| none | 217 mV | 274 mV |
| 1 pF | 179 mV | 226 mV |
| 2 pF | 146 mV | 195 mV |
| 3 pF (kept) | 138 mV | 178 mV |
| 4 pF | 168 mV | 172 to 191 mV |

Past 3 pF the line's own recovery after the edge became the slow part, and the high range got worse. An earlier attempt on the old loop removed the dynbias kick capacitor, which gave 145 / 223 mV at tt but an undershoot of 177 / 127 mV. line_lo stays open (below).

**A pull-up alone could not end the release.** The first attempts only made M4B stronger. At 40 times the ota_t diode the overshoot was 316 / 273 / 338 mV (high) and 248 / 233 / 266 mV (low). At 80 times it was 285 / 259 / 303 and 237 / 233 / 248 mV, but burst_lo reached 125.8 / 109.8 / 130.9 mV and the low range took 6.8 us to settle, because the gate went past its base-load level. A four times faster top coupler (130 kOhm) made things worse (384 / 288 / 412 mV high), because ota_t still had to wait for the high-pass and its dead band. On the old loop (8 / 8 units) a kick into ota_t's mirror with M4B at 200 times gave 183 / 180 / 201 mV (high) but wound the gate up to 1.53 V, and the low-range bursts reached 208 to 280 mV.

**The kick wound the gate up until MS limited it.** With a 1.8 pF kick into ota_t's mirror gate and M4B at 160 times, the overshoot came down to 178 / 160 / 198 mV (high) and 143 / 184 / 139 mV (low). But VOUT then fell 86 mV below its level after the release, burst_lo reached 152 / 186 / 147 mV and settle_release_lo 8.7 to 9 us. M4B kept sourcing after the pass device had reached its base-load current. The fix puts MS, a diode-connected copy of the pass device from the same gate, between M4B and the gate, so the pull-up can never exceed a fixed share of the pass current. With MS from 22 to 360 um the high-range overshoot at tt fell from 342 to 248 mV with no wind-up. A kick into ota_t's tail then raised the tail current while VOUT climbs:

| variant | overshoot_hi | overshoot_lo |
|---|---|---|
| tail kick 1.8 pF, MS 360 um | 175 / 144 / 207 mV | 114 / 103 / 128 mV |
| tail kick 3.6 pF, MS 540 um | 157 / 130 / 184 mV | 105 / 96 / 116 mV |
| tail kick 5.4 pF, MS 540 um | 154 / 126 / 183 mV | |
| MS 720 um | 147 / 122 / 175 mV | |
| MS 900 um | 143 / 119 / 168 mV | |
| MS 1080 um | 140 / 117 / 166 mV | low-range release 3 us at slow_cold |
| M4B at 240 times | 10 mV lower | 8 mV higher |

**MS 900 um failed extracted in the low range.** The full extracted run of that design gave overshoot_lo 121.7 mV, undershoot_lo 108.07 mV and burst_lo 119.9 mV at fast_hot, against 120, the 108 mV margin line and 120. In the low range only segment 0 is joined, so 900 um of MS is 80 % of the pass width, which let the gate wind past its base level, and MS's drain junction adds to the gate node. At fast_hot in the low range:

| variant | undershoot_lo | burst_lo | overshoot_lo |
|---|---|---|---|
| MS 900 um | 102.7 mV | 107.6 mV | 114.6 mV |
| MS 675 um | 101.9 mV | 103.3 mV | 114.5 mV |
| MS 450 um | 101.1 mV | 100.8 mV | 118.1 mV |
| MS 225 um | 100.3 mV | 93.2 mV | 127.8 mV |
| MS 675 um, M4B 200 times | 101.9 mV | 108.5 mV | 120.7 mV |
| MS 675 um, tail kick 7.2 pF | 101.9 mV | 104.0 mV | 113.0 mV |
| MS 675 um, mirror kick 3.6 pF (kept) | 101.9 mV | 107.5 mV | 110.2 mV |
| MS 675 um, mirror kick 5.4 pF | 101.9 mV | 108.7 mV | 108.1 mV |

MS at 675 um and a 3.6 pF mirror kick gave, extracted, 106.8 / 116.5 / 117.7 mV at fast_hot in the low range, and overshoot_hi 139.7 / 116.8 / 164.0 mV.

**line_lo stays open.** The extracted run of a43f6bf gives line_lo 174.9 / 195.6 / 165.9 mV against 120, while line_hi is met (129.5 / 149.8 / 124.6 mV). The worst case at slow_cold is the step down at 5 mA, and at tt and fast_hot the step up at no load. Besides the hold sizes above, we tried a capacitor from vin into x, so that a falling supply pulls x down and M2 takes the gate down with it. In the low range it gave:

| vin to x | slow_cold | tt |
|---|---|---|
| none (as built) | 189.1 mV | 173.4 mV |
| 5.4 pF | 192.3 mV | 167.5 mV |
| 10.8 pF | 196.0 mV | 162.3 mV |

It helps the step up a little and the step down at 5 mA not at all, so it was not kept. The release path costs the steps up something. The mirror kick holds ota_t's PMOS mirror gate to VOUT, so on a rising supply the load turns on harder and ota_t stays off, as the model's release decks also showed. Without the two mirror kick units the steps up at tt came down from 173.4 to 159.0 mV (no load) and from 168.1 to 119.8 mV (5 mA) in the low range, and in the high range from 127.6 to 121.2 mV (no load) and from 115.9 to 106.0 mV (20 mA). The steps down hardly moved (190.6 against 189.1 mV at 5 mA and slow_cold), so even without the kick line_lo would still miss, and the kick stays for the release. line_lo is on signoff/pending with its best figure.

**What moves VOUT on a supply step.** The figures here come from `signoff sim signoff/succor.toml line --corner C --schematic` (and step_lo for the undershoot) on copies of the cells of 9f150a0, with only the low range's cases kept in the line deck. The node voltages come from the same run folders, rerun by hand with ngspice and the internal nodes saved. The as-built copy gave 174.8 mV at tt (no load, VIN rising) and 189.1 mV at slow_cold (5 mA, VIN falling). Two kick capacitors cause most of it, because each holds a PMOS mirror gate to VOUT while the mirror's sources sit on vin. On a rising supply the dynbias kick raises MD2's VSG with VIN, so vdyn rose from 0.73 to 1.19 V during the edge and M2 pulled the pass gate down. In the first 0.2 us the gate fell by 5 mV while VIN rose by 0.1 V, and through the rest of the edge it stayed up to 0.63 V below VIN against 0.515 V at rest, so the pass device carried many times its no-load current and VOUT rose by 176 mV. On a falling supply the same capacitor turns MD2 off, and ota_t's mirror kick turns ota_t's load off, so M4B comes on. At slow_cold and 5 mA vbp was 0.62 to 0.65 V from 1 to 4 us after the edge, so M4B was on while the gate sat at 0.40 V, and VOUT stayed about 100 mV low for those 4 us. As a what-if, not a design, we took the kick capacitors out of copies of hpf, because the kicks are what hold the undershoot and the release:

| copy of hpf | line_lo, tt | line_lo, slow_cold |
|---|---|---|
| as built | 174.8 mV | 189.1 mV |
| no dynbias kick | 121.0 mV | 114.5 mV |
| no ota_t mirror kick | 159.2 mV | 190.6 mV |
| neither | 99.7 mV | 100.7 mV |
| neither, nor the tail kick | 100.6 mV | 100.9 mV |

So line_lo needs both kicks to sense VOUT without VIN. The fourth attempt did that for dynbias. The kick capacitor drove the source of a common-gate NMOS (W 8, L 0.5, gate on the ibn line) between MD3's diode and Xsink, so a fall of VOUT still raises MD3's current while the diode node follows vin. line_lo came to 117.9 mV at tt and 116.7 mV at slow_cold, but at fast_hot undershoot_lo rose from 101.9 to 126.6 mV and burst_lo from 107.5 to 149.0 mV. Today the kick capacitor also loads MD2's gate, which slows MD4's pull on it. Without that load MD4 took the light diode node down within a few ns, vdyn reached 1.57 V, and the two transient OTAs then fired in turn, with VOUT between 1.06 and 1.33 V for 200 ns. A 0.8 or 1.2 pF kick gave 127.8 and 127.1 mV. A capacitor from the diode node to vin of 0.3, 0.6 or 1.8 pF gave 133.5, 161.5 and 186.1 mV (with 1.8 pF line_lo was 115.2 mV at tt). None was kept. What remains is a kick port for dynbias and ota_t that senses VOUT alone and still damps MD4's pull, which is a redesign of the transient path and not a size.

## Kick ports, revision 5

Every kick capacitor now lands on a node that is held against vss, so a supply step no longer acts on the transient path like a move of VOUT. The figures below are tt / slow_cold / fast_hot where three are given. A figure marked schematic comes from `signoff sim signoff/succor.toml BENCH --corner C --schematic` on a copy of the cells with the change named, and one marked extracted from the same command without `--schematic`, the core drawn by layout/core.py. The copies are not kept.

| kick | capacitor | node | held by | after a rise of VOUT | after a fall of VOUT |
|---|---|---|---|---|---|
| kick_ota | 0.8 pF | ota_b's NMOS mirror gate | ota_b's mirror diode | returns through the diode | returns at the pair's current |
| kick_dyn | 1.8 pF | source of Xcg in dynbias | the ibn_dyn line, through Xcg's gate | returns at the four sinks (twice the line) | returns through Xcg, which is on |
| kick_tail | 5.4 pF | ota_t's tail line (ibn_ota) | ota_t's Xref diode | returns through Xref | returns at the line's current |

In dynbias the kick drives the source of Xcg, a common-gate lvt NMOS between MD3's diode and four sink units. A fall of VOUT pulls that source down, Xcg carries more, and MD3 and MD2 (4x) mirror it into vdyn. MD4 now pulls the same node, so the 1.8 pF slows its pull on vdyn as the kick capacitor on MD3's gate used to. MD3 and MD2 are small units (W 0.5, L 0.5) at twice the line, because Xcg must charge MD3's diode node with its own current.

ota_t has no kicked node of its own any more. Two pull units on its output, with their gates on the kicked tail line, sink from out as soon as VOUT rises. At rest they take twice the line, so the mirror went from 7:4 to 11:4, which leaves the same 1.5 times the line of excess current as before. A MOS capacitor of 1200 um2 holds the mirror gate to vin, so the load keeps its rest current while the kicked tail and the pull units raise the current on the other side. A supply step moves that gate with vin.

Two changes outside the kick ports came with it. The top coupler went from 520 to 260 kOhm (306 kHz), and the low range's ibn_ota line from ten to eight units (0.25 uA). Both are explained below.

**The common-gate port of attempt 4, with MD4 on the kick node.** The first try kept attempt 4's Xcg (W 8, L 0.5, one sink unit, MD2 at 16 units) and moved MD4's drain from MD3's diode node to the kick node. line_lo came to 113.8 / 103.3 mV (schematic, tt and slow_cold), but at fast_hot undershoot_lo was 123.4 mV and burst_lo 165.2 mV (schematic, as built 101.9 and 107.5 mV). The kick now has to reach vdyn through MD3's diode node, which Xcg charges with its own current, 47 nA at rest in the low range. 40 ns into the edge vdyn had not moved (0.699 V against 0.763 V as built). The kick node sat 80 to 130 mV above vss, so MD4 ran in triode and did little.

**A faster diode node.** We ran MD3 at a higher current and cut MD2's ratio, so that vdyn's rest current stays at eight times the line. At fast_hot, schematic:

| sinks / MD2 units, Xcg | undershoot_lo | burst_lo |
|---|---|---|
| 1 / 16, W 8 L 0.5 | 123.4 mV | 165.2 mV |
| 2 / 8, W 8 L 0.5 | 108.8 mV | 144.4 mV |
| 4 / 4, W 8 L 0.5 | 105.8 mV | 115.1 mV |
| 8 / 2, W 8 L 0.5 | 116.9 mV | 124.6 mV |
| 4 / 4, W 2 L 0.5 | 114.6 mV | 132.6 mV |
| 4 / 4, W 16 L 0.5 | 106.0 mV | 115.4 mV |
| 4 / 4, W 8 L 0.25 | 103.6 mV | 112.8 mV |
| 4 / 4, W 8 L 0.15 | 95.4 mV | 102.0 mV |

A larger kick capacitor (2.4 or 3.6 pF) took 1 to 2 mV off the undershoot and added up to 9 mV to the burst, and two or three MD4 units changed nothing while MD4 was in triode. With four sinks and Xcg at W 8, L 0.15, step_hi at fast_hot gave 121.1 mV against 95.9 mV as built (schematic). vdyn rose to 1.34 V with the edge but fell back to 1.05 V within 200 ns while VOUT stayed low, because nothing held it. As built, MD4 held the kick node down through the whole recovery. With one, two and three MD4 units on MD3's diode node, undershoot_hi came to 107.5, 100.5 and 93.8 mV and undershoot_lo to 91.0, 90.7 and 90.5 mV (schematic, fast_hot).

**ota_t without its mirror kick.** Taking the 3.6 pF mirror kick out raised the overshoot to 224.4 / 157.4 mV (high / low range, fast_hot, schematic, as built 172.2 / 110.2 mV). We then tried pull units (tail units, W 1, L 2, gate on ibn_ota) on ota_t's output, and a MOS capacitor from the mirror gate to vin:

| pull units, mirror | hold | overshoot_hi | overshoot_lo |
|---|---|---|---|
| 1, 9:4 | none | 194.9 mV | 140.9 mV |
| 1, 7:4 (a third of the excess) | none | 166.6 mV | 103.7 mV, settle_lo 8.5 us |
| 2, 11:4 | none | 179.5 mV | 119.4 mV |
| 2, 12:4 | none | 188.0 mV | 137.7 mV |
| 4, 18:4 | none | 180.5 mV | 122.3 mV |
| 2, 11:4, tail kick 9 pF | none | 174.6 mV | 116.1 mV |
| none, 7:4 | 400 um2 | 200.8 mV | 137.7 mV |
| 2, 11:4 | 400 um2 | 167.9 mV | 96.2 mV |
| 2, 12:4 | 400 um2 | 172.4 mV | 110.0 mV |
| 2, 13:4 | 400 um2 | 172.7 mV | 122.4 mV |

The pull units alone grow with the same tail line as the pair, so the mirror's excess grows with them, and they fire ota_t only where the tail leaves saturation. The hold keeps the mirror at its rest current for tens of ns, which lets the pull units and the right side win. With 2 units, 11:4 and the 400 um2 hold, the schematic gave line_lo 94.6 / 103.5 / 96.4 mV and line_hi 74.6 / 69.8 / 81.3 mV, and `signoff sim signoff/succor.toml vout_err --corner slow_cold --schematic --samples 40` gave a worst sample of 1.14 %.

**MD3's diode node on the extracted core.** That design (MD4 at three units on MD3's diode node, MD2 and MD3 at W 1, L 1) gave, extracted, burst_lo 122.4 mV at tt against 102.7 mV on the schematic. We reran the extracted deck by hand with the schematic dynbias put back, which gave 102.5 mV, and with the schematic dynbias plus the 22 fF of wiring that Magic puts on MD3's diode node, which gave 120.3 mV. So the diode node's wiring was the loss. In the same hand-run deck, one of the four sinks moved onto the diode node as a keep-alive gave 121.8 mV, a fifth sink 115.2 mV, and Xcg as lvt alone 121.9 mV. Then, extracted:

| variant | undershoot_lo | burst_lo |
|---|---|---|
| MD2 and MD3 at W 0.5, L 0.5 | 96.2 / 93.4 / 99.9 mV | 115.8 / 121.9 / 106.0 mV |
| the same, 8 sinks and two MD3 units | 99.7 / 97.6 / 104.8 mV | 116.2 / 116.9 / 111.4 mV |
| small units, MD4 at four units on the kick node, Xcg lvt (kept) | 95.1 / 90.1 / 104.5 mV | 108.5 / 113.5 / 110.3 mV |
| the same, MD4 at six units | 105.0 mV (fast_hot) | 110.8 mV (fast_hot), 114.2 mV (slow_cold) |
| the same, kick capacitor 2.4 pF | 103.6 mV (fast_hot) | 115.4 mV (slow_cold) |

With two MD3 units, vdyn rang after the 2 us burst, because MD4 on the light diode node had nothing to slow it. The lvt Xcg lifts the kick node to 160, 90 and 260 mV above vss at rest (low range), so MD4 stays in saturation on it.

**iq_lo at fast_hot.** The pull units took iq_lo to 20.005 uA at fast_hot (extracted), against the 20 uA row and 18.97 uA as built. Each pull unit costs about 0.45 uA there. One unit with a 9:4 mirror gave overshoot_lo 124.6 mV at fast_hot, three units at L 4 with a 10:4 mirror 120.5 mV (iq_lo 19.77 uA), and a larger hold on one unit 119.4 mV (800 um2) and 117.3 mV (1200 um2). An lvt device from out to ota_t's tail node, gate on ibn_ota, which is off at rest, gave 129.4 mV (W 16) and 134.8 mV (W 4), because it takes its current from the same tail as the pair. Eight units on the low range's ibn_ota line instead of ten cut every current of ota_t by a fifth and gave iq_lo 19.44 uA and overshoot_lo 115.6 mV (extracted, fast_hot).

**ready_step at slow_cold.** The same extracted run gave ready_step 123.2 mV at slow_cold, 41.8 % over the repeat. VOUT was at 1.06 V when the load arrived. In the deck's start-up VOUT climbs slowly, the climb reads as slope times RC at ota_t's input, and ota_t held M4B on and slowed the climb to about 8 mV/us. As built it climbed at 10 to 14 mV/us and reached VREF at 66 us. A 12:4 mirror brought VOUT to VREF only just before the load (127.0 mV, with hp_b still 47 mV above vcm_b). The top coupler at 260 kOhm fixed it (86.9 mV, 0.14 % over the repeat), at 390 kOhm it did not (129.2 mV). With 260 kOhm, overshoot_lo was 120.5 mV at fast_hot with the 400 um2 hold, 114.7 mV with 800 um2 and 112.4 mV with 1200 um2, which we kept.

**line_lo at slow_cold.** The worst case left is the no-load step down at slow_cold, 119.1 mV extracted. As the supply falls the gate lags vin, the pass device's VSG shrinks and VOUT sags until ota_b fires, about 1.2 us after the edge starts. No kick acts in it, and the schematic what-if without both kicks gave 100.7 mV in the same case. The faster coupler and the larger hold cost about 3 mV here (116.2 mV with 520 kOhm and 400 um2). Moving the sinks to L 8 and Xcg to two units, which lift the kick node for MD4, left it at 119.1 and 118.4 mV.

**Figures on the extracted core.** Each from `signoff sim signoff/succor.toml BENCH --corner C` on the cells of this revision, after `make gds rtl`:

| row | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|
| line_lo | 106.3 mV | 119.1 mV | 104.2 mV | 120 |
| line_hi | 90.9 mV | 88.6 mV | 92.4 mV | 180 |
| undershoot_lo | 95.1 mV | 90.1 mV | 104.5 mV | 108 (10 % margin) |
| overshoot_lo | 102.8 mV | 92.3 mV | 112.4 mV | 120 |
| burst_lo | 110.4 mV | 114.2 mV | 113.5 mV | 120 |
| settle_lo | 5.69 us | 5.33 us | 5.31 us | 8 |
| x_headroom_lo | 201.4 mV | 103.1 mV | 260.8 mV | 0 |
| undershoot_hi | 91.2 mV | 85.0 mV | 102.7 mV | 162 (10 % margin) |
| overshoot_hi | 132.6 mV | 111.9 mV | 155.5 mV | 180 |
| burst_hi | 95.6 mV | 90.4 mV | 101.6 mV | 180 |
| settle_hi | 2.33 us | 1.95 us | 2.27 us | 4 |
| x_headroom_hi | 286.3 mV | 175.1 mV | 403.7 mV | 0 |
| pm_cg | 50.5 deg | 48.5 deg | 54.6 deg | 45 |
| pm_lv | 75.4 deg | 75.3 deg | 75.2 deg | 45 |
| function (regulate) | 4.14 mV | 3.40 mV | 9.30 mV | 36 |
| range_glitch | 82.4 mV | 85.4 mV | 88.5 mV | 120 |
| startup | 11.3 us | 18.4 us | 6.5 us | 50 |
| ready_step | 91.2 mV | 86.2 mV | 98.2 mV | 180 |
| ready_step_excess_pct | -0.18 % | -0.77 % | -0.82 % | 10 |
| iq_hi / iq_lo | 41.2 / 14.7 uA | 31.4 / 11.2 uA | 54.6 / 19.4 uA | 60 / 20 |
| bias_start_fast | 4.58 us | 6.55 us | 3.59 us | 10 |
| bias_start_current | 1.09 uA | 0.84 uA | 1.44 uA | 0.5 (least) |
| psrr_full_load (stretch) | 11.8 dB | 11.1 dB | 13.7 dB | 20 (least) |

bias_start_slow is 0 us at every corner. dropout is 108.3 mV at slow_cold, against 88.7 mV on the cells of 92044d5 (both extracted), well inside the 200 mV row. We reran the extracted dropout deck by hand. With the old dynbias put back it stayed at 108.4 mV, and with the pull units and the four added output units taken out of the extracted ota_t it came back to 88.6 mV, so the pull units and the 11:4 mirror cost it, not dynbias. `signoff sim signoff/succor.toml vout_err --corner slow_cold --samples 40` gives a worst sample of 1.19 % (sample 33), so the narrower input dead band of the 11:4 mirror with the pull units moves no sample. `signoff run signoff/core.toml` ends in SIGNOFF PASS (DRC, LVS, core_function and the planted layout fault), and comp_coupling.patch is still caught by undershoot_hi (247.1 mV at tt, extracted).

**Sleep.** Each kicked node returns through a device that a supply step leaves on: after a rise of VOUT the kick node of dynbias returns at its four sinks and the tail line at its line current, and after a fall each returns through its own diode or through Xcg. At sleep currents these returns are as slow as the line, which step_sl must still show, but none of them waits on a PMOS whose source is vin.

**The model.** models/characterise.py needed three changes to run on these cells. hpf lost its kick_t port, so the passives deck no longer forces it. The model's kick_t node now takes the tail kick (c_kick_t is set to the measured c_kick_tail, and its conductance and capacitance come from the tail line's response in the kick deck), so kick_t_gain stands for ota_t's pull units. And the ota_t release fit has a bound of 0.25 in place of 0.15, because the model's linear kick gain and single lag follow the pull units and the hold only to 0.155 to 0.206 rms (tt, slow_cold and fast_hot, both ranges). The model no longer describes the circuit in these points:
- kick_t is a node referred to vin, charged from VOUT, so the model's ota_t still turns off on a rising supply and on on a falling one, which the pull units on the vss-referenced tail line do not;
- dynbias is still MD3 as a diode on the kick node with the kick capacitor, so the model's dynbias still senses VOUT against vin, where the cell has Xcg, and MD4 now pulls Xcg's source rather than MD3's diode;
- the pull units' exponential law and the mirror hold are a linear gain and one lag in the model.

So the model's line records overstate the low range's supply steps (127.3 and 123.7 mV at no load, up and down, against 93.0 and 106.3 mV on the transistors at tt). `signoff sim signoff/succor.toml model --corner tt` gives undershoot_err_pct 2.97 % (88.5 mV model, 91.2 mV transistors) and an overshoot of 146.4 mV against 131.5 mV, and at slow_cold and fast_hot 11.6 % (75.2 against 85.0 mV) and 4.5 % (107.5 against 102.8 mV). The model has since been rewritten for these ports (Model, "The kick ports in the model").

## Error stage and loop

**No-load phase margin.** At no load the pass device carries only M1's current, so its gm was 3.4 (high) and 2.0 (low) times that of M1, and loop_cg gave 45 and 37 degrees at tt with 20 pF. M1 cannot go further into strong inversion without taking vset below ML7's headroom at slow_cold. A minimum load of 3I from vout (repeated units of the err mirror, so it scales with the range) and 29 pF of Miller capacitance give 72 and 64 degrees at no load and 52 degrees at 20 mA (tt).

**Mirror ratios with nf.** Mirrors built with nf=4 or nf=8 against an nf=1 diode were 4 to 6% off in current. Every mirror is now repeated nf=1 units.

**NMOS mirrors at low drain voltage.** Sky130 nfets lose 3 to 4% of current at VDS = 0.2 V against the diode, even at L = 8, which put I(M1)/I(ML6) at 0.95 to 0.97 and VOUT 5 to 8 mV low. Cascodes XMCD and XMC7 on vdyn put the ibn diode and ML7 drains at the level of x, and the ratio is now 1.00 to 1.02 (tt).

**M4 and M4B sizes.** The M4 unit at L = 2 ran 1.5% low at the no-load gate level, so it is W 8, L 4. M4B at L = 0.15 leaked 127 nA at fast_hot with vbp at vin - 0.1 V, and at L = 0.18 it leaks 3.9 nA.

**Bad bins.** An nfet of total width 5 to 7 um at L = 0.15 (for example W 6, nf 2), and pfets with nf above 1 in some bins (W 6, L 1, nf 3), picked model bins with a third of the expected current or negative saturation parameters. Every device was moved off those sizes, and multi-finger devices are avoided where matching matters.

**The kick path and the light-load margin with fast passives.** The crossings paired slow transistors with fast passives (resistors and capacitors low) only at 1.5 V and -20 C. crossings.toml now adds the same pairing at 1.95 V and 85 C (ss_hot_rc_low), 1.5 V and 85 C (ss_hot_low_rc_low) and 1.95 V and -20 C (ss_cold_high_rc_low), and loop_cg adds 0.5 and 0.7 mA to the high range. On the cells of f2aeb9b, `signoff sim crossings/crossings.toml loop_cg --corner C` (extracted core) gave 39.44 deg (0.4 mA), 40.81 deg (0.4 mA) and 42.76 deg (0.3 mA) against 45, and 45.35 deg at ss_rc_low (0.25 mA). The high range's crossover rises with the load (5.4 MHz at 0.1 mA, 9.9 MHz at 0.4 mA, 15.3 MHz at 1 mA at ss_hot_rc_low), because the pass device's pole lies below it there and the loop is held up by the fast paths into the gate.

We found the cause by hand in the run folder of that loop_cg (ss_hot_rc_low, high range, the extracted core, the deck's loads cut to 0.2, 0.4 and 0.7 mA). Each line changes one thing:

| change | pm_cg at 0.2 / 0.4 / 0.7 mA |
|---|---|
| as built | 42.5 / 39.6 / 40.9 deg |
| Xkick_dyn cut to a 1 x 1 um plate, a few fF (no kick path into dynbias) | 69.6 / 73.4 / 77.8 deg, crossover 6.0 MHz at 0.4 mA |
| Xkick_ota or the three Xkick_tail cut the same way | within 0.1 deg |
| Xkick_dyn 1.25 / 0.8 pF | 47.1 / 42.9 / 43.4, 54.4 / 48.4 / 47.5 deg |
| Miller capacitor 6 / 7 units | 46.2 / 44.1 / 46.2, least 47.9 deg over the loads |
| coupling capacitor 6 / 8 units | 44.6 / 41.1 / 42.0, 41.0 / 38.5 / 40.1 deg |
| nulling resistor 0, 0.5, 2, 3 and 4 times | least 38.4 to 41.1 deg; 4 times takes 20 mA to 48.7 deg |
| dynbias's high-range line at the low range's 0.094 uA | least 43.9 deg (0.25 mA) |
| err's high-range line at 18 or 36 units of 26 | within 0.7 deg |

So the loss lies in dynbias's kick path: the kick capacitor into Xcg's source, MD3's diode node, MD2 into vdyn, and M2's gate. Above its corner, gm(Xcg) / Ckick, about 2 MHz in the high range, the path's gain is flat at about Vov(MD1) / (2 n Vt), about 5 (vdyn against VOUT, 14 dB at 10 MHz), and the diode node's and vdyn's poles lag it by about 25 degrees near 10 MHz, where the high range crosses over at 0.3 to 0.7 mA with the capacitors low. The smaller kick capacitors and the larger Miller capacitor bought the margin with the low range's step, all by hand in the run folders of step_lo at ff_hot_low_rc_high and at fast_hot (extracted core, 117.7 and 103.4 mV as built):

| change | undershoot_lo, ff_hot_low_rc_high / fast_hot | burst_lo at fast_hot | settle_lo at ff_hot_low_rc_high |
|---|---|---|---|
| as built | 117.7 / 103.4 mV | 116.6 mV | 8.75 us |
| Xkick_dyn 0.8 pF | 121.7 / 109.4 mV | 123.8 mV | 8.39 us |
| Xkick_dyn 1.25 pF | 119.3 / 105.1 mV | 120.2 mV | 8.51 us |
| Miller capacitor 6 units | 119.1 / 105.3 mV | 118.3 mV | 9.05 us |
| Miller capacitor 7 units | 120.5 / 107.7 mV | 118.9 mV | 9.38 us |

The mend moves the path's corner and poles up instead of cutting its gain. These runs use the extracted err and dynbias from its schematic, whose own figures are the first line:

| dynbias sinks, MD2 units; err's MC7 | pm_cg, least, ss_hot_rc_low | undershoot_lo / burst_lo / settle_lo, ff_hot_low_rc_high | settle_hi, ff_rc_high |
|---|---|---|---|
| 4, 4; W 16 (as built) | 41.4 deg | 112.3 mV / 123.1 mV / 8.68 us | 4.07 us |
| 6, 3; W 16 | 45.4 deg | | |
| 4, 4; MC7 and MCD gates on an ideal low-passed copy of vdyn | 42.2 deg with dynbias extracted (39.4 as built) | 109.4 mV / 120.7 mV / 8.65 us | 4.06 us |
| 6, 3; the same copy | 48.2 deg | 108.8 mV / 123.9 mV / 8.21 us | 3.82 us |
| 5, 3; the same copy | 47.3 deg | 112.0 mV / 126.0 mV / 8.35 us | 3.91 us |
| 8, 2; the same copy | 53.1 deg | | |
| 6, 3; MC7 W 4, MCD W 1 | 47.6 deg | 109.3 mV / 123.3 mV / 8.12 us | 3.81 us |

Six sinks put three times the line through Xcg and MD3, which raises the corner and MD3's pole, and three MD2 units leave one gate fewer on the diode node while MD1 runs at nine times the line (eight before). In the run folders of loop_cg at ss_hot_rc_low and 0.5 mA (extracted core, node voltages written by hand), the kick node follows VOUT to within 3 dB from about 3.4 MHz (about 2.3 MHz before), and vdyn lags the inverse of VOUT by 3 degrees at 10 MHz (14 degrees before). Two MD2 units gave the most margin but halve the kick current per unit of VOUT's fall, which cost undershoot_lo in an earlier run (Drawn core). MC7, whose gate loads vdyn as M2's does, is a quarter of M2's width. At the regular Vt, with MCD also at a quarter (W 1), ML7's and the diode's drains sat below x, and function_corners rose from 3.4 to 10.1 mV at slow_cold (regulate, extracted). MC7 is now lvt at W 4 and MCD stays at W 4, which gave 4.45 / 3.14 / 9.61 mV at tt / slow_cold / fast_hot. The sizes cost 0.2 uA of iq_lo at fast_hot (19.70 uA in the CI run below, 19.85 uA with the regular-Vt MC7 and MCD at W 1, 19.47 uA before).

In the CI run of 66530ce (extracted core) pm_cg is 53.8 / 54.5 / 54.5 deg at tt / slow_cold / fast_hot (49.6 / 50.2 / 50.3 deg before), undershoot_lo 89.4 / 85.0 / 100.0 mV (92.4 / 87.3 / 103.4), burst_lo 111.2 / 108.6 / 113.8 mV (112.2 / 110.8 / 116.6) and settle_lo 5.44 / 4.33 / 5.34 us (5.79 / 4.42 / 5.60). undershoot_hi rose to 87.8 / 83.8 / 96.6 mV (84.1 / 77.3 / 94.0), because three MD2 units put less kick current into vdyn for a given fall of VOUT, and ready_step_match to 4.95 % at slow_cold (1.17 %). vout_error is 1.47 % at worst (1.14 %). `make crossings` on the same cells gives pm_cg 45.81 / 47.35 / 48.74 deg at ss_hot_rc_low / ss_hot_low_rc_low / ss_cold_high_rc_low and 51.13 deg at ss_rc_low (45.35 before). settle_hi is met at every crossing (3.98 us at worst, from 4.18), settle_lo is 8.29 us at ff_rc_high and ff_hot_low_rc_high (8.76 and 8.75), undershoot_lo 113.9 mV at worst (117.7) and overshoot_lo 119.4 mV at ss_hot_rc_high (120.6). burst_lo still misses at four crossings, 121.3 to 129.3 mV (crossing_burst); at ss_hot_low_rc_low the cells before gave 123.4 mV (`signoff sim crossings/crossings.toml step_lo --corner ss_hot_low_rc_low` on a389ce0).

## Pass device

**Width bins.** A single 1.125 mm instance would not load because the kit bins pfet_01v8 on total width up to 1.01 mm. Each segment is two 562.5 um instances.

**Logic and switch leakage.** Minimum-length logic PMOS leaked about 50 nA/um at fast_hot (0.43 uA in all), so logic PMOS are L 0.25. The strong PMOS switch at L 0.15, or as lvt, leaked up to 14 uA into vg when off at fast_hot, so it is regular Vt at L 0.18.

**Soft join stalled at slow_cold.** With a regular-Vt weak PMOS the join stalled 256 mV short of vg at 0.9 V. An lvt weak PMOS (0.42/6) brings that to 96 mV, which the strong switch closes 1 us later.

**Strong-switch dead band at slow_cold.** Near vg = 0.9 V both strong-switch devices lose their overdrive from a 1.5 V supply, and the switch RC reaches 10 ns against the 2 ns aim. Three attempts were run on the pass cell alone at slow_cold, in a hand-written ngspice deck that is not kept: the switch's resistance came from the voltage that a 1 uA test current made across it with the segment on, and its RC from that resistance and the 1.2 pF gate of one segment. The no-load gate sits at 0.83 V at slow_cold (iq run), so the band that matters is 0.75 to 0.95 V.

| attempt | R at vg 0.75 / 0.8 / 0.85 / 0.9 / 0.95 V | RC at its worst | off leakage into vg, fast_hot |
|---|---|---|---|
| as built (regular Vt, L 0.18) | 331 / 1242 / 5183 / 9842 / 5083 Ohm | 12 ns | 0.013 to 0.022 uA |
| 1. lvt NMOS side four times wider (W 400, nf 80) | worst 4969 Ohm at 0.9 V | 6 ns | not changed |
| 2. lvt PMOS side, W 100, nf 20, L 0.35 | worst 328 Ohm | 0.4 ns | 1.6 uA |
| 3. the same at L 0.5 | worst 680 Ohm | 0.8 ns | 0.73 uA |
| 3b. the same at L 1 | worst 1581 Ohm | 1.9 ns | 0.20 uA |

An lvt PMOS meets the 2 ns aim, but even at L 1 the three segments that are off in the low range leak 0.2 uA into the gate at fast_hot, a fifth of the 1 uA that the low range runs through M1, which moves VOUT by about 20 mV. The as-built switch is kept, and the dead band stays open with its best figure (12 ns at slow_cold). A switch driven from a boosted gate level would remove the trade, which needs a charge pump that the cell does not have.

## Bias and transient OTAs

**Floating source nodes.** Range switching in the source of the bias line mirrors left a floating shared node, and the low-range lines sat at 6 to 70% of target for tens of us after a change. The segments are now switched at their gates, with a pull-up or pull-down holding them off.

**OTA headroom at 1.38 V.** ota_b's tail had only 0.07 V at slow_cold and 1.38 V, and ota_t's pair 0.07 V. vcm_b moved to a lower tap (0.12 V) and vcm_t came down by 40 mV.

**OTA offset.** ota_b's offset sigma was 5.8 mV with a mirror at L = 1 and a small pair. The pair is now 40 um2 a side. ota_t's dead band was 3.5 sigma at a 1.5x ratio and is now 1.75x.

## Drawn core

**Tap contacts too near the strip ends (licon.7).** The first draw of the core failed Magic's DRC with 8 licon.7 errors in each of dynbias, err and ota_b ("tap overlap of tap contact < 0.12 um in one direction"). The end contacts of every tap strip sat 0.06 um from its ends. The strips now run 0.13 um beyond their end contacts.

**Dummies drawn at the whole device width (LU.2, LU.3).** The same run gave 4 latch-up errors each in ota_t and ota_b, where a diffusion lay more than 15 um from a tap. The pair dummies were drawn at the full 16 and 20 um width of the pair device instead of the 4 and 5 um unit beside them. A dummy now copies its neighbour's unit, and the pair rows are 4 and 5 um tall.

**Dummy copied the wrong device.** In the extracted err, the dummy between M4_7 and M4B had M4B's size (4.2/0.18) instead of an M4 unit (8/4), because it copied its right neighbour. Dummies now copy the nearest device toward the middle of their group.

**Fingers are binned apart in the extracted netlist.** Magic writes each finger of a drawn device as a device of its own, while the kit's models bin a multi-finger device by its total width. At tt, VGS 0.6 V and VDS 0.3 V, an L 0.15 nfet finger of 2.1 um (M3B, nf 5) carries 0.27 uA/um against 0.46 uA/um for the schematic's 10.5 um nf 5 device, and a 4 um finger (M2, MC7, MCD) 0.31 against 0.49 uA/um. At VGS 1.2 V the gap is under 10%. The static figures hardly move (core_function 3.41 mV extracted against 3.36 mV on the schematic at tt), but M3B's boost current near its threshold does. A device whose absolute current matters should be written as repeated nf=1 instances of the finger it is drawn with, so that both netlists bin it alike.

**Wiring capacitance of the OTAs slows the undershoot boost.** As a what-if, the schematic run folder of `signoff sim signoff/succor.toml step_hi --corner tt` was rerun by hand with ngspice after its err, ota_t, ota_b and dynbias were replaced by the netlists that `signoff run signoff/core.toml` extracted. With met1 columns at the right edge joining the channels, undershoot_mv was 274.1 against 254.7 on the schematic, and vbn crossed 0.5 V at 38.8 ns against 30.4 ns. Without the extracted wiring capacitors the same run gave 254.8 mV, so the finger binning above does not matter here, and without only err's wiring capacitors 272.2 mV, so the loss sits in the OTAs and dynbias. The columns are now met3 and stand where a net's tracks overlap, which took ota_b's out node from 21.9 to 18.4 fF of wiring and its mirror node left from 23.7 to 19.1 fF. The same what-if then gave 268.7 mV and 36.9 ns. Wider track spacing (0.6 um) changed these nodes by under 1 fF, so the rest is the straps and the tracks' own area.

**MD3's diode node in the drawn dynbias.** With the step benches at a 2.5 ns step and the crossings on the extracted core (Benches), undershoot_lo missed at three fast crossings and pm_cg at two slow ones. With every extracted wiring capacitor of dynbias taken out by hand from the run folders, the same runs gave 112.3 mV at ff_hot_low_rc_high (126.8 mV as drawn) and 46.8 deg at ss_rc_low (42.8 deg), so the loss sat in its layout. Most of it was the diode node of MD3, whose five gates of 0.5 x 0.5 um are kept light on purpose. Xcg stood at the far right of the n row, 40 um from MD3 and MD2, so the node ran about 54 um of met2 beside vdyn's track and took 14.5 fF of wiring, 5.5 fF of it to vdyn. vdyn moves against the diode node, so that coupling acts as a Miller capacitance. The node then followed Xcg's kick more slowly, and vdyn and M2's gate lagged both in the step and in the loop at light load.

We drew Xcg and MD1 at the left of the n row, under MD3 and MD2, and gave layout/core.py a track order for a row's channel. In the p channel the diode track is nearest the row, with vin between it and vdyn. In the n channel the kick track is kept off ibn, which is Xcg's gate, and the diode track is the top one, so its met3 column is short. Figures are from `signoff sim crossings/crossings.toml step_lo` or `loop_cg` (extracted core), and by hand from the run folder with the named extracted capacitors removed:

| dynbias | diode wiring | undershoot_lo, ff_hot_low / ff_rc_high / ff_hot_low_rc_high | burst_lo, ff_hot_low_rc_high | pm_cg, ss_hot_rc_high / ss_rc_low |
|---|---|---|---|---|
| as drawn before | 14.5 fF (5.5 to vdyn) | 121.7 / 121.7 / 126.8 mV | 146.9 mV | 43.9 / 42.8 deg |
| Xcg under the p row, vin between the diode and vdyn tracks | 8.2 fF (0.9) | 114.7 / 114.0 / 118.5 mV | 132.7 mV | 46.2 / 45.3 deg |
| the same, kick track off ibn, diode track on top (kept) | 7.9 fF (0.9) | 113.8 / 112.9 / 117.7 mV | 130.3 mV | 46.3 / 45.4 deg |
| kept, by hand without the diode node's wiring | 0 | 114.6 mV at ff_hot_low_rc_high | 125.4 mV | 46.8 deg at ss_rc_low |
| kept, by hand without any wiring of dynbias | 0 | 112.3 mV at ff_hot_low_rc_high | 123.1 mV | 46.8 deg at ss_rc_low |

The diode node's remaining 7.9 fF is mostly the straps of MD2's gates beside their own sources and drains, and Xcg's drain strap beside its source, so a change of the drawing script for every cell would be needed to move more of it.

We then tried sizes that the drawn node can carry, by hand in the same run folders (extracted wiring of the second row, ff_hot_low_rc_high and ss_rc_low). iq_lo is from the run folder of `signoff sim signoff/succor.toml iq --corner fast_hot`, 19.47 uA as drawn:

| sinks, MD2 units | undershoot_lo | burst_lo | pm_cg at ss_rc_low | iq_lo at fast_hot |
|---|---|---|---|---|
| 4, 4 (kept) | 118.5 mV | 132.7 mV | 45.5 deg | 19.47 uA |
| 5, 4 | 114.0 mV | 126.3 mV | 46.5 deg | 20.01 uA |
| 6, 4 | 109.7 mV | 123.1 mV | 47.7 deg | 20.30 uA |
| 6, 3 | 116.7 mV | 131.5 mV | 50.1 deg | 19.95 uA |
| 5, 3 (the same current as 4, 4) | 120.0 mV | 133.6 mV | | |
| 8, 2 | 121.9 mV | 139.1 mV | | |

MD2 and MD3 at W 0.42 (119.1 mV), at L 0.35 (118.7 mV) or both (118.5 mV), and Xcg with half its drain area (118.6 mV), changed nothing. Only more current in the diode node helps the step, and every such step of current puts iq_lo at fast_hot within 50 nA of its 20 uA row or over it. With the kept layout, 5 sinks and 3 MD2 units gave 119.3 mV and 49.0 deg, and 4 and 3 gave 124.5 mV and 48.0 deg, so no iq-neutral ratio buys both rows. The sizes stay as they were.

On the cells of this change, `signoff sim signoff/succor.toml BENCH --corner C` gives undershoot_lo 92.4 / 87.3 / 103.4 mV, burst_lo 112.2 / 110.8 / 116.6 mV, undershoot_hi 84.1 / 77.3 / 94.0 mV and pm_cg 49.6 / 50.2 / 50.3 deg at tt / slow_cold / fast_hot. `make crossings` on the same cells (extracted core, doc/crossings.md) meets undershoot_lo (117.7 mV at worst, ff_hot_low_rc_high) and pm_cg (45.35 deg at worst, ss_rc_low, 0.25 mA) at all six crossings. burst_lo still misses at ff_hot_low, ff_hot_low_rc_high and ss_hot_rc_high (130.7, 130.3 and 123.1 mV, from 139.9, 146.9 and 140.7 mV before), and overshoot_lo at ss_hot_rc_high (120.6 mV, from 121.4 mV). The settling misses at ff_rc_high and ff_hot_low_rc_high are as before (settle_hi 4.10 and 4.18 us, settle_lo 8.76 and 8.75 us).

## VOUT error over mismatch

**The worst sample sat at 2.67 % against 3 %.** `signoff sim signoff/succor.toml vout_err --corner slow_cold --samples 40` (schematic) gave 2.67 % at sample 34, an offset flat over load, with the 40 samples at a mean of +6.9 mV and a sigma of 7.8 mV. We split each sample's error at no load with an operating point of the same deck and seed (the run.sp of each sample folder, its control block replaced by `op` and prints of node voltages and device currents, thresholds and gm). VOUT - VREF is the lvgc offset (v1 - VREF) plus the M1 to ML6 difference (VOUT - v1). The latter splits into a threshold term, |Vth(M1)| - |Vth(ML6)|, and a current term, (I(M1) - I(ML6)) / gm. At DC M1 carries I(M3) - I(M4), and ML6 carries I(ML7), so the current term is set by M3/ML7 and M4/ML7.

| term (slow_cold, 40 samples) | mean | sigma | sample 34 |
|---|---|---|---|
| VOUT - VREF | +6.9 mV | 7.8 mV | +32.0 mV |
| lvgc offset | -0.6 mV | 2.1 mV | +1.5 mV |
| M1 to ML6 threshold | +0.5 mV | 3.1 mV | +2.6 mV |
| current ratio | +7.5 mV | 7.2 mV | +28.9 mV |
| I(M4) / I(ML7) | 0.966 | 5.3 % | 0.839 |
| ibp_err / ibn_err line ratio | 0.955 | 3.7 % | 0.853 |
| I(M4) / 8 I(XDP) | 1.001 | 2.0 % | 0.987 |
| I(ML7) / 4 I(XDN) | 0.990 | 1.9 % | 1.004 |
| I(M3) / I(ML7) | 2.024 | 2.4 % | 2.063 |

So the current term dominates, and within it the ratio of the two bias lines that set M4 and M3. Because M1 carries 2I - I, a line ratio error moves I(M1) one for one, and at gm/Id near 7 a 1 % current error is 1.4 mV at VOUT. The ibp_err line passes through the sink reference, whose four PMOS units and four NMOS diode units (4 um2 each, weak inversion) carried most of the 3.7 %. The single XDN diode (16 um2) came next, since its error scales M3 and ML7 but not M4.

The fix gives the sink reference sixteen units a side (0.5 uA, 0.375 uA more supply current in both ranges) and makes XDN, ML7 and M3 units of W 8, L 8 (64 um2, the same W/L). With the same decomposition the line ratio sigma fell to 2.3 %, ML7/XDN to 0.9 % and M3/ML7 to 1.3 %, the current term to 4.2 mV sigma and the total to 5.0 mV sigma. The signoff runs (schematic, 40 samples each) now give:

| corner | worst sample | mean of VOUT - VREF | sigma |
|---|---|---|---|
| slow_cold | 1.35 % (sample 3) | +6.6 mV | 4.9 mV |
| tt | 1.11 % (sample 30) | +0.6 mV | 5.4 mV |
| fast_hot | 1.57 % (sample 30) | -2.9 mV | 5.7 mV |

`signoff sim signoff/succor.toml dropout --corner slow_cold` still gives 82.7 mV, with headroom at 1.38 V of 48 mV (ML7), 137 mV (its cascode), 47 mV (M3) and 118 mV (ML5). loop_cg at tt is unchanged at 52.5 degrees. lvgc was not changed.

The +6.6 mV mean at slow_cold is systematic. At 1.5 V the XDP diode holds the ibp_err units at a drain voltage of 0.34 V against 0.58 V on the sink reference diode, and the line runs about 3.5 % low, which no whole unit count corrects at every corner (the mean is +0.6 mV at tt). Deriving M4's reference inside err from the XDN diode would remove both the line ratio and its systematic part. It changes err's ports and the XDP line, so it is left for the next revision of err.

## Benches

**Dropout sweep too short for fast devices.** At the crossing ff_hot_low (ff, 85 C) the dropout bench found no point where VOUT had fallen 1 %, because its sweep stopped at VIN = 1.25 V and fast devices hold 20 mA closer than that. The sweep now runs down to 1.15 V, and `signoff sim crossings/crossings.toml dropout --corner ff_hot_low --schematic` gives 43.4 mV.

**Step dips between time points.** step_hi and step_lo ran with a largest time step of 20 ns and pulse sources (vmark1 to vmark5) that were meant to place a time point every 2 ns after each load rise. They placed none: near the dip the points stayed about 10 ns apart, and the low range's dip is about 15 ns wide at its bottom, so undershoot_lo read 6 to 7 % low. Both decks and the model bench's step (on the model and on the transistors) now run with a largest step of 2.5 ns, and the marks are gone. On the extracted core of 2f41909 undershoot_lo went from 95.1 / 89.9 / 104.7 to 101.6 / 95.0 / 112.1 mV at tt / slow_cold / fast_hot, and burst_lo from 114.2 / 115.8 / 118.2 to 121.5 / 123.7 / 125.2 mV, over its 120 mV at every corner. Each step bench now takes about 3 minutes at one corner instead of 30 s.

**Light loads of the common-gate loop.** loop_cg swept the high range at 0, 0.1, 1, 5 and 20 mA, but its least margin lies between 0.15 and 0.4 mA, where the pass device's pole has moved up to the error stage's. The high range now adds 0.15, 0.2, 0.25, 0.3 and 0.4 mA (loopgain.py --light-loads), and on the cells of 2f41909 the least margin at tt fell from 50.6 deg (0.1 mA) to 47.5 deg (0.2 mA).

**Crossings on the schematic.** `make crossings` ran every cell from its schematic, so the drawn core's wiring never reached the crossings, and it had no corner with slow transistors at high supply and 85 C. crossings.toml now simulates err, ota_t, ota_b and dynbias from their extracted layout and adds ss_hot_rc_high (ss, 1.95 V, 85 C, resistors and capacitors high) and ff_hot_low_rc_high (ff, 1.5 V, 85 C, high). With these benches the cells of 2f41909 miss two rows at the crossings (`signoff sim crossings/crossings.toml BENCH --corner C`):

| row | crossing | figure | limit |
|---|---|---|---|
| undershoot_lo | ff_hot_low | 121.7 mV | 120 |
| undershoot_lo | ff_rc_high | 121.7 mV | 120 |
| undershoot_lo | ff_hot_low_rc_high | 126.8 mV | 120 |
| pm_cg | ss_hot_rc_high | 43.9 deg (0.2 mA) | 45 |
| pm_cg | ss_rc_low | 42.8 deg (0.25 mA) | 45 |

burst_lo missed at the same three fast crossings (135.6 to 146.9 mV), and settle_lo at ff_rc_high and ff_hot_low_rc_high (8.77 and 8.75 us against 8). The cause was the drawn dynbias (Drawn core, MD3's diode node in the drawn dynbias).

## Model

models/succor.va is the regulator as its equations, one module with the ports vin, vout, vref and vss. OpenVAF compiles it (`make model`) into build/model/succor.osdi, which ngspice 45 loads with `pre_osdi` in a deck's control block (a `.pre_osdi` line is not a netlist command there). The range is chosen by the model card: `succor_hi` joins four pass segments, `succor_lo` and `succor_sl` one, and each card carries the currents, delays and capacitances of its own range. `succor_sl` is the sleep range, characterised with awake, bias_hi and en1 to en3 low.

The model keeps the nodes of the schematic where they carry the transient: the pass gate, the Miller midpoint, x, v1, vdyn, both high-pass outputs with the common-mode levels they return to, the nodes that the kick capacitors drive (ota_b's mirror gate, ota_t's tail line and dynbias's kick node), ota_t's held mirror gate and MD3's diode node. Every device is a current between those nodes:

- the pass device is an EKV law in VSG and VSD with DIBL, mobility reduction and length modulation, times the number of joined segments, with its gate capacitance split between vin and vout;
- M1 is an EKV law in VOUT - v1, measured against its replica, and ML7's supply step moves vset through the inverse of the same law;
- M2 is an EKV law between the gate and x with vdyn on its gate, and M3 and the minimum load are current sinks with a saturation knee and a supply slope of their bias lines;
- M4 is a mirror of the XDP diode at the VSG of the ibp_err line, which is a node of its own with the hold capacitance (below), and has its output conductance and saturation knee;
- ota_b is a pair into a mirror with a ratio (2:1), so that its output current is zero at rest and rises past a dead band to a limit, followed by a first-order lag, and the kick into its mirror gate adds to its drive;
- ota_t's tail line (the Xref diode on ibn_ota) is a node with an EKV law, the line's current and the kick from VOUT. The tail units (4) and pull units (2) carry multiples of the diode's current, the mirror diode is a node with its own EKV law, fed by the pair's left side and held to vin by its capacitance, and the output units carry the mirror's current times the gain that leaves the fitted rest excess. The output is the right side and the pull units less the output units, as a share of M4B's limit, through a first-order lag;
- M4B drives a node pull_up, and MS takes it to the gate with the pass law and gate capacitance at MS's width, so the pull-up is capped as in err;
- dynbias has the kick node, which the sinks and MD4 load, and Xcg, an EKV law in its source (the kick node) and drain (MD3's diode node) with its gate on the fixed ibn_dyn line. MD3's diode node has its capacitance to vin, and MD2 mirrors MD3 into the MD1 diode that sets vdyn;
- lvgc is a single-pole gain around v1, with the supply's gain into v1 as a step between a low and a high frequency value.

The bench `model` (models/characterise.py) runs these decks at its corner, on the netlist that signoff gives it (the core extracted), and fits each parameter from one of them:

| deck | what it holds | parameters |
|---|---|---|
| pass | the pass cell with its gate and drain forced, high and low range (sleep takes the low range's) | pass_is, pass_vt, pass_n, pass_theta, pass_lambda, pass_dibl (I-V), pass_cgs, pass_cgd (AC with the gate held through 1 GH, a current drawn from it and the drain driven, where the device carries 0.1 to 20 mA) |
| passives | comp and hpf with every port forced | c_miller, r_null, c_couple, c_hp_t, c_hp_b, c_kick_ota, c_kick_dyn, c_kick_t, c_kick_tail, r_hp_t, r_hp_b |
| err_hi, err_lo, err_sl | the regulator without pass, comp, hpf and lvgc, with vout, x, vg, v1 and vdyn forced, and VIN swept from 1.5 to 1.95 V | m1_is, m1_shift, m1_n, m2_is, m2_vt, m2_n, m3_current, m4_lambda, load_current, m3_supply, cx, cg_err, and the ibp_err line (hold_line, hold_line_supply, xdp_is, xdp_vt, xdp_n, m4_ratio, c_hold, c_hold_vin) from a current drawn out of it and two AC runs |
| path_hi, path_lo, path_sl | without pass, comp and hpf, the OTA inputs forced from vcm_t and vcm_b, 0 to 10 uA (sleep 2 uA) drawn from dynbias's kick node and added to the ibn_ota line, and a unit AC current into each | ota_b and ota_t limit, ratio and slope, sink_vdsat, m3b_vdsat, dynbias (md_sink, md3, cg_is, cg_pinch, c_diode, md1, md2_vdsat), md4_share, ota_t's tail diode (tail_line, tail_is, tail_vt, tail_n) and mirror diode (mirror_is, mirror_vt, mirror_n, c_mirror) |
| kick_hi, kick_lo, kick_sl | without pass, comp and lvgc, VOUT forced through a 100 mV fall in 50 ns | the coupler networks (c_node, g_cm, c_cm), ota_b's kick node conductance and capacitance, c_kick_node, c_tail, c_vdyn, kick_ota_gain and ota_b_tau (fitted to the M3B current) |
| release_hi, release_lo, release_sl | the same, VOUT forced through a 150 mV rise in 100 ns | ota_t_tau (fitted to the M4B current over its limit) |
| lvgc_hi, lvgc_lo, lvgc_sl | lvgc opened at fb through 1 GH and 1 F | lvgc_gain, lvgc_tau, lvgc_supply_dc, lvgc_supply_hf, lvgc_supply_tau |

md_ratio (MD2 to MD3), tail_units (Xtail to Xref) and ota_t_pull (Xpull to Xtail), ml7_current (ML7 to M3), m4_ratio's expected value and ms_segments (MS against one pass segment, 0.8) are width ratios read from cells/dynbias.spice, cells/ota_t.spice, cells/err.spice and cells/pass.spice, and MD1's slope factor is fixed at 1.3, because MD1 runs in strong inversion, where the slope factor and the specific current can't be told apart. Every fit is solved by scipy.optimize.least_squares from one or a few start points and has a bound on its residual, and the bench stops with an error when one is missed. The parameters and residuals are written to params.txt and fit_report.txt in the run folder, and the cards to succor_models.spice.

The bench then runs the 0.1 to 20 mA step of benches/step_hi.sp and its release (the deck's sources, harness and first sampling mark, with the load stepping up at 15 us and back to 0.1 mA at 80 us, up to 85 us) once with the ldo of cells/ldo.spice and once with the model. It prints both undershoots, and both overshoots on the release, which no row binds. It runs the first step of benches/step_sl.sp (0.01 to 0.5 mA at 20 us with 200 ns edges, 100 pF, sleep range) the same way, with `succor_sl` in place of the ldo, and prints both undershoots from 20 to 25 us (undershoot_sleep_model_mv, undershoot_sleep_transistors_mv), which no row binds either. On this revision `signoff sim signoff/succor.toml model --corner C` gives:

| corner | undershoot, model | undershoot, transistors (extracted core) | error | overshoot, model | overshoot, transistors |
|---|---|---|---|---|---|
| tt | 86.8 mV | 95.3 mV | 8.9 % | 135.5 mV | 139.5 mV |
| slow_cold | 76.7 mV | 86.8 mV | 11.6 % | 126.3 mV | 119.9 mV |
| fast_hot | 97.9 mV | 103.2 mV | 5.1 % | 146.2 mV | 165.6 mV |

The bench took 106 to 110 s at each corner on this revision, with another run sharing the machine. Its step waveforms are in step_model.csv and step_transistors.csv, and the supply-rejection curves in psrr_VDDv_RANGE_LOADma.csv (for example psrr_1p8v_hi_20ma.csv), each with a header line.

We checked the model's records once against the transistors by hand, with decks that are not kept (tt, high range, on the extracted core). A VIN step from 1.5 to 1.95 V and back with 1 us edges moved VOUT by +271 and -138 mV at 20 mA (model +251 and -123 mV) and by +293 and -190 mV at no load (model +262 and -182 mV). The supply rejection at 20 mA was 35.8, 34.5, 20.3, 2.1, 1.3 and 0.0 dB at 100 Hz, 1 kHz, 10 kHz, 100 kHz, 1 MHz and 10 MHz, against 34.6, 33.5, 19.6, 2.6, 1.6 and 0.2 dB from the model. The rejection is poor from 100 kHz to 1 MHz because the Miller capacitor holds the gate to VOUT, not to VIN, so a VIN move is a VSG move of the pass device until the loop answers.

**The ibp_err hold in the model.** The bias cell holds the ibp_err line with 3 pF of MIM to vss, so M4's VSG follows a supply step at once and the pass gate follows VIN. The model had M4 as a static source with a fitted supply slope, which cannot do this. The line is now a node of the model (hold). XDP charges it from vin with its EKV law, the bias line draws hold_line (with its supply slope) out of it, and it has c_hold to vss and c_hold_vin to vin. M4 is m4_ratio times XDP's law at the node's VSG. At rest the node settles where XDP carries the line, and in a step the capacitance holds it until XDP or the line recharges it.

The err decks draw 0 to 10 uA out of the line with M2 off and vg fixed, and fit M4's EKV law to its current against the node's VSG. XDP's law is that law over the mirror ratio, which is the mean of M4's current over the line's rest current plus the drawn one, and which must come within 25 % of the unit count (8 M4 to 1 XDP in cells/err.spice). hold_line is M4's rest current over the ratio, so M4's rest current is exactly the measured one. We fit M4 rather than the diode with an unknown sink, because that fit traded the sink against the law's weak-inversion end and put M4's rest current 10 % low in the high range. Two AC runs from 1 to 10 MHz give the capacitances, one with a unit current drawn from the line and one with a unit VIN. At tt they give 3.08 and 1.24 pF (high range) and 3.07 and 1.05 pF (low range), so about a quarter of the line's capacitance is the gates of XDP and M4 to vin, which the hold does not keep.

The line steps (VIN 1.5 to 1.95 V and back in 1 us) at tt, from `signoff sim signoff/succor.toml model --corner tt` before and after the change and `signoff sim signoff/succor.toml line --corner tt --schematic`, in mV. The model's edges are at 20 and 60 us and the line bench's at 10 and 30 us, both as the largest move of VOUT after an edge, either way.

| case | model, static M4 | model, hold | transistors (schematic) |
|---|---|---|---|
| high range, 0 mA, up | 191.9 | 117.5 | 123.9 |
| high range, 0 mA, down | 151.2 | 119.7 | 138.1 |
| high range, 20 mA, up | 185.3 | 108.3 | 111.6 |
| high range, 20 mA, down | 106.5 | 98.4 | 99.7 |
| low range, 0 mA, up | 239.9 | 162.3 | 178.0 |
| low range, 0 mA, down | 146.7 | 134.8 | 150.7 |
| low range, 5 mA, up | 224.0 | 127.0 | 156.7 |
| low range, 5 mA, down | 130.9 | 125.5 | 143.3 |

The model now comes within 6 % of the transistors in the high range except for the no-load step down (13 % low), and it is 9 to 19 % low in the low range, the largest gap at 5 mA up. The undershoot error of the same model run is 10.4 % (83.6 against 93.3 mV), as it was before the change. At slow_cold and fast_hot the bench gives 12.8 and 5.1 %.

Two more changes came with the hold. The line returns from VIN = 1.95 V at the bias line's current alone, about 17 mV/us in the low range at slow_cold, so it had not settled within the 20 us before the next sweep window, and M4's fitted output conductance came out zero. The err decks now settle 60 us a window, and a zero or negative output conductance stops the bench. At fast_hot the no-load-to-20 mA line deck of the high range then found a false operating point with VOUT at -17 V, where the fitted negative DIBL, extrapolated to a VSD of 19 V, starved the pass device. The pass law now takes DIBL at VSD 1 V at most (a smooth limit), which is above any VSD in the fitted range or in normal operation.

**The release path in the model.** The cells gained a release path: kick capacitors from VOUT into ota_t's mirror gate (1.8 pF) and into its tail reference (5.4 pF), M4B at 160 times ota_t's output diode, and MS between M4B's drain (pullup) and the gate. The model had none of it, so its release overshoot stayed near 255 mV while the transistors' fell to 120 to 166 mV. We probed the release at tt from 20 mA with a deck that is not kept. VOUT's rise turns ota_t on within about 90 ns, M4B then pulls pullup to within 10 mV of VIN, and from there on MS alone sets the pull-up, 20 to 60 uA while the gate climbs 0.43 V. The tail current rose from 1.8 to 9 uA. So the overshoot depends on how soon ota_t fires and on MS's law much more than on M4B's size.

The model now has these as nodes, as in the cells:

| node | what it is | parameters | fitted from |
|---|---|---|---|
| kick_t | ota_t's mirror gate, a deviation from vin, charged from VOUT, adding kick_t_gain times its rise to ota_t's drive | c_kick_t, kick_t_g, kick_t_c, kick_t_gain | passives, kick (AC above 2 MHz), release |
| tail | the Xref diode on the ibn_ota line, charged from VOUT; M4B's limit is ota_t_limit times the diode's current over tail_line | c_kick_tail, c_tail, tail_line, tail_is, tail_vt, tail_n | passives, kick (AC), path |
| pull_up | M4B's drain; MS to the gate is the pass law and gate capacitance at ms_segments of one segment | ms_segments | the widths in cells/err.spice and cells/pass.spice |

pullup is a Verilog keyword, so the node is pull_up in the model. The release decks force VOUT up 150 mV in 100 ns with the gate held at 0.3 V, so MS passes whatever M4B gives, and fit kick_t_gain and ota_t_tau to M4B's current over its limit at the tail's measured current (fitting.fit_ota, which now serves both OTAs). At tt in the high range kick_t_gain is 9.4 and ota_t_tau 35 ns, against 134 ns from the delay deck's input step at the rest tail. The tail diode's slope factor comes out below one (0.87 and 0.77 at tt), because the diode runs from weak into strong inversion over the 10 uA added and the EKV law trades slope against threshold there. We use it only as a curve over the fitted range, where it is within 0.5 % at tt.

`signoff sim signoff/succor.toml model --corner C`, before the change (model of d7b70e9) and on this revision:

| corner | undershoot_err_pct, before / after | overshoot, model before / after | overshoot, transistors |
|---|---|---|---|
| tt | 8.9 / 8.9 % | 259.1 / 135.5 mV | 139.5 mV |
| slow_cold | 11.6 / 11.6 % | 255.7 / 126.3 mV | 119.9 mV |
| fast_hot | 5.0 / 5.1 % | 254.1 / 146.2 mV | 165.6 mV |

The line steps at tt in mV, from the same runs and from `signoff sim signoff/succor.toml line --corner tt` (core extracted, as in the model bench's transistor runs):

| case | model, before | model, after | transistors |
|---|---|---|---|
| high range, 0 mA, up | 113.5 | 126.8 | 128.7 |
| high range, 0 mA, down | 120.8 | 119.1 | 119.2 |
| high range, 20 mA, up | 102.1 | 120.1 | 117.1 |
| high range, 20 mA, down | 98.1 | 98.1 | 119.1 |
| low range, 0 mA, up | 161.1 | 156.7 | 173.8 |
| low range, 0 mA, down | 139.6 | 137.3 | 161.3 |
| low range, 5 mA, up | 109.5 | 142.7 | 169.2 |
| low range, 5 mA, down | 126.6 | 126.5 | 143.9 |

The upward steps now come within 3 % in the high range, where VOUT's rise fires the release path in both. The low range stays 10 to 16 % low in both directions, and so does the high range's step down at 20 mA, as before the change.

We first took kick_t as a deviation from vss, as kick_ota is. Then the model's upward line steps at tt fell to 89.4, 75.8, 111.4 and 78.0 mV against 128.7, 117.1, 173.8 and 169.2 mV on the transistors, while the load release was already right (131.5 mV). ota_t's load is a PMOS diode from vin, so in the cell a rising supply turns the load on and keeps ota_t off (in the probe, vin - vbp stayed under 0.15 V through the step). In the model the kick fired ota_t on every supply rise. kick_t is now a deviation from vin, which gave the figures above.

What the model still lacks shows at fast_hot, where its overshoot is 12 % low. In a DC probe at tt with ota_t fully driven (not kept), adding 1 uA to the 0.5 uA ibn_ota line raised M4B from 116 to 500 uA, 4.3 times for 3 times the line current, while the model scales the limit with the diode's current alone. And the model's ota_t lag is one constant from the 150 mV rise, while the cell's OTA speeds up as its tail current grows. We have not measured which of the two makes the gap at fast_hot.

These figures were taken on the cells of d7b70e9 (MS 900 um, a 1.8 pF mirror kick). On the cells of a43f6bf (MS 675 um, 3.6 pF), which the model reads from cells/ and refits, the same bench gives an undershoot error of 9.1 / 11.5 / 5.1 % and an overshoot of 138.6 / 128.8 / 148.4 mV from the model against 140.4 / 118.6 / 164.8 mV on the transistors (tt / slow_cold / fast_hot).

**The pass gate's capacitance to VOUT.** The model's undershoot error at tt went from 3.4 % in the CI run of 06b6198 to 9.1 % in that of 7787c37. We ran `signoff sim signoff/succor.toml model --corner tt` in a worktree of each commit in between, each on its own cells:

| commit | cells | model | transistors | error |
|---|---|---|---|---|
| 06b6198 | 29 pF of Miller and of coupling capacitance | 86.7 mV | 89.7 mV | 3.4 % |
| 543b733 | 9.1 pF Miller, 12.7 pF coupling, ibp_err hold | 83.6 mV | 93.3 mV | 10.4 % |
| 8df90f3 | the same, with the hold node in the model | 83.6 mV | 93.3 mV | 10.4 % |
| 7787c37 | release path with MS | 86.0 mV | 94.6 mV | 9.1 % |

543b733 changed only the capacitors' defaults in the model, so the smaller loop capacitors opened the gap, and the refits that followed moved it by about a point.

The undershoot is made in the first 20 ns of the 200 ns edge, where VOUT falls about 90 mV before the pass current catches up (the load has reached only 2 mA by then). The gate follows VOUT through the Miller capacitor and the pass device's own capacitance to the drain, and the closer it follows, the sooner the pass current rises. We probed the step's nodes on the model and on the transistors with decks that are not kept. 10 ns into the edge VOUT had fallen 45 mV on both, but the model's gate had fallen 47 mV against 33 mV on the transistors, while x and vdyn moved much as on the transistors. The pass deck took pass_cgd from the drain current with the gate driven, which is the drain's charge against the gate voltage. What couples VOUT into the gate is the gate's charge against the drain voltage, and in saturation the two are far apart. At tt, VSD 0.6 V, high range:

| pass current | gate's charge against the drain (Cgd) | drain's charge against the gate (Cdg) | gate in total (Cgg) |
|---|---|---|---|
| 0.1 mA | 0.30 pF | 0.94 pF | 4.78 pF |
| 2.2 mA | 0.26 pF | 3.69 pF | 5.75 pF |
| 29 mA | 0.24 pF | 7.60 pF | 6.35 pF |

The old fit gave pass_cgs 1.49 pF and pass_cgd 4.77 pF, so the model tied the gate to VOUT with about 4.5 pF too much. Beside 29 pF of Miller capacitance that was 15 % more coupling and cost 1 mV of undershoot. Beside 9.1 pF it was 48 % more and cost 7 mV.

The pass deck now holds each range's gate through 1 GH and measures it as a node, as the err decks measure the ibp_err hold, from its voltage with 1 A drawn from it and with 1 V on the drain (fitting.node_capacitance). pass_cgd is the capacitance to the drain and pass_cgs the rest, 0.26 and 5.61 pF in the high range at tt (0.065 and 1.36 pF in the low range). No equation changed. cells/pass.spice has not changed since 06b6198, so we put the same two values into the card of each run above and reran its step deck:

| commit | model, old fit | model, new fit | transistors | error, new fit |
|---|---|---|---|---|
| 06b6198 | 86.7 mV | 87.1 mV | 89.7 mV | 2.9 % |
| 543b733 | 83.6 mV | 90.2 mV | 93.3 mV | 3.3 % |
| this revision (cells of 7787c37) | 86.0 mV | 92.3 mV | 94.6 mV | 2.4 % |

The last row is the bench itself on this revision. The transistors' second dip about 40 ns into the edge now shows in the model too (1.114 against 1.109 V in the bench's step waveforms), where the model used to stay at 1.118 V. The release overshoot comes out 145.9 mV against 140.4 mV on the transistors (138.6 mV before). On a copy with tests/faults/comp_coupling.patch the model's undershoot is 242.9 mV against 237.7 mV, an error of 2.2 % (209.5 mV and 11.8 % before).

The records move with the fit. The high range's supply rejection at 20 mA is now 34.5, 28.9, 6.9 and 2.6 dB at 1 kHz, 10 kHz, 100 kHz and 1 MHz, against 35.7, 29.7, 6.5 and 2.3 dB from psrr, which is closer at 10 and 100 kHz than before. The high range's line steps, however, came out about 20 mV smaller, 105.7 and -106.4 mV at no load and 100.6 and -93.3 mV at 20 mA, against 129.5, -119.3, 117.1 and -120.1 mV from line. The old fit had made up that amount by accident. The gate rises with VIN through the hold, and the 4.77 pF carried about 2 pC from it into VOUT, which is 21 mV on 100 pF. On the transistors the drain's own charge does part of this, with 1.5 to 1.7 pF from VOUT to vin and the drain's share of the channel charge as VSG moves. A model with both added (not kept) gave 108.3 mV for the no-load step up and 93.8 mV of undershoot, so they are not the rest of the gap, and we have not yet found what is. The low range's line steps moved by 2 mV at most.

**DC sweeps of the whole regulator were slow.** A DC sweep of an OTA input with the bias cell, lvgc and the extracted core took about 150 Newton iterations a point (18 s for 121 points). The characterisation sweeps are now ramps of one slow transient, a window a sweep, 300 us each after 20 us of settling (models/fitting.py, Schedule), which take a few iterations a time point. Each deck runs in one to five seconds.

**The high-pass returns to a moving level.** The first model tied each coupler's resistor to a fixed vcm, and the fitted kick gain and lag went to nonsense values. In the kick deck vcm_b follows VOUT by 0.35 and vcm_t by 0.64 between 100 kHz and 10 MHz, because the common-mode generators of bias have a source impedance near that of the couplers' resistors. The OTA sees hp less vcm, so ota_b gets about 0.62 of VOUT's fall. The model now has a common-mode node behind each resistor, with the conductance and capacitance that the kick deck's AC run gives.

**OpenVAF lost a supply term in AC.** With M3's current written as I (1 + k dVIN / I), the model's AC supply rejection at 1 Hz was 26.2 dB, while a DC sweep and a transient of the same card gave 34.5 dB. Written as I + k dVIN, both give 34.5 dB. Each bias line's supply slope is now its own parameter in A/V, with no parameter divided back out.

**The operating point failed at some supplies.** `make model-records` stopped at slow_cold with VIN at 1.95 V, and the bench stopped under the planted fault below, both with a singular matrix at the gate node while ngspice searched for the no-load operating point. Source stepping starts VIN from zero, where the linear supply slopes drove the bias lines negative, and the sinks' saturation term 1 - e^(-V/knee) grew without bound for a reversed drain voltage. The lines are now kept positive by a smooth limit at 1 % of their current, the sink term is continued as a straight line below zero, and M4 has its measured output conductance, so the gate always has a DC path. Both runs then converge.

The planted fault for the model (tests/faults/comp_coupling.patch) wires comp's sixteen coupling units to mid and vg, as if copied from the Miller units, so the Miller capacitor doubles and none is left into x. It is caught by undershoot_hi at every corner: `signoff sim signoff/succor.toml step_hi --corner C` on a copy with the patch gives 222.0, 192.1 and 253.6 mV at tt, slow_cold and fast_hot, against 180 mV. The bench `model` at tt on that copy gives a model undershoot of 224.2 mV (86.7 mV without the fault) against 222.0 mV on the transistors, so the model follows the fault within 1.0 %. The model's line steps and supply rejection move with it, for example the high-range line step down at no load from -181 to -281 mV, and the rejection at 10 kHz and 20 mA from 19.6 to 14.9 dB.

Those figures are from the cells of revision 3. On the cells of 7787c37 (seven coupling units wired as Miller units) the CI run's fault check catches the patch by undershoot_hi with 215.4 to 263.5 mV, and `signoff sim signoff/succor.toml model --corner tt` on a patched copy gives a model undershoot of 209.5 mV (86.0 mV without the fault) against 237.7 mV on the transistors in the bench's own run, an error of 11.8 %. The model follows the fault less closely than on the old loop, as it follows the unpatched step less closely (9.1 % against 3.4 %).

We first planted a tenth-size Miller capacitor in lvgc, which loop_lv caught (pm_lv 27.0, 30.5 and 24.6 degrees), but it moved no printed model figure by more than 7 mV or 0.5 dB, because lvgc's gain is not what limits the supply rejection. A ten times larger nulling resistor in comp, which loop_cg caught (27.9 degrees at tt), took the transistors' undershoot to 142 mV while the model stayed at 87 mV. So the model does not reproduce a common-gate loop that has lost its margin. We have not found which of the transistors' poles near the new crossover (about 47 MHz) it lacks. Its undershoot holds only while the loop keeps its margin, which loop_cg and loop_lv check on the transistors.

**The kick ports in the model.** The equations now follow the cells of revision 5. kick_t, the node referred to vin that stood for ota_t's mirror kick, is gone with its four parameters (c_kick_t, kick_t_g, kick_t_c, kick_t_gain), and so is the scaling of M4B's limit with the tail current.

In dynbias the kick node is now Xcg's source, held against vss. The sinks and MD4 pull it, and Xcg carries its current into MD3's diode node, which is a node of its own with its capacitance to vin. Xcg's gate sits on the ibn_dyn line, which is fixed, so the law needs only the specific current and the pinch-off voltage in I = cg_is (F((cg_pinch - V(kick)) / UT) - F((cg_pinch - V(diode)) / UT)), with F the EKV interpolation. MD2 mirrors MD3 into vdyn at 4x as before.

In ota_t the tail line (tail) is the kicked node, and the tail units (4) and pull units (2) carry multiples of Xref's current. The mirror diode (mirror) is a node with its own EKV law and the hold's capacitance to vin, and the pair's left side feeds it. The output is the right side and the pull units less the output units, over M4B's limit, through ota_t's lag. The output units carry the mirror diode's current times ratio (1 + pull) + pull, which is exactly what leaves the DC transfer's fitted rest excess (ota_t_ratio) at the rest line, so the dead band stays that of the DC fit. A kick raises the tail and with it the right side and the pull units, while the hold keeps the mirror where it was, and a supply step moves neither node.

| parameter | what it is | deck and fit |
|---|---|---|
| cg_is, cg_pinch | Xcg's law | path: V(kick_dyn) and V(diode) against the drawn current plus md_sink, fitting.fit_mos with the slope factor held at 1, over the top nine tenths of the draw |
| md3_is, md3_vt, md3_n, md_sink | MD3's law and the sinks' current | path: VSG of the diode node (it was the kick node's) against the drawn current |
| c_diode | diode node to vin | path, a unit AC current into the kick node: the pole of V(diode) against V(kick_dyn), times MD3's conductance at rest |
| c_kick_node | kick node to vss | kick AC, as before, but now to vss |
| mirror_is, mirror_vt, mirror_n | ota_t's mirror diode | path: its VSG against half of the tail units' current with the pair balanced, leaving out the first 3 % of the ramp |
| c_mirror | mirror gate to vin | path, a unit AC current into the tail line: the pole of the mirror's VSG against V(ibn_ota), times the diode's conductance at rest |
| tail_units, ota_t_pull | Xtail over Xref, Xpull over Xtail | widths in cells/ota_t.spice (4, 0.5) |
| ota_t_tau | ota_t's output lag | release: M4B's current over its limit against the drive from the run's own pair input, tail line and mirror gate (fitting.fit_lag) |

At tt the fits give cg_pinch 0.140, 0.085 and 0.022 V and c_diode 37, 32 and 24 fF (high, low and sleep), and c_mirror 6.1, 5.5 and 4.4 pF. The mirror law comes out with a slope factor of 2.3 to 3.1, because it takes the left side as exactly half of four Xref currents over the whole draw, and in the high range it goes to its exponential limit, where the specific current and the threshold can't be told apart (1.7e11 A and 4.2 V at tt). We use it as a curve over the fitted range (within 0.011 rms in ln(I) awake and 0.023 in sleep at tt), and since c_mirror is scaled by the same law's conductance, the model's pole at rest is the measured one. With the first 1 % of the ramp left out, the sleep law at slow_cold went to the same limit (1e11 A), and the sleep card's operating point failed on it in step_sl's deck. The ota_t lag follows the M4B current to 0.087 and 0.068 rms (high and low range), where the old linear kick gain followed it to 0.155 to 0.206. The delay decks are gone. Both lags now start from the measured current's own half time over ln 2, so each range runs one deck fewer.

Two fits needed guards. At fast_hot the tail diode's fit put the ibn_ota line at 1.18 mA, where the law is flat enough to match any 10 uA curve, so ota_t's tail never moved in the model and the release fit missed by 0.36. fitting.fit_diode_with_sink now refuses a sink above the largest drawn current, and the same fit gives 0.24 uA. The low-range tail diode's slope factor still comes out below one (0.69 at fast_hot), as before. The M4 mirror fit leaves out the first tenth of its draw, because in sleep the hold lags the ramp's start there, and M4's output conductance is now taken ahead of the supply ramps, because in sleep the lines were still settling from them.

**The sleep card.** succor_sl is characterised with awake, bias_hi and en1 to en3 low, on the low range's pass law (the pass deck holds only the cells of both ranges). The path deck draws 2 uA in sleep instead of 10 uA, because 10 uA on a 7.5 nA tail line ran ota_t's mirror far into strong inversion. In sleep ota_b answers the kick deck's fall only after about 1.1 us, a dead time that no single lag follows, so the kick deck runs 4 us and ota_b's lag is held at the M3B current's half time over ln 2 (1.56 us at tt) while the kick gain is fitted. That fit and the ota_t lag have a bound of 0.4 in sleep (0.15 awake) and come to 0.29 and 0.17 at tt, 0.35 and 0.12 at slow_cold and 0.27 and 0.23 at fast_hot. The sleep card's OTA timing is therefore the weakest part of the model.

Each figure from `signoff sim signoff/succor.toml model --corner C` on this revision, the transistor runs with the core extracted. The old model is that of ff6252f on the same cells, at tt.

| corner | undershoot, model / transistors | error | overshoot, model / transistors | sleep undershoot, model / transistors |
|---|---|---|---|---|
| tt, old model | 79.9 / 91.3 mV | 12.5 % | 116.8 / 121.3 mV | |
| tt | 79.4 / 91.3 mV | 12.9 % | 101.2 / 121.3 mV | 145.3 / 164.0 mV |
| slow_cold | 73.7 / 84.7 mV | 13.0 % | 92.3 / 98.2 mV | 130.7 / 146.4 mV |
| fast_hot | 88.2 / 97.7 mV | 9.7 % | 116.1 / 145.7 mV | 144.3 / 181.5 mV |

The bench took about 4 minutes at each corner, with the machine's load near 16. The undershoot error of 2.97 % in Kick ports, revision 5 was measured on the cells of 4fbe4a7. The holds on vcm_t and vcm_b that came with the sleep bias took the old model to 12.5 % before any change of ours, and the new equations leave it there. In the fitted card c_cm_t and c_cm_b are 4.7 and 2.6 pF. With both set to 0.1 pF in the same card (step deck of the tt run, by hand) the model gives 87.6 mV, so the common-mode holds account for the gap, while on the transistors they moved step_lo's undershoot by 0.01 mV (Sleep bias). We have not found why the model's common-mode node answers the holds and the cell does not.

The line steps at tt (VIN 1.5 to 1.95 V and back with 1 us edges, largest move of VOUT after each edge, in mV), from the same run and from `signoff sim signoff/succor.toml line --corner tt` on this revision:

| case | old model | model | transistors |
|---|---|---|---|
| high range, 0 mA, up / down | -77.0 / -68.5 | -73.3 / -52.6 | 72.5 / 62.5 |
| high range, 20 mA, up / down | -59.7 / -63.0 | -57.3 / -53.9 | 60.6 / 57.0 |
| low range, 0 mA, up / down | +92.8 / -112.8 | -84.4 / -78.6 | 77.5 / 93.9 |
| low range, 5 mA, up / down | -61.0 / -92.6 | -69.7 / -68.7 | 70.6 / 77.4 |

The line bench prints magnitudes only. In the model the largest move after a rise is the dip that follows once the release path fires, hence its sign. The model now comes within 7 mV of the transistors on every upward step. The downward steps are 3 to 15 mV small, the largest gap in the low range at no load. The sleep range's line steps (112.0 and 112.8 mV at no load on the transistors) are not yet recorded from the model.

The planted fault (tests/faults/comp_coupling.patch on a copy of f4db357) moves the model's undershoot from 79.4 to 251.2 mV against 241.9 mV on the transistors (3.8 %), and the sleep undershoot to 244.3 mV against 257.5 mV (`signoff sim signoff/succor.toml model --corner tt` on the patched copy). f4db357 left out the first 1 % of the mirror's ramp rather than 3 %, and an earlier copy that left out 10 % gave the same four figures to 0.1 mV.

## Range sequencer in the whole circuit

**Two steps in one clock through d_cosim.** The first ready_step run at tt raised bias_hi and en1 on the same clock edge, and every synchroniser passed hi one clock early. The pin bridges had a band between in_low and in_high (0.45 and 0.55 of the supply), which passes X to the Verilog side. When a time point fell inside the 1 ns clock edge, Icarus saw 0 to X and then X to 1, which are two rising edges. The bridges now have a single threshold at half the supply, and the same run moves one step a clock (bias_hi at 65 us, en1 at 67, en2 at 69, en3 at 71, ready at 73 after hi rises at 60 us). regulate with its 4 us clock had placed no time point inside an edge, so its figures did not change.

**ready came back during a caught hi pulse.** The logic bench drives hi pulses shorter than the synchroniser. When a clock caught one, ready fell and rose again with the pin while the pulse was still in the two flops, and a clock or two later a segment left with ready high. A user who had waited for ready could then load 20 mA while en3 dropped. ready now also needs both synchroniser flops to agree with the pin, and the reference model in rtl/rangectl_tb.sv has the same rule. The logic bench gives 0 failures in 9328 checks, and the planted fault ready_early.patch still gives 472.

**ready_step's dip at slow_cold was the deck's own start-up.** ready_step gave 126 mV at slow_cold, against 81 mV for the same step in step_hi. The deck drew its 0.1 mA preload as a fixed current, which held VOUT below ground while the supply started from 0 V, and at slow_cold VOUT then climbs at about 20 mV/us. It was still at 0.98 V when hi rose at 60 us and reached VREF only near 75 us. The climb had pulled hp_b about 70 mV above vcm_b when the load arrived at 73 us, so ota_b's dead band was that much wider. The last segment's strong switch was not the cause: it closed at 72.3 us, 1.3 us after en3 joined and 0.7 us before ready rose. The preload is now a 12 kOhm resistor (0.1 mA at 1.2 V), so the deck starts like the startup bench. With the same ready timing the first ramp then gave 80.0 mV, within 0.5 % of the same ramp repeated 55 us later, which ready_step now also runs for the row ready_step_match.

**ready waits a second clock.** Review finding R30 asked that ready rise one clock later, so that the last segment's strong switch has long closed when the load may arrive. rangectl now needs the range to hold for two clocks, so ready rises two clocks after the last step and a full change takes up to about 245 us at 32.768 kHz. In ready_step (2 us clock) ready rises 15 us after hi, and the ramp gave 89.4, 79.4 and 97.2 mV at tt, slow_cold and fast_hot, within 1 % of the settled repeat. With one clock (13 us) the same deck gave 89.2, 80.0 and 98.2 mV, so the second clock is margin at the fastest clock and not the cure for the old 126 mV, which came from the deck (above).

**ready pulsed for no time on a step of awake.** With the sleep range added, the single step between the low range and sleep came on the same clock edge on which the two flops that count ready's held clocks fell, and Icarus showed ready high for zero time. rangectl now clears those flops one clock earlier, as soon as a new request enters the first flop of a synchroniser, and the testbench (rtl/rangectl_tb.sv) fails any ready pulse shorter than 1 ns. The logic bench gives 0 failures in 44,610 checks and the reset test 0 unknown bit-cycles in 12,360 (`make logic` on the RTL of 6d9137b); ready_early.patch gives 832 failures.

**The sleep loop outlasts a clock.** The sleep loop needs about 30 us to recover from a bias step (review finding R34), while the sequencer accepts a clock from 2 us. rangectl therefore holds the code for AWAKE_HOLD clocks (16, which is 32 us at 2 us) after each step between the low range and sleep, either way, and ready rises AWAKE_HOLD + 1 clocks after such a step. Sleep to high with ready takes 23 to 24 clocks, 48 us at the 2 us clock of the wake bench (47.0 us at tt) and about 730 us at 32.768 kHz. A reset is not held: after a reset taken in sleep, awake can fall again 8 clocks later.

## Sleep bias

The bias cell takes a third range, sleep, through the pin `awake`, which is low only in sleep (bias_hi is then low too). The beta multiplier is now a quarter-current copy of the old 0.5 uA a branch core, and it runs in every range. It has a quarter of each side's width and four times the resistor, so pg and ng sit where the old core put them and a unit on pg still carries 31 nA. The common-mode branch (13 units, 0.4 uA) and each line's sleep group hang on pg, so no awake edge changes the current that sets vcm_t and vcm_b. The low- and high-range units sit on pg_awake, the diode of six copies of the core's right branch (nb and its resistor), which make up the rest of the old core's 1 uA. In sleep a drain switch takes the copies off pg_awake and a clamp holds pg_awake at vin, so every awake unit is off without a switch of its own. The copies take their gate from ng_awake, a copy of the core's left branch, so their switching charge stays out of the core.

Each line at tt, from `signoff sim signoff/succor.toml bias_sleep --corner tt` on the cells of 7ccfbbe (bias and hpf schematic, the drawn OTAs and dynbias extracted):

| line | sleep group | low-range group | high-range group | high / low / sleep (nA) |
|---|---|---|---|---|
| ibn_err | 1 unit on pg, always on | 9 units on pg_awake | 26 units | 1089 / 306 / 30.6 |
| ibp_err | 4 NMOS units on nref, always on | 1 unit, awake switch | 13 units | 560 / 157 / 16.0 |
| ibn_lv | two stacks of 3 units on pg, on in sleep | 3 units on pg_awake | 5 units | 243 / 91.7 / 23.0 |
| ibn_ota | a stack of 4 units on pg, on in sleep | 10 units on pg_awake | 6 units | 486 / 305 / 8.9 |
| ibp_ota | 2 NMOS units on nref, always on | 8 units, awake switch | 6 units | 498 / 312 / 8.1 |
| ibn_dyn | a stack of 8 units on pg, on in sleep | 3 units on pg_awake | 9 units | 363 / 91.6 / 4.7 |

The sink reference feeds nref from 16 units on pg_awake while awake and from 2 units on pg in sleep, so an NMOS unit on nref carries an eighth of 31 nA in sleep. err then runs at I = 4 x 30.6 nA = 0.12 uA with ibp_err at 0.52 of ibn_err. In the high and low ranges every line is within 0.6 % of the old cell at tt, slow_cold and fast_hot (largest 0.54 % at fast_hot), and vcm_t and vcm_b within 1.9 mV (a deck of the old and new cells side by side with bias_start's loads, operating points, schematic, not kept). The bias cell draws 0.77 uA in sleep at tt (0.60 at slow_cold, 1.01 at fast_hot), which counts the core, the sink reference, the common-mode branch and the PMOS lines.

**A switched resistor alone does not quarter the core.** With the core's resistor taken from 172 to 688 kOhm the core current fell by 4.49 at tt, 4.27 at slow_cold and 4.83 at fast_hot (the old cell alone, operating points, schematic, not kept), because the NMOS pair runs in moderate inversion at 0.5 uA. A common-mode branch whose mirror width awake switches by four would then move vcm_b by up to 9 % of 0.12 V and vcm_t by more. So the core that feeds the common-mode branch runs at one current in every range, and awake switches a separate branch.

**The quarter core needs the same current density, not the same W/L in stacks.** The first quarter core used a diode of four NMOS units in series. The lines of the awake branch then ran 6.7, 1.6 and 10.3 % high (tt, slow_cold, fast_hot) against the old cell, and 7.6, 5.3 and 9.6 % with the nb side stacked as well. Alone, and against the old core, the whole NMOS side at L = 16 ran 1.1, 1.7 and 0.8 % high, and a diode of w 1, l 8 with two old nb units ran 1.2, 1.4 and 0.5 % low (one deck of eight cores, operating points, schematic, not kept). The cell uses the second, whose nb units are the old units at their old density, and its resistor segments are 41.6 um long rather than 42, which puts the lines at -0.08, -0.30 and +0.54 % of the old cell.

**Copies of the diode missed by the drain voltage.** The awake branch first copied the core's diode (six units on ng with their drains at pg_awake). At slow_cold pg_awake sits near 0.46 V against 0.66 V on ng, and the lines ran from -1.2 % (slow_cold) to +1.4 % (fast_hot). Copies of the right branch, nb with a sixth of the core's resistor, have their drains at the level of pg, as nb does, and match within the 0.6 % above.

**The L = 16 core did not start in the iq bench.** With the whole NMOS side at L = 16 and 48 copies of nb on ng, ng carried 15 pF. `signoff sim signoff/succor.toml iq --corner tt` gave 0.11 uA in both ranges, because the start-up let go of sx before ng had come up and the core fell back to zero current. The w 1, l 8 core loads ng with about 1 pF, and the same run gives 39.86 and 14.45 uA.

**The awake switch kicked the core.** With the copies switched in their sources, waking moved ng by 125 mV and vcm_t by 121 mV at tt (bias_sleep). Switched in their drains, ng still moved 56 mV and vcm_t 8.6 mV, from the copies' gate charge. With the copies on ng_awake the core no longer sees the switch, and vcm_t moved 4.3 mV. ng_awake costs 0.125 uA while awake. `signoff sim signoff/succor.toml iq --corner tt` gives 39.86 and 14.45 uA against 39.77 and 14.34 uA on the cells of 92044d5, 0.2 and 0.8 % more.

**The quarter core settled slowly after power-up.** With the old 5 pF hold on pg, bias_start_fast was 11.9 us at tt. With 2.5 pF it was 7.0 us at tt but 10.1 us at slow_cold, where the awake inverters with 2 pF each held ng_awake down for several us. With 1 pF, as for bias_hi, slow_cold gives 8.7 us. A 1.25 pF hold on pg gave 13.2 us at slow_cold, and we have not traced why. The start-up also pulls pg_awake to vss with pg, and the clamp takes awake itself, so it lets go as vin comes up. bias_start on the cells of 7ccfbbe gives 7.0, 8.7 and 5.5 us for bias_start_fast at tt, slow_cold and fast_hot (4.6, 5.8 and 3.6 us on 92044d5), 0 us for bias_start_slow, and 1.089, 0.844 and 1.433 uA for bias_start_current.

**Each OTA's tail kicks its common-mode level.** On an awake edge each OTA's tail current changes about forty times and its tail node moves by about 130 mV, and the pair's gate capacitance moves vcm_t and vcm_b. With every sleep group left on (so that no switch on pg moved) vcm_b still moved 6.4 mV at fast_hot, and without holds vcm_t moved 9.3 mV. With 5 pF on vcm_t and 2.5 pF on vcm_b (both to vss) the largest move is 4.8 mV:

| corner | vcm_t, awake falls / rises | vcm_b, awake falls / rises |
|---|---|---|
| tt | 3.7 / 3.7 mV | 1.5 / 1.5 mV |
| slow_cold | 2.9 / 3.0 mV | 1.0 / 1.2 mV |
| fast_hot | 4.8 / 4.8 mV | 1.8 / 1.9 mV |

Each figure is the largest move from the level before the edge until 50 us after it (bias_sleep on the cells of 7ccfbbe). Half of the least dead band is about 6 mV.

**The sleep levels of the OTAs.** Each OTA's dead band comes from its mirror ratio, so it holds at the sleep tails. In sleep ota_t's dead band is 18.4, 15.5 and 22.8 mV and ota_b's 30.0, 27.3 and 32.2 mV at tt, slow_cold and fast_hot, with vbp 25 to 28 mV below vin and vbn 21 to 24 mV above vss at rest (bias_sleep). The sleep lines are a quarter unit for ibn_ota and ibp_ota (about 9 nA at tt, so about 45 nA in each OTA) and an eighth for ibn_dyn (4.7 nA, about 45 nA in dynbias). At half of the OTA lines (a copy of the run folders with ibn_ota on a stack of eight and one ibp_ota unit, not kept) both OTAs still rest with their dead bands (ota_t 19.0 and 25.7 mV, ota_b 27.8 and 31.0 mV at slow_cold and fast_hot), so the dead band sets no floor down to about 4 nA. But each tail then changes more on an awake edge, and vcm_t moved 6.0 mV at fast_hot against 4.8 mV, so the lines stay at a quarter unit.

**DC sweeps do not converge in sleep.** The first bias_sleep deck found the sleep dead bands with DC sweeps, as bias_start does. In sleep the high-range drains float between two off devices, every point took dynamic gmin stepping, and the slow_cold run did not finish. The deck now ramps each OTA's offset by 60 mV in 200 us in a transient that starts in sleep, which also shows that the core starts from the supply ramp with awake low (the sleep ibn_err line within 0.3 % between 95 and 145 us at every corner).

**The holds on vcm move the low-range transient.** The common-mode levels follow VOUT through the couplers' resistors, since their generators have a source impedance near that of the resistors (Model, above), and the holds take part of that away. `signoff sim signoff/succor.toml step_lo --corner tt` gives undershoot_lo 96.70 mV against 96.69 mV on 92044d5, but burst_lo 113.0 against 109.1 mV, overshoot_lo 103.6 against 107.0 mV, settle_lo 6.81 against 7.17 us and x_headroom_lo 180.1 against 185.4 mV. The same run on a copy without the two holds gives 96.71, 109.1, 107.0 mV, 7.17 us and 185.4 mV, the old figures. regulate gives an error of 4.12 mV and a range_glitch of 59.3 mV against 4.12 and 60.2 mV. Whether the transient path keeps the holds, or the OTA tails' kick on vcm is met another way, is still open.

## Sleep transient

The sleep range now runs ibn_ota at half a unit (about 16 nA, twice the old level) and ibn_dyn at a third of a unit (11.5 nA, 2.4 times; bias_sleep at tt gives 16.5 nA for ibn_ota), both on pg and switched in by awake_on as before. No other cell changed, so the high and low ranges are as they were. iq_sleep is 1.94 uA at tt against 1.79 uA before, which leaves 64 nA under the 2 uA row. The transient rows of sleep still miss at every corner (table below), and the rest of this section explains why the bias lines alone cannot close them.

**What sets the sleep edges.** We saved every node of the transient path in a copy of the run folder of `signoff sim signoff/succor.toml step_sl --corner tt` (extracted core, cells of ff6252f, not kept). To carry 0.5 mA, segment 0 needs about 245 mV more VSG than at 0.01 mA (vg fell from 1.257 to 1.011 V), and VOUT fell 165 mV before the gate got there. The Miller and coupling capacitors drag the gate down with VOUT, but dynbias adds nothing for the first 100 ns: the kick node must fall about 100 mV before Xcg, resting at twice a 4.7 nA line, carries enough to move MD3's diode node. vdyn was 0.555 V at 100 ns and 0.757 V at 150 ns, just after VOUT's least value. Once the gate has reached its new level, VOUT can only climb back as fast as the error stage recharges Cm + Cc (21.8 pF) at about I = 0.12 uA, about 8 mV/us. So VOUT was still 57 mV low when the load was released 5 us after the step, and the overshoot row measures from there (VOUT peaked at 1.338 V after both releases, 140 mV above its rest level). On the release, vbp only fell once the kicked tail line was 120 mV up, because the pull units rest at twice an 8.9 nA line, and M4B came on about 100 ns after the edge had ended.

**line_sleep is the same slow recovery.** On the rising supply at 0.5 mA (tt, the same kind of copy of the line run), the pass device's drain conductance lifted VOUT 33 mV in 0.5 us. ota_t fired, M4B stayed on for about 1.5 us while vbp came back at the sleep tail, and VOUT fell to 1.06 V. At 8 mV/us it was still 70 mV low when the supply fell 50 us later, and the fall took it to 0.93 V, 197 mV below the level before that edge.

**Attempt 1: each sleep line alone.** Each figure comes from such a copy, with only the bias cell's sleep group changed, at tt on the extracted core. iq is the supply current before the first step less the 10 uA load.

| sleep lines (ibn_dyn, ibn_ota, ibp_ota) | undershoot_sleep | overshoot_sleep (5 us / 50 us) | x_headroom_sleep | iq |
|---|---|---|---|---|
| 1/8, 1/4, 2 units (as built) | 165.3 mV | 200.0 / 162.4 mV | 51.9 mV | 1.80 uA |
| 1/2, 1/4, 2 units | 134.4 mV | 201.6 / 162.9 mV | 113.1 mV | 1.93 uA |
| 1/8, 1 unit, 2 units | 166.6 mV | 169.0 / 144.4 mV | 54.9 mV | 1.97 uA |
| 1/8, 1/4, 4 units | 165.3 mV | 196.8 / 162.7 mV | 39.9 mV | 1.86 uA |

ibn_dyn buys the undershoot and ibn_ota the overshoot, about 30 mV each for four times the line, while a larger ota_b tail buys nothing. ibn_ota at four times costs about 0.17 uA and ibn_dyn about 0.13 uA, so the two together would put iq_sleep near 2.1 uA.

**Attempt 2: both lines within the iq row.**

| sleep lines (ibn_dyn, ibn_ota, ibp_ota) | undershoot_sleep | overshoot_sleep (5 us / 50 us) | x_headroom_sleep | iq |
|---|---|---|---|---|
| 1/2, 1/2, 2 units | 134.4 mV | 187.7 / 153.8 mV | 113.1 mV | 1.98 uA |
| 1/3, 1/2, 2 units (kept) | 140.3 mV | 187.3 / 153.1 mV | 102.8 mV | 1.93 uA |

We kept a third of a unit on ibn_dyn rather than a half, because the half leaves under 20 nA of the iq row at tt and gains only 6 mV.

**Attempt 3: current from ota_b into ibn_ota.** With ibp_ota at one unit instead of two (about 20 nA less iq, to be spent on ibn_ota), the 5 us overshoot rose from 187.7 to 198.8 mV (1/2, 1/2, 1 unit). ota_b holds M3B on while VOUT recovers from the step, so a weaker ota_b leaves VOUT lower when the release comes. ibp_ota stays at two units.

**Figures on the extracted core.** Each from `signoff sim signoff/succor.toml BENCH --corner C` on the cells of this section (`--samples 40` for vout_err_sl), after `make gds rtl model`:

| row | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|
| undershoot_sleep | 140.3 mV | 129.4 mV | 159.6 mV | 120 |
| overshoot_sleep | 187.3 mV | 171.9 mV | 198.1 mV | 120 |
| x_headroom_sleep | 102.8 mV | 28.3 mV | 171.6 mV | 0 |
| line_sleep | 193.4 mV | 187.5 mV | 204.3 mV | 120 |
| sleep_glitch | 144.1 mV | 109.8 mV | 145.8 mV | 120 |
| wake | 91.6 mV | 131.4 mV | 98.2 mV | 180 |
| vcm_awake | 2.11 mV | 1.66 mV | 2.74 mV | 6 |
| pm_cg | 50.6 deg | 48.5 deg | 54.6 deg | 45 |
| pm_lv | 54.1 deg | 53.6 deg | 65.0 deg | 45 |
| vout_error_sleep (40 samples) | | 1.62 % | 1.99 % | 3 |
| iq_sleep | 1.936 uA | | | 2 |

Before this change the same runs gave undershoot_sleep 165.3 and 182.1 mV, overshoot_sleep 200.0 and 213.5 mV (tt and fast_hot), line_sleep 197.7 mV and sleep_glitch 143.4 mV (tt). The iq run also gives iq_hi 41.25 and iq_lo 14.80 uA at tt, as before, because every sleep group is off while awake. The larger sleep tails change less on an awake edge, so vcm_t and vcm_b move less than the 4.8 mV recorded in Sleep bias. `signoff sim signoff/succor.toml model --corner tt` still gives a model_agreement of 12.5 %.

**What is left.** The sleep lines cannot close these rows inside 2 uA. Each edge needs several uA of gate current within about 100 ns, and the dynbias and ota_t kicks start from rest currents of tens of nA, so they act only once VOUT has moved about 100 mV. The slow climb back after a step or a supply edge is set by I / (Cm + Cc), which no transient-path current changes. We see two ways forward. The first is a share of current that only sleep pays for, placed in the kicked devices themselves (Xcg's sinks and ota_t's pull units) rather than in the whole line, which needs an awake port on dynbias and ota_t. The second is to free iq elsewhere in sleep, where the common-mode branch (0.4 uA) is the largest item and could run at half the current with twice the string.
