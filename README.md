# succor-rail

succor-rail is a capacitor-less low-dropout regulator for a wearable biosignal chip. It makes a 1.2 V digital rail from a 1.5 to 1.95 V cell, with 100 pF on chip and no external capacitor, on SKY130 1.8 V devices from -20 to 85 C. The pin `hi` selects the load range: 0 to 20 mA (high) or 0 to 5 mA (low).

The regulator is a common-gate (flipped-follower) loop with hybrid dynamic biasing, after Chen, Tsai and Hung, "Fast Transient Low-Dropout Voltage Regulator With Hybrid Dynamic Biasing Technique for SoC Application" (IEEE Transactions on VLSI Systems, September 2013, Section II). VOUT sits on the source of the common-gate PMOS M1, and a linking-voltage op-amp (lvgc) holds a matched replica ML6 at VREF, so that VOUT equals VREF. A high-pass from VOUT feeds two small transient OTAs and a dynamic bias stage, which add gate drive to the pass device only while VOUT moves.

The datasheet for a designer who integrates the IP is doc/datasheet.md.

```
  vin ──┬──────────────┬───────────────────────┬─────────────────────────────┐
        │              │                       │                             │
 vref ─► lvgc ─► v1 ─ ML6 ─ vset    M4 (I), M4B→MS ◄ vbp ◄── ota_t ◄── hp_t ◄─┐
                                       │                                      │
           err: M1 (source vout, gate vset) ── x        vg ───────► pass ───► vout ──┬── 100 pF + load
                                       │               comp (9.1 pF vout to vg,     │
                                       │                     12.7 pF vout to x)     │
                                  M2 (gate vdyn) ◄── dynbias ◄── vbn                hpf
                                       │                          ▲                 │
                            M3 (2I) + M3B ◄──── vbn ◄── ota_b ◄── hp_b ◄───────────┘
                            minimum load 3I from vout;  hpf also kicks ota_t's mirror and tail from vout
 hi, clk, rst_n ─► rangectl ─► bias_hi (bias), en1..en3 (pass), ready     bias ─► reference currents, vcm_t, vcm_b
```

## Results

