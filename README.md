# succor-rail

succor-rail is a capacitor-less low-dropout regulator for a wearable biosignal chip. It makes a 1.2 V digital rail from a 1.5 to 1.95 V cell, with 100 pF on chip and no external capacitor, on SKY130 1.8 V devices from -20 to 85 C. The pin `hi` selects the load range: 0 to 20 mA (high) or 0 to 5 mA (low).

The regulator is a common-gate (flipped-follower) loop with hybrid dynamic biasing, after Chen, Tsai and Hung, "Fast Transient Low-Dropout Voltage Regulator With Hybrid Dynamic Biasing Technique for SoC Application" (IEEE Transactions on VLSI Systems, September 2013, Section II). VOUT sits on the source of the common-gate PMOS M1, and a linking-voltage op-amp (lvgc) holds a matched replica ML6 at VREF, so that VOUT equals VREF. A high-pass from VOUT feeds two small transient OTAs and a dynamic bias stage, which add gate drive to the pass device only while VOUT moves.

```
  vin ──┬──────────────┬───────────────────────┬─────────────────────────────┐
        │              │                       │                             │
 vref ─► lvgc ─► v1 ─ ML6 ─ vset    M4 (I) + M4B ◄── vbp ◄── ota_t ◄── hp_t ◄─┐
                                       │                                      │
           err: M1 (source vout, gate vset) ── x        vg ───────► pass ───► vout ──┬── 100 pF + load
                                       │               comp (29 pF, vout to vg)     │
                                  M2 (gate vdyn) ◄── dynbias ◄── vbn                hpf
                                       │                          ▲                 │
                            M3 (2I) + M3B ◄──── vbn ◄── ota_b ◄── hp_b ◄───────────┘
                            minimum load 3I from vout
 hi ─► bias_hi (bias), en1..en3 (pass segments)             bias ─► reference currents, vcm_t, vcm_b
```

## Results

Every figure in the tables below, up to the drawn core, comes from the schematic (the whole-circuit benches do not use the layout yet), simulated by `signoff run signoff/succor.toml` on the cells of commit 0a9672e, with `hi` driving bias_hi and en1 to en3 from one source. Corners: tt (1.8 V, 27 C), slow_cold (ss, 1.5 V, -20 C, res and cap high), fast_hot (ff, 1.95 V, 85 C, res and cap low).

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| undershoot_hi (0.1 to 20 mA, 200 ns) | at most 180 mV | 254.7 mV | 218.2 mV | 292.4 mV | missed, pending |
| undershoot_lo (0.05 to 5 mA, 200 ns) | at most 120 mV | 230.2 mV | 200.3 mV | 264.4 mV | missed, pending |
| undershoot_hi_stretch | at most 100 mV | 254.7 mV | 218.2 mV | 292.4 mV | stretch, missed |
| iq_hi (no load) | at most 60 uA | 38.6 uA | 29.7 uA (by hand) | 50.7 uA (by hand) | met at tt |
| iq_lo (no load) | at most 20 uA | 12.1 uA | 9.2 uA (by hand) | 15.9 uA (by hand) | met at tt |
| pm_cg (least over loads, both ranges) | at least 45 deg | 52.4 deg | 51.4 deg | 57.5 deg | met |
| pm_lv (least over loads, both ranges) | at least 45 deg | 72.3 deg | 72.6 deg | 72.3 deg | met |
| dropout at 20 mA | at most 200 mV | | 83.2 mV | | met |
| vout_error, 40 mismatch samples, 1.5 V | at most 3 % | | 2.24 % (worst sample) | | met |
| function_typical (regulate) | at most 36 mV | 8.3 mV | | | met |
| function_corners (regulate) | at most 36 mV | 8.3 mV | 13.4 mV | 6.4 mV | met |
| startup | at most 50 us | 3.7 us | 10.5 us | 0.5 us | met |
| burst_hi (project row) | at most 180 mV | 194.3 mV | 148.4 mV | 237.8 mV | missed, pending |
| burst_lo (project row) | at most 120 mV | 83.4 mV | 73.0 mV | 102.9 mV | met |

