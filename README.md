# succor-rail

succor-rail is a capacitor-less low-dropout regulator for a wearable biosignal chip. It makes a 1.2 V digital rail from a 1.5 to 1.95 V cell, with 100 pF on chip and no external capacitor, on SKY130 1.8 V devices from -20 to 85 C. The pin `hi` selects the load range: 0 to 20 mA (high) or 0 to 5 mA (low).

The regulator is a common-gate (flipped-follower) loop with hybrid dynamic biasing, after Chen, Tsai and Hung, "Fast Transient Low-Dropout Voltage Regulator With Hybrid Dynamic Biasing Technique for SoC Application" (IEEE Transactions on VLSI Systems, September 2013, Section II). VOUT sits on the source of the common-gate PMOS M1, and a linking-voltage op-amp (lvgc) holds a matched replica ML6 at VREF, so that VOUT equals VREF. A high-pass from VOUT feeds two small transient OTAs and a dynamic bias stage, which add gate drive to the pass device only while VOUT moves.

The datasheet for a designer who integrates the IP is doc/datasheet.md.

```
  vin ──┬──────────────┬───────────────────────┬─────────────────────────────┐
        │              │                       │                             │
 vref ─► lvgc ─► v1 ─ ML6 ─ vset    M4 (I) + M4B ◄── vbp ◄── ota_t ◄── hp_t ◄─┐
                                       │                                      │
           err: M1 (source vout, gate vset) ── x        vg ───────► pass ───► vout ──┬── 100 pF + load
                                       │               comp (29 pF vout to vg,      │
                                       │                     29 pF vout to x)       │
                                  M2 (gate vdyn) ◄── dynbias ◄── vbn                hpf
                                       │                          ▲                 │
                            M3 (2I) + M3B ◄──── vbn ◄── ota_b ◄── hp_b ◄───────────┘
                            minimum load 3I from vout
 hi, clk, rst_n ─► rangectl ─► bias_hi (bias), en1..en3 (pass), ready     bias ─► reference currents, vcm_t, vcm_b
```

## Results

Every figure below comes from `signoff run signoff/succor.toml` and `signoff run signoff/core.toml` in the CI run (`bash .ci/run` on a clean clone) of commit 06b6198, unless a line says otherwise. In the whole-circuit benches the drawn core (err, ota_t, ota_b and dynbias) is simulated from its extracted layout (capacitance only), and bias, lvgc, comp, pass and hpf from their schematics. signoff's table calls such a mixed netlist "on the schematic", because not every cell has a layout. Corners: tt (1.8 V, 27 C), slow_cold (ss, 1.5 V, -20 C, res and cap high), fast_hot (ff, 1.95 V, 85 C, res and cap low). regulate, startup, ready_step and iq run the sequencer rangectl in Icarus through ngspice's d_cosim. The other benches hold one range and drive bias_hi and en1 to en3 from one static source.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| undershoot_hi (0.1 to 20 mA, 200 ns), extracted core | at most 180 mV | 89.7 mV | 81.1 mV | 97.7 mV | met |
| undershoot_lo (0.05 to 5 mA, 200 ns), extracted core | at most 120 mV | 104.7 mV | 92.8 mV | 118.7 mV | met |
| undershoot_hi_stretch | at most 100 mV | 89.7 mV | 81.1 mV | 97.7 mV | stretch, met |
| iq_hi (no load), bound at tt | at most 60 uA | 39.7 uA | 30.4 uA | 52.6 uA | met |
| iq_lo (no load), bound at tt | at most 20 uA | 12.7 uA | 9.7 uA | 16.9 uA | met |
| pm_cg (least over loads, both ranges) | at least 45 deg | 51.3 deg | 50.5 deg | 56.3 deg | met |
| pm_lv (least over loads, both ranges) | at least 45 deg | 72.4 deg | 72.6 deg | 72.4 deg | met |
| dropout at 20 mA | at most 200 mV | | 84.8 mV | | met |
| vout_error, 40 mismatch samples, 1.5 V | at most 3 % | | 1.32 % (slow_cold sample 12) | | met |
| function_typical (regulate) | at most 36 mV | 20.7 mV | | | met |
| function_corners (regulate) | at most 36 mV | 20.7 mV | 24.0 mV | 32.0 mV | met |
| startup | at most 50 us | 12.1 us | 21.9 us | 6.4 us | met |
| burst_hi (project row) | at most 180 mV | 42.5 mV | 28.9 mV | 58.9 mV | met |
| burst_lo (project row) | at most 120 mV | 56.0 mV | 51.8 mV | 61.7 mV | met |
| x_headroom_hi (project row) | at least 0 mV | 349.2 mV | 239.2 mV | 452.1 mV | met |
| x_headroom_lo (project row) | at least 0 mV | 178.0 mV | 106.5 mV | 214.5 mV | met |
| bias_start_fast, 1 us ramp (project row) | at most 10 us | 4.6 us | 6.2 us | 3.5 us | met |
| bias_start_slow, 1 ms ramp (project row) | at most 10 us | 0.0 us | 0.0 us | 0.0 us | met |
| bias_start_current after the 1 ms ramp (project row) | at least 0.5 uA | 1.09 uA | 0.84 uA | 1.44 uA | met |
| range_glitch, through rangectl, with a reset pulse (project row) | at most 120 mV | 52.0 mV | 72.0 mV | 60.2 mV | met |
| ready_step, 20 mA as soon as ready allows (project row) | at most 180 mV | 88.9 mV | 126.1 mV | 97.0 mV | met |
| ready_fall, after the hi pin falls (project row) | at most 1000 ns | 2.06 ns | 2.22 ns | 2.01 ns | met |
| model_agreement, undershoot_hi's step, model against transistors | at most 25 % | 3.4 % | | | met |
| logic_bench, mismatches against the reference model | at most 0 | 0 of 9328 checks | | | met |
| logic_reset, unknown outputs after reset | at most 0 | 0 of 7105 bit-cycles | | | met |
| flow_violations, detailed route | at most 0 | 0 | | | met |
| flow_slack_slow, setup and hold, 5 % derate | at least 0 ns | 0.813 ns | | | met |
| flow_slack_fast, setup and hold, 5 % derate | at least 0 ns | 0.195 ns | | | met |