Every figure below comes from `signoff run signoff/succor.toml` and `signoff run signoff/core.toml` in the CI run (`bash .ci/run` on a clean clone) of commit 7787c37, unless a line says otherwise. In the whole-circuit benches the drawn core (err, ota_t, ota_b and dynbias) is simulated from its extracted layout (capacitance only), and bias, lvgc, comp, pass and hpf from their schematics. signoff's table calls such a mixed netlist "on the schematic", because not every cell has a layout. Corners: tt (1.8 V, 27 C), slow_cold (ss, 1.5 V, -20 C, res and cap high), fast_hot (ff, 1.95 V, 85 C, res and cap low). regulate, startup, ready_step and iq run the sequencer rangectl in Icarus through ngspice's d_cosim. The other benches hold one range and drive bias_hi and en1 to en3 from one static source.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| undershoot_hi (0.1 to 20 mA, 200 ns), extracted core | at most 180 mV | 94.6 mV | 85.9 mV | 102.6 mV | met |
| undershoot_lo (0.05 to 5 mA, 200 ns), extracted core | at most 120 mV | 96.7 mV | 90.6 mV | 106.8 mV | met |
| undershoot_hi_stretch | at most 100 mV | 94.6 mV | 85.9 mV | 102.6 mV | stretch, missed at fast_hot (pending) |
| iq_hi (no load), bound at tt | at most 60 uA | 39.8 uA | 30.5 uA | 52.6 uA | met |
| iq_lo (no load), bound at tt | at most 20 uA | 14.3 uA | 11.0 uA | 19.0 uA | met |
| pm_cg (least over loads, both ranges) | at least 45 deg | 50.8 deg | 51.7 deg | 51.7 deg | met |
| pm_lv (least over loads, both ranges) | at least 45 deg | 75.5 deg | 75.5 deg | 75.3 deg | met |
| dropout at 20 mA | at most 200 mV | | 88.7 mV | | met |
| vout_error, 40 mismatch samples, 1.5 V | at most 3 % | | 1.19 % (slow_cold sample 33) | | met |
| function_typical (regulate) | at most 36 mV | 4.1 mV | | | met |
| function_corners (regulate) | at most 36 mV | 4.1 mV | 6.2 mV | 9.0 mV | met |
| startup | at most 50 us | 12.4 us | 21.8 us | 7.7 us | met |
| model_agreement, undershoot_hi's step, model against transistors | at most 25 % | 9.1 % | | | met |
| overshoot_hi (20 to 0.1 mA release, 200 ns, project row) | at most 180 mV | 139.7 mV | 116.8 mV | 164.0 mV | met |
| overshoot_lo (5 to 0.05 mA release, 200 ns, project row) | at most 120 mV | 107.0 mV | 95.9 mV | 117.7 mV | met |
| settle_hi, later of both edges, to 12 mV (project row) | at most 4 us | 3.13 us | 2.61 us | 3.01 us | met |
| settle_lo, later of both edges, to 12 mV (project row) | at most 8 us | 7.17 us | 5.99 us | 6.73 us | met |
| line_hi, VIN 1.5 to 1.95 V and back in 1 us, 0 and 20 mA (project row) | at most 180 mV | 129.5 mV | 149.8 mV | 124.6 mV | met |
| line_lo, the same at 0 and 5 mA (project row) | at most 120 mV | 174.9 mV | 195.6 mV | 165.9 mV | missed (pending) |
| psrr_full_load, 100 kHz, high range, 20 mA (stretch project row) | at least 20 dB | 6.5 dB | 5.3 dB | 8.6 dB | stretch, missed (pending) |
| burst_hi (project row) | at most 180 mV | 92.3 mV | 86.1 mV | 96.7 mV | met |
| burst_lo (project row) | at most 120 mV | 109.1 mV | 105.2 mV | 116.5 mV | met |
| iq_hi_corners, iq_lo_corners (project rows) | at most 60, 20 uA | 39.8, 14.3 uA | 30.5, 11.0 uA | 52.6, 19.0 uA | met |
| x_headroom_hi (project row) | at least 0 mV | 376.3 mV | 215.5 mV | 502.1 mV | met |
| x_headroom_lo (project row) | at least 0 mV | 185.4 mV | 100.8 mV | 246.3 mV | met |
| bias_start_fast, 1 us ramp (project row) | at most 10 us | 4.6 us | 5.8 us | 3.6 us | met |
| bias_start_slow, 1 ms ramp (project row) | at most 10 us | 0.0 us | 0.0 us | 0.0 us | met |
| bias_start_current after the 1 ms ramp (project row) | at least 0.5 uA | 1.09 uA | 0.84 uA | 1.44 uA | met |
| range_glitch, through rangectl, with a reset pulse (project row) | at most 120 mV | 60.2 mV | 78.5 mV | 59.9 mV | met |
| ready_step, 20 mA as soon as ready allows (project row) | at most 180 mV | 96.1 mV | 85.9 mV | 104.7 mV | met |
| ready_step_match, against the same ramp with the range settled (project row) | at most 10 % | -0.01 % | 0.49 % | -0.03 % | met |
| ready_fall, after the hi pin falls (project row) | at most 1000 ns | 2.08 ns | 2.28 ns | 1.98 ns | met |
| logic_bench, mismatches against the reference model | at most 0 | 0 of 9328 checks | | | met |
| logic_reset, unknown outputs after reset | at most 0 | 0 of 7105 bit-cycles | | | met |
| flow_violations, detailed route | at most 0 | 0 | | | met |
| flow_slack_slow, setup and hold, 5 % derate | at least 0 ns | 0.834 ns | | | met |
| flow_slack_fast, setup and hold, 5 % derate | at least 0 ns | 0.202 ns | | | met |