The iq rows are bound at tt only, so the slow_cold and fast_hot values were read from `signoff sim signoff/succor.toml iq --corner CORNER` by hand. The model, logic and flow rows have nothing built yet. Every row not met, and every part not yet built, is listed in signoff/pending.

Other figures of the same run, at tt:

| bench | figure | high range | low range |
|---|---|---|---|
| step_hi, step_lo | overshoot on the release | 364.8 mV | 289.3 mV |
| step_hi, step_lo | settling to 6 mV after the step | 4.3 us | 10.6 us |
| step_hi, step_lo | vbn past 0.5 V after the step starts | 30.4 ns | 57.0 ns |
| loop_cg | phase margin at no load | 76.5 deg | 69.4 deg |
| loop_cg | phase margin at full load | 52.4 deg (20 mA) | 83.7 deg (5 mA) |
| regulate | I(M1) / I at no load | 1.00 | 0.95 |
| regulate | VOUT move after a range change | 72.9 mV (low to high at 5 mA) | 12.3 mV (high to low at 0 mA) |
| dropout (slow_cold, 1.38 V) | headroom of ML7, its cascode, M3, ML5 | 47, 137, 46, 118 mV | |

### Drawn core

The four cells of the core (err, ota_t, ota_b, dynbias) are drawn by layout/core.py and signed off alone by `signoff run signoff/core.toml`. That run passes: DRC is clean in the kit's KLayout deck and in Magic's full rules, every cell matches its schematic in LVS, and the planted layout fault is caught. The row core_function runs benches/core.sp on the extracted cells (capacitance only), with VREF feeding v1 through 1 kOhm in place of lvgc, bench current sources at the bias cell's high-range levels, the OTA inputs held at vcm_t and vcm_b through resistors, and the full 4.5 mm pass device with 29 pF of Miller capacitance and 100 pF of load.

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| core_function, worst of 0 and 20 mA, extracted | at most 36 mV | 3.41 mV | 5.07 mV | 3.42 mV |
| the same on the schematic (recorded, not judged) | | 3.36 mV | 4.96 mV | 3.16 mV |

The schematic figures come from `signoff sim signoff/core.toml core --corner CORNER --schematic`.

| cell | area (um2) | devices matched |
|---|---|---|
| err | 3963.6 | 41 |
| ota_t | 922.0 | 19 |
| ota_b | 741.0 | 14 |
| dynbias | 390.9 | 14 |

![drawn core](doc/core_layout.png)

Each cell is drawn as rows of devices, with a tap strip under every row and a channel of horizontal met2 tracks above it, one track for each net of the row. Every source, drain and gate contact rises on its own met1 strap to its net's track, and a net that appears in several channels is joined by a met3 column where its tracks overlap. The p rows sit in n-wells, one for each group of the placement, tied to that group's body net. M3 is interdigitated with ML7 and the ibn diode, and M1 and ML6 are each split in two and placed as a common centroid in three wells (M1, ML6 twice, M1), because M1's well is tied to vout and ML6's to v1. Each OTA pair is split into four units a side in a common-centroid row, and the mirror units sit side by side. Dummies close every matched row, with all their terminals on their group's body net (vss, vin, or vout in M1's wells), so LVS drops them.

The script reads every device's w, l and nf from cells/*.spice, so a resize needs only `make gds`. The placement in layout/core.py (PLACEMENT) names every instance by its name in the netlist, and a name listed k times is drawn as k parallel units. When an instance is added or renamed, its name must be put into its cell's PLACEMENT entry, and until it is the script stops and names what it misses.

## How it works

The error stage (cells/err.spice) is the heart of the loop. M3 sinks 2I from node x, M4 sources I into the pass gate, and the cascode M2 carries I from the gate to x, so M1 carries I. When VOUT falls, M1 starves, M2 takes the difference from the gate, and the pass device conducts more. I is 4.5 uA in the high range and 1 uA in the low range. M1 and ML6 are lvt devices in wells tied to their sources, sized for strong inversion, so that vset stays near 0.4 V and ML7 keeps its headroom at slow_cold.