iq runs the whole IP and averages each range once the sequencer has finished its steps and the range has settled, so rangectl's output buffers and the segment drivers are in the figure. Icarus draws no supply current, so the sequencer's own share is not, and the flow's report_power estimate stands for it (11.2 nA at tt, tests/cases/flow_power.log). The specification binds iq at tt only. The project rows iq_hi_corners and iq_lo_corners hold the same limits at every corner, so that CI prints iq everywhere. The same bench on the schematic gives 39.7 uA and 12.7 uA at tt (doc/records.md), as the extracted core should, because a capacitance-only extraction does not move a DC current. A bias_start_slow of 0 us means that the ibn_err line was already within 5 % of its final value when the 1 ms ramp ended. The logic and flow rows are judged once, at tt, because they have no circuit corner: the logic bench runs Icarus, and the flow times its own slow and fast Liberty files (ss at 1.40 V and ff at 1.95 V, each at -40 and 100 C). Every row is met, so succor.toml ends in SIGNOFF PASS. signoff/pending holds only the project's own open items: the two crossings below, which miss, and the strong switch of the pass segments, whose RC at slow_cold reaches 12 ns against a 2 ns aim of the plan (doc/design_notes.md, Pass device). No row binds that aim; ready_step and range_glitch show the segments' joins as built.

Other figures printed by the same run:

| bench | figure | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| step_hi | overshoot on the 20 to 0.1 mA release | 347.3 mV | 281.6 mV | 377.4 mV |
| step_lo | overshoot on the 5 to 0.05 mA release | 283.4 mV | 253.0 mV | 309.9 mV |
| step_hi | settling to 6 mV after the step | 8.23 us | 8.39 us | 7.59 us |
| step_lo | settling to 6 mV after the step | 13.11 us | 12.43 us | 13.29 us |
| step_hi | vbn past 0.5 V after the step starts | 31.4 ns | 37.7 ns | 27.6 ns |
| step_lo | vbn past 0.5 V after the step starts | 47.6 ns | 55.0 ns | 45.0 ns |
| step_hi | peak boost current (a kit copy of M3B on vbn and x) | 24.4 uA | 43.9 uA | 17.4 uA |
| step_lo | peak boost current | 15.2 uA | 28.2 uA | 13.8 uA |
| step_hi | least x, peak vdyn | 249, 1208 mV | 171, 1154 mV | 359, 1308 mV |
| step_lo | least x, peak vdyn | 132, 988 mV | 74, 966 mV | 209, 1037 mV |
| step_hi | burst overshoot, apart from burst_hi | 348.0 mV | 282.4 mV | 378.0 mV |
| step_lo | burst overshoot, apart from burst_lo | 283.7 mV | 251.1 mV | 310.6 mV |
| regulate | VOUT's move after the 2 us reset pulse in the low range at 5 mA | 52.0 mV | 51.0 mV | 60.2 mV |
| regulate | worst VOUT move on a change to the low range at 5 mA | 29.1 mV | 53.1 mV | 27.4 mV |
| ready_step | ready's rise after hi rises (2 us clock) | 13.0 us | 13.0 us | 13.0 us |
| regulate | vbn, vbp at rest (vbp below vin) | 43, 51 mV | 43, 46 mV | 44, 58 mV |
| regulate | VOUT 18 us after a 5 to 0 mA low-range release, from VREF | 7.6 mV | 6.9 mV | 41.3 mV |
| startup | VOUT's climb rate after the 10 us ramp | 16.4 mV/us | 19.5 mV/us | 315.0 mV/us |
| bias_start | largest input that a range change puts on ota_t, ota_b, against its dead band | 11.7 of 16.2, 6.7 of 31.4 mV | 10.5 of 12.1, 0.9 of 25.6 mV | 13.7 of 20.5, 10.5 of 38.1 mV |
| dropout | headroom of M3 and ML5 at 1.38 V | | 120, 119 mV | |

Figures that read devices inside the drawn core (M1 against its replica, the boost rest currents, the headroom of ML7 and its cascode) and the common-gate loop with both OTA tails off come from schematic runs of `make records`, listed in doc/records.md. The crossings of the specification's ranges (slow and cold, fast and hot at 1.5 V, and passives against transistors) are run by `make crossings` outside CI and listed in doc/crossings.md. In that run (on the cells and benches of commit 57cfaa9, schematic) two rows miss: undershoot_lo at ff_hot_low (122.9 mV) and at ff_rc_high (122.6 mV), and function_corners at ff_rc_high (58.7 mV, 18 us after a low-range 0 to 5 mA step). Both stay on signoff/pending, with the attempts in doc/design_notes.md. range_glitch, ready_step and ready_fall are met at all four crossings (at worst 79.4 mV, 105.3 mV and 2.26 ns).

### Model

models/succor.va is a Verilog-A model of the whole regulator, compiled by OpenVAF (`make model`) and loaded by ngspice with `pre_osdi`. Its equations keep the nodes of the schematic that carry the transient (pass gate, Miller midpoint, x, v1, vdyn, both high-pass outputs and their common-mode levels, and the kicked mirror gates), and the model card `succor_hi` or `succor_lo` chooses the range. The bench `model` (models/characterise.py) characterises every block at its corner on the same netlist as the other benches (core extracted), fits the model's parameters, and runs the 0.1 to 20 mA step of step_hi on the model and on the transistors. In the CI run the model gives 86.7 mV against 89.7 mV on the transistors at tt, an error of 3.40 % against the 25 % row. The bench also runs that step's release (20 to 0.1 mA at 80 us, as in step_hi) and prints the overshoot from the model and from the transistors, unbound.