succor.toml ends in SIGNOFF OPEN, not SIGNOFF PASS, because the project row line_lo misses at every corner. It stands on signoff/pending as succor:spec:line_lo with its best figure (165.9 mV at fast_hot) and four recorded attempts in doc/design_notes.md (Transient envelope), so signoff prints it as open rather than failed. Schematic runs there trace it to the kick capacitors of dynbias and ota_t, which hold PMOS mirror gates on vin to VOUT, so a supply step acts on the transient path like a move of VOUT. Every row of the specification and every other binding project row is met. The two stretch rows, undershoot_hi_stretch (102.6 mV at fast_hot against 100) and psrr_full_load (5.3 to 8.6 dB against 20), miss and are on signoff/pending too. core.toml ends in SIGNOFF PASS. The planted faults are caught in the same run: comp_coupling.patch by undershoot_hi (215.4 to 263.5 mV), replica_ratio.patch by vout_error (7.9 to 10.0 %), and ready_early.patch by logic_bench (449 mismatches).

iq runs the whole IP and averages each range once the sequencer has finished its steps and the range has settled, so rangectl's output buffers and the segment drivers are in the figure. Icarus draws no supply current, so the sequencer's own share is not, and the flow's report_power estimate stands for it (11.3 nA at tt in the same run). The specification binds iq at tt only. The project rows iq_hi_corners and iq_lo_corners hold the same limits at every corner, so that CI prints iq everywhere. The low range draws 1.6 uA more than in revision 3, because its err lines carry a quarter more current (ten ibn_err units instead of eight and five ibp_err units instead of four, so I is about 1.25 uA), for the gm of M1 on the low range's settling; the replica's current in doc/records.md went from 0.98 to 1.22 uA at tt. The same bench on the schematic gives 39.8 uA and 14.3 uA at tt (doc/records.md), as the extracted core should, because a capacitance-only extraction does not move a DC current. A bias_start_slow of 0 us means that the ibn_err line was already within 5 % of its final value when the 1 ms ramp ended. The logic and flow rows are judged once, at tt, because they have no circuit corner: the logic bench runs Icarus, and the flow times its own slow and fast Liberty files (ss at 1.40 V and ff at 1.95 V, each at -40 and 100 C).

signoff/pending holds every open item: line_lo and the two stretch rows above; the crossings' misses below; the strong switch of the pass segments, whose RC at slow_cold reaches 12 ns against a 2 ns aim of the plan (doc/design_notes.md, Pass device; no row binds that aim, and ready_step and range_glitch show the segments' joins as built); and the review findings R19 to R22 and R26 to R29, which belong to the sleep range, the on-chip reference and the drawn pass device, none of them built yet.

Other figures printed by the same run:

| bench | figure | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| step_hi | settling of the step up, of the release, to 12 mV | 3.13, 1.04 us | 2.61, 0.61 us | 3.01, 1.46 us |
| step_lo | settling of the step up, of the release, to 12 mV | 7.17, 0.65 us | 5.99, 2.35 us | 6.73, 0.53 us |
| step_hi | vbn past 0.5 V after the step starts | 33.0 ns | 39.9 ns | 26.3 ns |
| step_lo | vbn past 0.5 V after the step starts | 48.0 ns | 57.9 ns | 44.8 ns |
| step_hi | peak boost current (a kit copy of M3B on vbn and x) | 29.2 uA | 43.9 uA | 18.2 uA |
| step_lo | peak boost current | 11.9 uA | 23.7 uA | 11.3 uA |
| step_hi | least x, peak vdyn | 255, 1220 mV | 178, 1172 mV | 348, 1285 mV |
| step_lo | least x, peak vdyn | 143, 949 mV | 85, 948 mV | 221, 958 mV |
| step_hi | burst overshoot, apart from burst_hi | 139.7 mV | 116.8 mV | 164.0 mV |
| step_lo | burst overshoot, apart from burst_lo | 108.7 mV | 96.0 mV | 118.2 mV |
| line | high range, 0 mA: VOUT's move on the step up, down | 129.5, 119.3 mV | 141.6, 149.8 mV | 119.0, 111.0 mV |
| line | high range, 20 mA: up, down | 117.1, 120.1 mV | 125.3, 134.0 mV | 110.2, 124.6 mV |
| line | low range, 0 mA: up, down | 174.9, 162.3 mV | 184.3, 140.4 mV | 165.9, 143.2 mV |
| line | low range, 5 mA: up, down | 167.0, 143.9 mV | 171.6, 195.6 mV | 159.5, 131.9 mV |
| psrr | high range, 0 mA, at 1 kHz / 10 kHz / 100 kHz / 1 MHz | 35.5 / 29.6 / 5.5 / 2.3 dB | 35.8 / 28.6 / 4.1 / 2.6 dB | 35.9 / 31.2 / 7.7 / 2.1 dB |
| psrr | high range, 20 mA | 35.7 / 29.7 / 6.5 / 2.3 dB | 36.4 / 29.3 / 5.3 / 2.4 dB | 35.5 / 31.0 / 8.6 / 2.1 dB |
| psrr | low range, 0 mA | 38.7 / 23.0 / 3.1 / 14.0 dB | 38.8 / 21.7 / 2.9 / 16.1 dB | 39.3 / 24.9 / 3.3 / 11.4 dB |
| psrr | low range, 5 mA | 39.0 / 23.3 / 4.3 / 2.4 dB | 40.3 / 22.6 / 4.2 / 1.9 dB | 39.2 / 24.9 / 4.5 / 2.6 dB |
| loop_cg | crossover, high range, at 0 / 0.1 / 1 / 5 / 20 mA | 1.12 / 3.69 / 14.8 / 55.3 / 127 MHz | 0.96 / 3.66 / 17.3 / 64.4 / 130 MHz | 1.38 / 3.84 / 13.4 / 45.6 / 115 MHz |
| loop_cg | crossover, low range, at 0 / 0.05 / 1 / 5 mA | 0.32 / 1.50 / 17.5 / 58.8 MHz | 0.27 / 1.55 / 20.4 / 62.2 MHz | 0.38 / 1.50 / 14.7 / 52.3 MHz |
| loop_cg | margin at no load and full load, high; low | 69.4, 63.4; 66.1, 85.0 deg | 66.2, 61.2; 63.6, 83.5 deg | 70.9, 71.0; 68.2, 88.6 deg |
| regulate | VOUT's move after the 2 us reset pulse in the low range at 5 mA | 60.2 mV | 77.9 mV | 59.9 mV |
| regulate | worst VOUT move on a change to the low range at 5 mA | 59.3 mV | 78.5 mV | 58.4 mV |
| regulate | vbn's peak on the change to the low range at 5 mA | 98 mV | 692 mV | 71 mV |
| ready_step | ready's rise after hi rises (2 us clock) | 15.0 us | 15.0 us | 15.0 us |
| regulate | vbn, vbp at rest (vbp below vin) | 35, 51 mV | 31, 47 mV | 41, 58 mV |
| regulate | VOUT 18 us after a 5 to 0 mA low-range release, from VREF | 0.3 mV | 3.3 mV | 4.4 mV |
| startup | VOUT's climb rate after the 10 us ramp | 22.3 mV/us | 30.0 mV/us | 23.9 mV/us |
| bias_start | largest input that a range change puts on ota_t, ota_b, against its dead band | 11.1 of 16.2, 6.5 of 31.4 mV | 10.4 of 12.1, 0.8 of 25.6 mV | 12.8 of 20.5, 10.0 of 38.1 mV |
| dropout | headroom of M3 and ML5 at 1.38 V | | 120, 119 mV | |

At no load the rejection climbs again above about 1 MHz in both ranges, on the transistors and in the model (psrr.png), so the low range's no-load figure at 1 MHz is 14.0 dB at tt; at full load it stays near 2 dB up to 1 MHz.

Figures that read devices inside the drawn core (M1 against its replica, the boost rest currents, the headroom of ML7 and its cascode) and the common-gate loop with both OTA tails off come from schematic runs of `make records` on the cells of this commit, listed in doc/records.md. The crossings of the specification's ranges (slow and cold, fast and hot at 1.5 V, and passives against transistors) are run by `make crossings` outside CI and listed in doc/crossings.md, on the cells of commit a43f6bf, which are those of this commit (schematic). The rows that missed there in revision 3, undershoot_lo and function_corners, are met at all four crossings (at worst 113.9 mV and 9.6 mV), but undershoot_lo keeps less than 10 % of margin at ff_rc_high (113.9 mV) and ff_hot_low (111.9 mV). Four rows miss: overshoot_hi at ff_rc_high (183.5 mV against 180), settle_hi at ff_rc_high (4.59 us against 4), settle_lo at ff_rc_high (9.99 us) and ff_hot_low (8.43 us) against 8, and line_lo at every crossing (158.3 to 190.0 mV). Each is on signoff/pending (crossing_undershoot_lo_margin, crossing_overshoot_hi, crossing_settle, crossing_line_lo). burst_lo is met with little room at ff_hot_low (119.8 mV against 120). range_glitch, ready_step, ready_step_match and ready_fall are met at all four crossings (at worst 84.6 mV, 105.5 mV, 0.77 % and 2.29 ns).