At no load the pass device would carry only M1's current, and its gm would fall to two or three times that of M1, which costs most of the phase margin. A minimum load of 3I from VOUT (repeated units of the error-stage mirror) and a 29 pF Miller capacitor with 200 Ohm in series (cells/comp.spice) keep loop_cg above 50 degrees from no load to full load.

The transient path starts at the high-pass (cells/hpf.spice, 2 pF and 520 kOhm, a 150 kHz corner). Each OTA has a built-in offset (ota_b 2:1, ota_t 7:4 in its mirror), so its output rests at a rail and the boost devices are off with a dead band wider than 5 sigma of the OTA's offset. Each OTA output is a diode, and the boost devices mirror it: M3B at 25x and dynbias's MD4 at 1x for an undershoot, M4B at 10x for an overshoot. The boost current is therefore a bounded multiple of the OTA's output current, which keeps the boost loop from ringing.

The pass device (cells/pass.spice) is 4.5 mm of pfet_01v8 at L = 0.18 um in four segments. Segment 0 is always joined. Segments 1 to 3 join through a weak switch, and a strong switch closes about 1 us later through a local RC delay. They leave by opening both switches while a weak pull-up takes the gate to vin over about 1 us. pass.spice is written by cells/make_pass.py; edit the script, not the netlist.

The bias (cells/bias.spice) is a weak-inversion beta multiplier on res_high_po. A capacitor holds the start-up device on during the supply ramp, and an off NMOS leaks enough to keep the zero-current state from being a DC solution. The line mirrors are switched at their gates by bias_hi, and the bias also makes the two OTA common-mode levels.

### Range changes

The sequencer rangectl is not built yet, so every bench drives bias_hi and en1 to en3 from one `hi` source through 1 kOhm with 1 ns edges. The pass segments still join and leave softly, as above. When rangectl is built, `ready` must be high only while the raw `hi` pin matches the fully reached range. Then `ready` falls combinationally with the `hi` edge, and a user who waits for `ready` never loads 20 mA while the low range is still in place.

## Layout of the repository

| path | contents |
|---|---|
| cells/ | one leaf cell a file, and ldo.spice with `ldo_open` (loop break points brought out) and `ldo` |
| layout/ | core.py, which draws err, ota_t, ota_b and dynbias into build/gds |
| benches/ | one ngspice deck a row, harness.spice (supply, reference and pin feeds) and loopgain.py (Tian's method) |
| signoff/ | succor.toml and core.toml, their locked limits files and the pending list |
| tests/ | pytest tests of the measurement code and of the generated netlist; cases/ and faults/ |
| doc/ | design_review.rst (review findings and their coverage), design_notes.md (failures met and their fixes), and core_layout.png with its generator layout_plot.py |

## Running it

Required tools: `signoff` (the project's sign-off command), ngspice 45 with the SKY130 kit under PDK_ROOT, Python 3 with numpy and pytest, the KLayout Python module at PYTHON_EXE (default /opt/eda/bin/python3) for the layout, and make. Only a `signoff` run whose last line is SIGNOFF PASS is signed off. The present verdict is SIGNOFF OPEN.

| command | what it does |
|---|---|
| `make` | the whole circuit at typical: regulate and step_hi through `signoff sim`, printing their figures |
| `make test` | what CI runs: pytest, then `signoff run` on each configuration in signoff/ |
| `signoff sim signoff/succor.toml BENCH --corner tt` | one bench at one corner while working |
| `make gds` | draws the core into build/gds (every target that runs signoff does this first) |
| `signoff run signoff/core.toml` | DRC, LVS, extraction, core_function and the layout fault of the drawn core, in under a minute |
| `make layout-plot` | redraws doc/core_layout.png from build/gds |
| `bash .ci/run` | CI: installs pytest and numpy in a fresh virtual environment, then `make test` |