The same bench records, from the model and unbound, line steps (VIN 1.5 to 1.95 V and back with 1 us edges) and supply rejection from 100 Hz to 10 MHz. At tt in the high range the step up moves VOUT by 251 mV at 20 mA and 262 mV at no load, and the step back by -123 and -181 mV. The rejection at 20 mA is 34.6 dB at 100 Hz, 19.6 dB at 10 kHz and 2.6 dB at 100 kHz. `make model-records` runs longer sweeps at every corner into doc/model_records.md. The planted fault tests/faults/comp_coupling.patch (comp's coupling units wired as Miller units) is caught by undershoot_hi (192.1 to 253.6 mV in the CI run) and moves the model's undershoot from 86.7 to 224.2 mV at tt (`signoff sim` on a patched copy). The equations, the run that fits each parameter and a check of the records against the transistors are in doc/design_notes.md (Model).

### Drawn core

The four cells of the core (err, ota_t, ota_b, dynbias) are drawn by layout/core.py and signed off alone by `signoff run signoff/core.toml`, which passes in the same CI run: DRC is clean in the kit's KLayout deck and in Magic's full rules, every cell matches its schematic in LVS, and the planted layout fault (tests/faults/shared_well.patch, one n-well for each row instead of one for each group) is caught by LVS of err, which finds vout and v1 shorted. The row core_function runs benches/core.sp on the extracted cells (capacitance only), with VREF feeding v1 through 1 kOhm in place of lvgc, bench current sources at the bias cell's high-range levels, the OTA inputs held at vcm_t and vcm_b through resistors, the kick capacitors from VOUT, and the full 4.5 mm pass device with the 29 pF Miller and coupling capacitors and 100 pF of load.

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| core_function, worst of 0 and 20 mA, extracted | at most 36 mV | 4.14 mV | 4.42 mV | 4.22 mV |
| the same on the schematic (recorded, not judged) | | 4.09 mV | 4.35 mV | 4.04 mV |

The schematic figures come from `signoff sim signoff/core.toml core --corner CORNER --schematic` on the cells and bench of commit a302c4d, which have not changed since.

| cell | area (um2) | LVS | extracted wiring capacitance |
|---|---|---|---|
| err | 8036.2 | 41 devices and 11 ports match | 407 fF |
| ota_t | 922.0 | 19 devices and 6 ports match | 90 fF |
| ota_b | 741.0 | 14 devices and 7 ports match | 107 fF |
| dynbias | 492.8 | 22 devices and 6 ports match | 59 fF |

![drawn core](doc/core_layout.png)

Each cell is drawn as rows of devices, with a tap strip under every row and a channel of horizontal met2 tracks above it, one track for each net of the row. Every source, drain and gate contact rises on its own met1 strap to its net's track, and a net that appears in several channels is joined by a met3 column where its tracks overlap. The p rows sit in n-wells, one for each group of the placement, tied to that group's body net. M3 is interdigitated with ML7 and the ibn diode, and M1 and ML6 are each split in two and placed as a common centroid in three wells (M1, ML6 twice, M1), because M1's well is tied to vout and ML6's to v1. Each OTA pair is split into four units a side in a common-centroid row, and the mirror units sit side by side. Dummies close every matched row, with all their terminals on their group's body net (vss, vin, or vout in M1's wells), so LVS drops them.

The script reads every device's w, l and nf from cells/*.spice, so a resize needs only `make gds`. The placement in layout/core.py (PLACEMENT) names every instance by its name in the netlist, and a name listed k times is drawn as k parallel units. When an instance is added or renamed, its name must be put into its cell's PLACEMENT entry, and until it is the script stops and names what it misses.

## How it works

The error stage (cells/err.spice) is the heart of the loop. M3 sinks 2I from node x, M4 sources I into the pass gate, and the cascode M2 carries I from the gate to x, so M1 carries I. When VOUT falls, M1 starves, M2 takes the difference from the gate, and the pass device conducts more. I is 4.5 uA in the high range and 1 uA in the low range. M1 and ML6 are lvt devices in wells tied to their sources, sized for strong inversion, so that vset stays near 0.4 V and ML7 keeps its headroom at slow_cold.

At no load the pass device would carry only M1's current, and its gm would fall to two or three times that of M1, which costs most of the phase margin. A minimum load of 3I from VOUT (repeated units of the error-stage mirror) and a 29 pF Miller capacitor with 200 Ohm in series (cells/comp.spice) keep loop_cg above 50 degrees from no load to full load.