### Model

models/succor.va is a Verilog-A model of the whole regulator, compiled by OpenVAF (`make model`) and loaded by ngspice with `pre_osdi`. Its equations keep the nodes of the schematic that carry the transient (pass gate, Miller midpoint, x, v1, vdyn, both high-pass outputs and their common-mode levels, the kicked mirror gates, ota_t's kicked tail reference and the pull-up node between M4B and MS), and the model card `succor_hi` or `succor_lo` chooses the range. The bench `model` (models/characterise.py) characterises every block at its corner on the same netlist as the other benches (core extracted), fits the model's parameters, and runs the 0.1 to 20 mA step of step_hi on the model and on the transistors. In the CI run the model gives 86.0 mV against 94.6 mV on the transistors at tt, an error of 9.11 % against the 25 % row (3.40 % in the CI run of 06b6198, before the loop and release changes of revision 4; no run has yet traced which change widened it). The bench also runs that step's release (20 to 0.1 mA at 80 us, as in step_hi) and prints the overshoot, unbound: 138.6 mV from the model against 140.4 mV from the transistors in the bench's own run.

The same bench records, from the model and unbound, line steps (VIN 1.5 to 1.95 V and back with 1 us edges) and supply rejection from 100 Hz to 10 MHz, which the benches line and psrr measure on the transistors:

| case at tt | model | transistors (line, psrr) |
|---|---|---|
| line step up, down, high range, 0 mA | +126.6, -117.6 mV | 129.5, 119.3 mV |
| line step up, down, high range, 20 mA | +118.7, -98.2 mV | 117.1, 120.1 mV |
| line step up, down, low range, 0 mA | +156.6, -138.8 mV | 174.9, 162.3 mV |
| line step up, down, low range, 5 mA | +141.9, -126.1 mV | 167.0, 143.9 mV |
| PSRR, high range, 20 mA, 1 kHz / 10 kHz / 100 kHz / 1 MHz | 34.6 / 31.1 / 7.7 / 2.3 dB | 35.7 / 29.7 / 6.5 / 2.3 dB |
| PSRR, low range, 5 mA, the same | 37.8 / 23.6 / 4.9 / 2.8 dB | 39.0 / 23.3 / 4.3 / 2.4 dB |

The model follows the high range's line steps within 3 mV except the step down at 20 mA (22 mV small), and the rejection within 1.4 dB, but gives the low range's line steps 10 to 15 % smaller than the transistors. `make model-records` runs longer sweeps at every corner into doc/model_records.md. The planted fault tests/faults/comp_coupling.patch (comp's coupling units wired as Miller units) is caught by undershoot_hi (215.4 to 263.5 mV in the CI run) and moves the model's undershoot from 86.0 to 209.5 mV at tt (`signoff sim signoff/succor.toml model --corner tt` on a copy of 7787c37 with the patch applied). The equations, the run that fits each parameter and a check of the records against the transistors are in doc/design_notes.md (Model).

### Drawn core

The four cells of the core (err, ota_t, ota_b, dynbias) are drawn by layout/core.py and signed off alone by `signoff run signoff/core.toml`, which passes in the same CI run: DRC is clean in the kit's KLayout deck and in Magic's full rules, every cell matches its schematic in LVS, and the planted layout fault (tests/faults/shared_well.patch, one n-well for each row instead of one for each group) is caught by LVS of err, which finds vout and v1 shorted. The row core_function runs benches/core.sp on the extracted cells (capacitance only), with VREF feeding v1 through 1 kOhm in place of lvgc, bench current sources at the bias cell's high-range levels, the OTA inputs held at vcm_t and vcm_b through resistors, the kick capacitors from VOUT (including the 3.6 pF and 5.4 pF release kicks into ota_t's mirror gate and tail line), and the full 4.5 mm pass device with 9.1 pF of Miller and 12.7 pF of coupling capacitance (ideal capacitors, no nulling resistor) and 100 pF of load.

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| core_function, worst of 0 and 20 mA, extracted | at most 36 mV | 4.14 mV | 4.43 mV | 4.38 mV |
| the same on the schematic (recorded, not judged) | | 4.09 mV | 4.35 mV | 4.20 mV |

The schematic figures come from `signoff sim signoff/core.toml core --corner CORNER --schematic` on the cells and bench of commit 7787c37.

| cell | area (um2) | LVS | extracted wiring capacitance |
|---|---|---|---|
| err | 9760.8 | 42 devices and 11 ports match | 639 fF |
| ota_t | 922.0 | 19 devices and 7 ports match | 90 fF |
| ota_b | 741.0 | 14 devices and 7 ports match | 107 fF |
| dynbias | 492.8 | 22 devices and 6 ports match | 59 fF |

![drawn core](doc/core_layout.png)

Each cell is drawn as rows of devices, with a tap strip under every row and a channel of horizontal met2 tracks above it, one track for each net of the row. Every source, drain and gate contact rises on its own met1 strap to its net's track, and a net that appears in several channels is joined by a met3 column where its tracks overlap. The p rows sit in n-wells, one for each group of the placement, tied to that group's body net. M3 is interdigitated with ML7 and the ibn diode, and M1 and ML6 are each split in two and placed as a common centroid in three wells (M1, ML6 twice, M1), because M1's well is tied to vout and ML6's to v1. Each OTA pair is split into four units a side in a common-centroid row, and the mirror units sit side by side. Dummies close every matched row, with all their terminals on their group's body net (vss, vin, or vout in M1's wells), so LVS drops them.

The script reads every device's w, l and nf from cells/*.spice, so a resize needs only `make gds`. The placement in layout/core.py (PLACEMENT) names every instance by its name in the netlist, and a name listed k times is drawn as k parallel units. When an instance is added or renamed, its name must be put into its cell's PLACEMENT entry, and until it is the script stops and names what it misses.

## How it works

The error stage (cells/err.spice) is the heart of the loop. M3 sinks 2I from node x, M4 sources I into the pass gate, and the cascode M2 carries I from the gate to x, so M1 carries I. When VOUT falls, M1 starves, M2 takes the difference from the gate, and the pass device conducts more. I is 4.5 uA in the high range and about 1.25 uA in the low range, where ten units of the low-range ibn_err line give M1 the gm that the low range's settling needs. M1 and ML6 are lvt devices in wells tied to their sources, sized for strong inversion, so that vset stays near 0.4 V and ML7 keeps its headroom at slow_cold.

At no load the pass device would carry only M1's current, and its gm would fall to two or three times that of M1, which costs most of the phase margin. A minimum load of 3I from VOUT (repeated units of the error-stage mirror) and a 9.1 pF Miller capacitor with 200 Ohm in series (cells/comp.spice) keep loop_cg above 50 degrees from no load to full load. loop_cg crosses over in the MHz, but VOUT's recovery after a step at light load, and the supply ripple that gets through, follow the slower regulation bandwidth gm(M1) / (2 pi (Cm + Cc)). So the Miller and coupling capacitors are as small as the margin and the undershoot allow: 9.1 and 12.7 pF, where revision 3 had 29 and 29 pF.

The transient path has two routes into the gate. The first has no dead band. A 12.7 pF coupling capacitor from VOUT into x (cells/comp.spice) draws C dVOUT/dt out of x as VOUT falls, and M2 takes that charge from the gate. Two small kick capacitors from VOUT (cells/hpf.spice) pull down the mirror gates of dynbias (1.8 pF) and ota_b (0.8 pF), so that vdyn rises with VOUT's fall and M2 can carry the coupling current without x falling into M3B's saturation voltage, and ota_b's output lets go sooner. The second route is the boost. Each transient OTA watches VOUT through its own high-pass (ota_t 2 pF and 520 kOhm, 153 kHz; ota_b 4 pF and 1.04 MOhm, 38 kHz, so that M3B stays on through a recovery of several us). Each OTA has a built-in offset (ota_b 2:1, ota_t 7:4 in its mirror), so its output rests at a rail and the boost devices are off with a dead band wider than 5 sigma of the OTA's offset. Each OTA output is a diode, and the boost devices mirror it: M3B at 25x and dynbias's MD4 at 1x for an undershoot, M4B at 160x for an overshoot. The boost current is therefore a bounded multiple of the OTA's output current, which keeps the boost loop from ringing. The kick capacitors carry no DC, so the rest currents stay as the mirrors set them.