The transient path has two routes into the gate. The first has no dead band. A 29 pF coupling capacitor from VOUT into x (cells/comp.spice) draws C dVOUT/dt out of x as VOUT falls, and M2 takes that charge from the gate. Two small kick capacitors from VOUT (cells/hpf.spice) pull down the mirror gates of dynbias (1.8 pF) and ota_b (0.8 pF), so that vdyn rises with VOUT's fall and M2 can carry the coupling current without x falling into M3B's saturation voltage, and ota_b's output lets go sooner. The second route is the boost. Each transient OTA watches VOUT through its own high-pass (ota_t 2 pF and 520 kOhm, 153 kHz; ota_b 4 pF and 1.04 MOhm, 38 kHz, so that M3B stays on through a recovery of several us). Each OTA has a built-in offset (ota_b 2:1, ota_t 7:4 in its mirror), so its output rests at a rail and the boost devices are off with a dead band wider than 5 sigma of the OTA's offset. Each OTA output is a diode, and the boost devices mirror it: M3B at 25x and dynbias's MD4 at 1x for an undershoot, M4B at 20x for an overshoot. The boost current is therefore a bounded multiple of the OTA's output current, which keeps the boost loop from ringing. The kick capacitors carry no DC, so the rest currents stay as the mirrors set them.

The pass device (cells/pass.spice) is 4.5 mm of pfet_01v8 at L = 0.18 um in four segments. Segment 0 is always joined. Segments 1 to 3 join through a weak switch, and a strong switch closes about 1 us later through a local RC delay. They leave by opening both switches while a weak pull-up takes the gate to vin over about 1 us. pass.spice is written by cells/make_pass.py; edit the script, not the netlist.

The bias (cells/bias.spice) is a weak-inversion beta multiplier on res_high_po. A capacitor holds the start-up device on during the supply ramp, and an off NMOS leaks enough to keep the zero-current state from being a DC solution. The high-range units of each line mirror keep their gates on the core's pg or nref and are switched in their drains by bias_hi, through slow inverters, and 5 pF on pg and on nref hold the core through a range change. The bias also makes the two OTA common-mode levels, at 0.4 uA in both ranges.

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

Required tools: `signoff` (the project's sign-off command), ngspice 45 with the SKY130 kit under PDK_ROOT, Python 3 with numpy, scipy and pytest (the model's fits use scipy), the KLayout Python module at PYTHON_EXE (default /opt/eda/bin/python3) for the layout, Icarus Verilog 13 (iverilog, vvp, and ngspice's ivlng for d_cosim), OpenVAF for the model, OpenROAD, Yosys with read_slang and OpenROAD-flow-scripts at FLOW_HOME for the flow bench, and make. Only a `signoff` run whose last line is SIGNOFF PASS is signed off. In the CI run of 06b6198 both succor.toml and core.toml end in SIGNOFF PASS.

| command | what it does |
|---|---|
| `make` | the whole circuit at typical: regulate and step_hi through `signoff sim`, printing their figures |
| `make test` | what CI runs: pytest, then `signoff run` on each configuration in signoff/ |
| `signoff sim signoff/succor.toml BENCH --corner tt` | one bench at one corner while working (add `--schematic` for the schematic core) |
| `make gds` | draws the core into build/gds (every target that runs signoff does this first) |
| `signoff run signoff/core.toml` | DRC, LVS, extraction, core_function and the layout fault of the drawn core, in under a minute |
| `make records` | the schematic records into doc/records.md (about 5 minutes) |
| `make crossings` | every row at the four crossings into doc/crossings.md, outside CI (about 10 minutes on 8 cores) |
| `make layout-plot` | redraws doc/core_layout.png from build/gds |
| `make rtl` | compiles rangectl for d_cosim into build/rtl (every target that runs signoff does this first) |
| `make logic` | the logic bench into build/logic |
| `make flow` | rangectl through the OpenROAD flow into build/flow, then its route violations, slack and supply current (about a minute on 2 cores) |
| `make model` | compiles models/succor.va into build/model/succor.osdi (the bench `model` does this when the file is older than its source) |
| `make model-records` | the model's supply rejection and line steps over loads, supplies and corners into doc/model_records.md, in a virtual environment with scipy (about 3 minutes) |
| `make plots` | the datasheet's plots in doc/ from build/signoff/succor/spec, in a virtual environment with matplotlib |
| `bash .ci/run` | CI: installs pytest, numpy and scipy in a fresh virtual environment, then `make test` |