A release is ended by turning the pass device off, not by draining VOUT. Two kicks from VOUT start ota_t with the edge rather than after its high-pass and dead band: 3.6 pF into its PMOS mirror gate, which turns its load off, and 5.4 pF into its tail line, which raises the tail from 2 uA to tens of uA while VOUT climbs. M4B does not drive the gate directly. It sources into MS, a diode-connected PMOS of 675 um from the pass gate (15 % of the pass width, 60 % of segment 0), so the pull-up can never exceed a fixed share of the pass current: it is strong while the pass device still carries the load and fades as the gate reaches the base-load level, so the gate is not wound past it and the next step finds the loop where it was (burst_hi, burst_lo). The kicks hold ota_t off on a rising supply, because its PMOS load then turns on harder, so the release path does nothing for a line step up.

The pass device (cells/pass.spice) is 4.5 mm of pfet_01v8 at L = 0.18 um in four segments. Segment 0 is always joined. Segments 1 to 3 join through a weak switch, and a strong switch closes about 1 us later through a local RC delay. They leave by opening both switches while a weak pull-up takes the gate to vin over about 1 us. pass.spice is written by cells/make_pass.py; edit the script, not the netlist.

The bias (cells/bias.spice) is a weak-inversion beta multiplier on res_high_po. A capacitor holds the start-up device on during the supply ramp, and an off NMOS leaks enough to keep the zero-current state from being a DC solution. The high-range units of each line mirror keep their gates on the core's pg or nref and are switched in their drains by bias_hi, through slow inverters, and 5 pF on pg and on nref hold the core through a range change. A 3 pF capacitor from the ibp_err line to vss holds M4's gate at its absolute level through a supply edge, so M4's current grows with VIN and pulls the pass gate up with the supply. The bias also makes the two OTA common-mode levels, at 0.4 uA in both ranges.

### Range changes

The range sequencer rtl/rangectl.sv runs in the vin domain from the always-on 32.768 kHz clock. `hi` passes two flops, and the range then moves one step a clock along a thermometer code. When `hi` falls, en3, en2 and en1 drop one clock apart and bias_hi drops last, and when it rises, bias_hi rises first and en1, en2 and en3 follow. So no clock joins or drops more than one pass segment, and a reversal part way turns back from the step reached. rst_n is asserted asynchronously and released through two flops, and reset selects the high range, which serves any load. A reset joins all three segments at once, but each still joins through its weak switch, so even a reset is a soft step.

`ready` is high only while the raw `hi` pin asks for the range that is in place, two clocks after its last step, and while no other request is in the synchroniser. It falls within a few ns of the `hi` edge, and a user who waits for `ready` never loads 20 mA while the low range is still in place. The last step comes five to six clocks after the `hi` edge and `ready` rises two clocks later, so a full change takes seven to eight clocks, at most about 245 us at 32.768 kHz. The benches run the clock faster (4 us in regulate, 2 us in ready_step, the least that the sequencer allows, because a clock must outlast the loop's recovery from one segment step and the 1 us join of a segment).

In the whole-circuit benches the cell `succor` (cells/ldo.spice) runs rangectl in Icarus through ngspice's d_cosim (build/rtl/rangectl_cosim.vvp, built by `make rtl`). Its pins come in through bridges with a single threshold at half the supply, and its outputs leave through two kit inverters from vin, so they reach the segments with real edges at vin level. The logic bench (benches/logic.py) runs a self-checking testbench against a reference model written apart from the RTL, through both directions, a reversal at every step, reset in every state and short `hi` pulses, and an Icarus reset test that counts every unknown output bit after reset. flow/run.sh takes rangectl through the stock OpenROAD flow on sky130hd with a 50 ns clock and a 5 % derate, and flow/report.py times the routed layout at each Liberty file in a session of its own.

## Layout of the repository

| path | contents |
|---|---|
| cells/ | one leaf cell a file, and ldo.spice with `ldo_open` (loop break points brought out), `ldo` and `succor` (with the sequencer) |
| layout/ | core.py, which draws err, ota_t, ota_b and dynbias into build/gds |
| benches/ | one ngspice deck a row, harness.spice (supply, reference and pin feeds), loopgain.py (Tian's method), logic.py (the logic bench) |
| signoff/ | succor.toml and core.toml, their locked limits files and the pending list |
| records/ | records.toml, the schematic-only records, and sim_table.py, which writes doc/records.md from their run folders |
| rtl/ | rangectl.sv, its d_cosim wrapper, and its testbench and reset test |
| models/ | succor.va (the Verilog-A model), characterise.py (the bench `model`), fitting.py (its fits and measurements) and records.py (`make model-records`) |
| flow/ | run.sh, config.mk and constraint.sdc, which take rangectl through the stock OpenROAD flow (ORFS) on sky130hd, and report.py with corner.tcl, drc.tcl and power.tcl, which check the final layout and estimate its supply current |
| crossings/ | crossings.toml, the rows at the crossings of the specification's ranges |
| tests/ | pytest tests of the measurement code, the layout script and the generated netlist; cases/ and faults/ |
| doc/ | datasheet.md, design_review.rst (review findings and their coverage), design_notes.md (failures met and their fixes), records.md and crossings.md (generated), model_records.md (generated), core_layout.png with its generator layout_plot.py, and the datasheet's plots with their generator plots.py |

## Running it

Required tools: `signoff` (the project's sign-off command), ngspice 45 with the SKY130 kit under PDK_ROOT, Python 3 with numpy, scipy and pytest (the model's fits use scipy), the KLayout Python module at PYTHON_EXE (default /opt/eda/bin/python3) for the layout, Icarus Verilog 13 (iverilog, vvp, and ngspice's ivlng for d_cosim), OpenVAF for the model, OpenROAD, Yosys with read_slang and OpenROAD-flow-scripts at FLOW_HOME for the flow bench, and make. Only a `signoff` run whose last line is SIGNOFF PASS is signed off. In the CI run of 7787c37 core.toml ends in SIGNOFF PASS, and succor.toml ends in SIGNOFF OPEN because line_lo misses and stands on signoff/pending, so the regulator as a whole is not signed off.

| command | what it does |
|---|---|
| `make` | the whole circuit at typical: regulate and step_hi through `signoff sim`, printing their figures |
| `make test` | what CI runs: pytest, then `signoff run` on each configuration in signoff/ |
| `signoff sim signoff/succor.toml BENCH --corner tt` | one bench at one corner while working (add `--schematic` for the schematic core) |
| `make gds` | draws the core into build/gds (every target that runs signoff does this first) |
| `signoff run signoff/core.toml` | DRC, LVS, extraction, core_function and the layout fault of the drawn core, in under a minute |
| `make records` | the schematic records into doc/records.md (about 2 minutes on 8 cores) |
| `make crossings` | every row at the four crossings into doc/crossings.md, outside CI (not timed on this revision; about 10 minutes on 8 cores before the line, psrr and settling rows were added) |
| `make layout-plot` | redraws doc/core_layout.png from build/gds |
| `make rtl` | compiles rangectl for d_cosim into build/rtl (every target that runs signoff does this first) |
| `make logic` | the logic bench into build/logic |
| `make flow` | rangectl through the OpenROAD flow into build/flow, then its route violations, slack and supply current (about a minute on 2 cores) |
| `make model` | compiles models/succor.va into build/model/succor.osdi (the bench `model` does this when the file is older than its source) |
| `make model-records` | the model's supply rejection and line steps over loads, supplies and corners into doc/model_records.md, in a virtual environment with scipy (about 5 minutes) |
| `make plots` | the datasheet's plots in doc/ from build/signoff/succor/spec, in a virtual environment with matplotlib |
| `bash .ci/run` | CI: installs pytest, numpy and scipy in a fresh virtual environment, then `make test` |
