# succor-rail datasheet

succor-rail is a capacitor-less low-dropout regulator that makes a 1.2 V digital rail from a 1.5 to 1.95 V cell. It needs no external capacitor: the load is the 100 pF of the chip's own rail. The pin `hi` chooses the load range, 0 to 20 mA (high) or 0 to 5 mA (low), and the low range cuts the quiescent current to about a third. A high-pass from VOUT drives two small transient OTAs and a dynamic bias stage, which add gate drive to the pass device only while VOUT moves, so a 0.1 to 20 mA step in 200 ns dips VOUT by about 95 mV at a quiescent current of 40 uA (tt), and a release of the same step ends the overshoot by turning the pass device off. It is built on SKY130 1.8 V devices and works from -20 to 85 C.

Every figure on this page comes from the CI run (`bash .ci/run` on a clean clone) of commit 7787c37, unless the row says otherwise: `signoff run signoff/succor.toml` and `signoff run signoff/core.toml`, as copied from their spec/table.md and spec/values.csv, and the plots are drawn by `make plots` (doc/plots.py) from that run's folders. The source of each figure is marked: **X** is the whole circuit with the drawn core (err, ota_t, ota_b, dynbias) simulated from its extracted layout (capacitance only) and the other cells from their schematics, **S** is the schematic alone, **M** is the Verilog-A model with parameters fitted at the same corner. Corners: tt (1.8 V, 27 C), slow_cold (ss, 1.5 V, -20 C, resistors and capacitors high) and fast_hot (ff, 1.95 V, 85 C, resistors and capacitors low). Min and max are over the three corners, and typ is tt.

## Block diagram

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
 hi, clk, rst_n ─► rangectl ─► bias_hi (bias), en1..en3 (pass segments), ready
```

## Pins

The top level is `succor` in cells/ldo.spice.

| pin | direction | level | function |
|---|---|---|---|
| vin | supply | 1.5 to 1.95 V | cell supply; every block and the sequencer run from it |
| vss | supply | 0 V | ground |
| vout | output | 1.2 V | regulated rail, 100 pF on chip, no external capacitor |
| vref | input | 1.2 V | reference; the benches drive it through 10 kOhm with 0.2 pF |
| hi | input | vin logic | 1 selects the high range (0 to 20 mA), 0 the low range (0 to 5 mA) |
| clk | input | vin logic | the always-on 32.768 kHz clock of the sequencer |
| rst_n | input | vin logic | asserted low asynchronously, released synchronously; reset selects the high range |
| ready | output | vin logic | high only while the range asked for by `hi` is fully in place |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VIN | 1.5 | 1.8 | 1.95 | V |
| temperature | -20 | 27 | 85 | C |
| load current, high range | 0 | | 20 | mA |
| load current, low range | 0 | | 5 | mA |
| load edge | 200 | | | ns |
| capacitance on VOUT (on chip) | | 100 | | pF |
| VREF | | 1.2 | | V |
| clk period | 2 | 30.5 | | us |

A load above 5 mA in the low range is outside these conditions. VOUT then falls toward the limit of the one pass segment left, and recovers when the load or the range returns.

## Electrical characteristics

VIN at each corner's supply, 100 pF on VOUT, VREF 1.2 V, unless the conditions say otherwise.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| VOUT error, DC | high range, 0 to 20 mA, VIN 1.5 V, slow_cold, 40 mismatch samples, no trim | | | 1.19 | % | X |
| VOUT error, settled | power-up, load steps and range changes (regulate), worst window | 4.1 | 4.1 | 9.0 | mV | X |
| \|VOUT - VREF\| at 20 mA | high range, last 2 us before the next load step (regulate) | 2.5 | 4.1 | 9.0 | mV | X |
| \|VOUT - VREF\| at 5 mA | low range, the same | 2.1 | 2.1 | 7.2 | mV | X |
| dropout | 20 mA, VOUT 1 % below its value at 1.8 V, slow_cold | | | 88.7 | mV | X |
| undershoot, high range | 0.1 to 20 mA in 200 ns | 85.9 | 94.6 | 102.6 | mV | X |
| undershoot, low range | 0.05 to 5 mA in 200 ns | 90.6 | 96.7 | 106.8 | mV | X |
| overshoot, high range | 20 to 0.1 mA in 200 ns | 116.8 | 139.7 | 164.0 | mV | X |
| overshoot, low range | 5 to 0.05 mA in 200 ns | 95.9 | 107.0 | 117.7 | mV | X |
| settling to within 12 mV, high range, step up | 0.1 to 20 mA, from the edge's end | 2.61 | 3.13 | 3.13 | us | X |
| settling to within 12 mV, high range, release | 20 to 0.1 mA | 0.61 | 1.04 | 1.46 | us | X |
| settling to within 12 mV, low range, step up | 0.05 to 5 mA | 5.99 | 7.17 | 7.17 | us | X |
| settling to within 12 mV, low range, release | 5 to 0.05 mA | 0.53 | 0.65 | 2.35 | us | X |
| undershoot of a burst, high range | 20-0.1-20 mA, gaps 20 ns to 2 us, from the settled VOUT | 86.1 | 92.3 | 96.7 | mV | X |
| undershoot of a burst, low range | 5-0.05-5 mA, gaps 20 ns to 2 us | 105.2 | 109.1 | 116.5 | mV | X |
| line step, high range, 0 mA | VIN 1.5 to 1.95 V and back, 1 us edges, largest move up / down | 119.0 / 111.0 | 129.5 / 119.3 | 141.6 / 149.8 | mV | X |
| line step, high range, 20 mA | the same | 110.2 / 120.1 | 117.1 / 120.1 | 125.3 / 134.0 | mV | X |
| line step, low range, 0 mA | the same | 165.9 / 140.4 | 174.9 / 162.3 | 184.3 / 162.3 | mV | X |
| line step, low range, 5 mA | the same | 159.5 / 131.9 | 167.0 / 143.9 | 171.6 / 195.6 | mV | X |
| PSRR, high range, 20 mA | 1 kHz / 10 kHz / 100 kHz / 1 MHz, VIN at the corner's supply | | 35.7 / 29.7 / 6.5 / 2.3 | | dB | X |
| PSRR, high range, 20 mA, at 100 kHz | the same | 5.3 | 6.5 | 8.6 | dB | X |
| PSRR, high range, 0 mA | 1 kHz / 10 kHz / 100 kHz / 1 MHz | | 35.5 / 29.6 / 5.5 / 2.3 | | dB | X |
| PSRR, low range, 5 mA | the same | | 39.0 / 23.3 / 4.3 / 2.4 | | dB | X |
| PSRR, low range, 0 mA | the same | | 38.7 / 23.0 / 3.1 / 14.0 | | dB | X |
| quiescent current, high range | no load, mean of a settled transient | 30.5 | 39.8 | 52.6 | uA | X |
| quiescent current, low range | no load | 11.0 | 14.3 | 19.0 | uA | X |
| sequencer supply current | 32.768 kHz, static pins, tt Liberty at 1.8 V, routed layout | | 11.3 | | nA | OpenSTA estimate |
| phase margin, common-gate loop | least over 0 to 20 mA (high) and 0 to 5 mA (low) | 50.8 | 50.8 | 51.7 | deg | X |
| crossover, common-gate loop | no load, high / low range | 0.96 / 0.27 | 1.12 / 0.32 | 1.38 / 0.38 | MHz | X |
| phase margin, linking-voltage loop | least over the same loads | 75.3 | 75.5 | 75.5 | deg | X |
| start-up time | VIN ramped from 0 in 10 us, no load, to within 3 % of VREF | 7.7 | 12.4 | 21.8 | us | X |
| VOUT move on a range change or reset | 0 and 5 mA, both ways, 4 us clock, and a 2 us reset pulse at 5 mA | 59.9 | 60.2 | 78.5 | mV | X |
| undershoot, 20 mA as soon as ready | hi rises at 0.1 mA, 2 us clock, 0.1 to 20 mA in 200 ns | 85.9 | 96.1 | 104.7 | mV | X |
| ready's fall after hi falls | | 1.98 | 2.08 | 2.28 | ns | X |
| model against transistors, undershoot | high range, 0.1 to 20 mA, tt | | 9.1 | | % | M and X |
| model, overshoot | high range, 20 to 0.1 mA, tt (transistors 140.4 mV in the same bench) | | 138.6 | | mV | M |
| model, line step, high range, 20 mA | VIN 1.5 to 1.95 V and back, 1 us edges, tt | | +118.7 / -98.2 | | mV | M |
| model, line step, high range, 0 mA | the same | | +126.6 / -117.6 | | mV | M |
| model, line step, low range, 5 mA | the same | | +141.9 / -126.1 | | mV | M |
| model, line step, low range, 0 mA | the same | | +156.6 / -138.8 | | mV | M |
| model, PSRR, high range, 20 mA | 1 kHz / 10 kHz / 100 kHz / 1 MHz, VIN 1.8 V, tt | | 34.6 / 31.1 / 7.7 / 2.3 | | dB | M |
| model, PSRR, low range, 5 mA | the same | | 37.8 / 23.6 / 4.9 / 2.8 | | dB | M |

The quiescent current is bound at tt by the specification (60 uA high, 20 uA low). It is measured on the whole IP with the sequencer running, once its steps are done and the range has settled, so rangectl's output buffers and the pass segments' drivers are in it. The sequencer runs in Icarus there and draws no current, so its own share is not in the simulated figure. The flow's estimate from the routed layout (the sequencer supply current row) stands for it.

## Plots

Load steps at every corner (X), from the runs of step_hi and step_lo: the step up (top) and the release (bottom) in both ranges. Each edge starts at 0 us and takes 200 ns.

![load steps](step_response.png)

Loop gain of the common-gate loop (broken at the pass gate) and of the linking-voltage loop (broken at the lvgc input), at no load and full load in both ranges, tt (X), from the runs of loop_cg and loop_lv.

![loop gain](loop_gain.png)

Supply rejection at tt from the psrr bench on the transistors (X, solid) and from the model (M, dashed, from the model bench's run), at no load and full load in both ranges. The rejection falls to a few dB near 100 kHz, because the regulation's bandwidth, gm(M1) / (2 pi (Cm + Cc)), lies near there, although loop_cg itself crosses over in the MHz. Supply noise above about 10 kHz reaches VOUT with less than 30 dB of rejection, and at 100 kHz with less than 10 dB. At no load the rejection rises again above about 1 MHz.

![PSRR](psrr.png)

VIN steps from 1.5 to 1.95 V and back with 1 us edges at tt, in both ranges at no load and full load: on the transistors from the line bench (X, left; up at 10 us, down at 30 us) and from the model (M, right; up at 20 us, down at 60 us).

![line steps](line_transient.png)

## Range changes

A change of range is asked for on `hi` and carried out by rangectl one step a clock. `hi` passes two flops. When it falls, en3, en2 and en1 drop one clock apart and bias_hi drops last; when it rises, bias_hi rises first and en1, en2 and en3 follow. A segment joins the pass gate through a weak switch over about 1 us before its strong switch closes, and leaves through a weak pull-up over about 1 us. A reversal part way turns back from the step reached.

| event | clocks after the `hi` edge | at 32.768 kHz |
|---|---|---|
| `ready` falls | a few ns after the pin (2.1 ns at tt) | |
| `hi` through the synchroniser | 1 to 2 | 31 to 61 us |
| first step (en3 off, or bias_hi on) | 2 to 3 | 61 to 92 us |
| last step | 5 to 6 | 153 to 183 us |
| `ready` rises | 7 to 8 | 214 to 244 us |

`ready` is high only while `hi` asks for the range in place, two clocks after its last step, and while no other request is in the synchroniser. Wait for it before loading more than 5 mA after raising `hi`. With the fastest clock that the sequencer allows (2 us), ready rises 15 us after `hi`, and the table above gives the dip of a 0.1 to 20 mA step at that moment. The clock period must exceed the loop's recovery from one segment step, about 2 us.

rst_n is asserted asynchronously and released through two flops. Reset selects the high range, which serves any load, so all three segments join at once, each still through its weak switch. A 2 us reset pulse in the low range at 5 mA moved VOUT by 60.2 mV at tt (77.9 mV at worst, slow_cold). After the release the sequencer walks back to the range that `hi` asks for.

## Model

models/succor.va is the regulator as its equations in Verilog-A, for simulating a chip with the regulator in place of its transistors. It is continuous-time, and runs in DC, AC and transient analyses. Its ports are vin, vout, vref and vss, and the range is chosen by the model card: `succor_hi` joins four pass segments and `succor_lo` one. It keeps the nodes that carry the transient (pass gate, Miller midpoint, x, v1, vdyn, the high-pass outputs and their common-mode levels, the kicked mirror gates, ota_t's kicked tail reference and the pull-up node between M4B and MS), and every device is a current between them: the pass device as an EKV law with its gate capacitance, M1 measured against its replica, M2 as a cascode on vdyn, M3, M4 and the minimum load with their supply slopes, each transient OTA as a pair into a ratioed mirror with its dead band, limit and lag, the release pull-up M4B through MS as the pass law at a share of one segment, dynbias, and lvgc as a single-pole gain with its supply path.

The cards come from the bench `model` (models/characterise.py), which characterises every block at one corner on the extracted core, fits each parameter from one of its runs (with numpy and scipy), and writes succor_models.spice into its run folder. To use the model:

```
make model                                   # build/model/succor.osdi
signoff sim signoff/succor.toml model --corner tt --out build/model_tt
```

then, in a deck, include build/model_tt/spec/model/tt/succor_models.spice, load the model with `pre_osdi build/model/succor.osdi` in the control block, and instantiate it as `nreg vin vout vref 0 succor_hi`. A range change is a change of card between runs; the model has no sequencer.

On the 0.1 to 20 mA step the model dips 86.0 mV against 94.6 mV on the transistors at tt (9.1 %, against the 25 % row), and doc/model_records.md (`make model-records` on the cells of 7787c37) gives 11.5 % at slow_cold and 5.1 % at fast_hot. On the release of the same step it overshoots 138.6 mV against 140.4 mV on the transistors at tt; doc/design_notes.md (Model) gives 12 % low at fast_hot. Its line steps follow the transistors within 3 mV in the high range, except the step down at 20 mA (22 mV small), and are 10 to 15 % small in the low range; its supply rejection is within 1.4 dB of the psrr bench at 1 kHz to 1 MHz (the electrical characteristics above, and psrr.png and line_transient.png). With comp's coupling units wired as Miller units (tests/faults/comp_coupling.patch on a copy of 7787c37) the model dips 209.5 mV against 237.7 mV on the transistors at tt, so it follows that slip within 12 %. It does not follow a loop that has lost its margin: on the cells of revision 3, with comp's nulling resistor ten times too large, the transistors dipped 142 mV and the model 87 mV (doc/design_notes.md, Model). Its undershoot holds while loop_cg and loop_lv keep their margin on the transistors.

## Layout

The drawn core is the four leaf cells err, ota_t, ota_b and dynbias, drawn by layout/core.py into build/gds and signed off alone by `signoff run signoff/core.toml` in the same CI run: DRC clean in the kit's KLayout deck and in Magic's full rules, and LVS matched.

| cell | area (um2) | LVS | extracted wiring capacitance | ports |
|---|---|---|---|---|
| err | 9760.8 | 42 devices and 11 ports match | 639 fF | vin vout vg x v1 vdyn vbn vbp ibn ibp vss |
| ota_t | 922.0 | 19 devices and 7 ports match | 90 fF | vin inp inn out kick ibn vss |
| ota_b | 741.0 | 14 devices and 7 ports match | 107 fF | vin inp inn out kick ibp vss |
| dynbias | 492.8 | 22 devices and 6 ports match | 59 fF | vin vop vdyn kick ibn vss |

Each port is a met2 pin with its label on the first routing track of its net. The core's own function on the extracted cells (core_function, VOUT error at 0 and 20 mA) is 4.14 / 4.43 / 4.38 mV at tt / slow_cold / fast_hot, against 36 mV. err grew from 8036 to 9761 um2 with MS, the 675 um release device, drawn as three units.

![drawn core](core_layout.png)

The range sequencer goes through the stock OpenROAD flow on sky130hd (flow/run.sh) into a 60 by 60 um die: 0 detailed-route violations, and a worst slack of 0.834 ns at the slow Liberty files (ss, 1.40 V) and 0.202 ns at the fast ones (ff, 1.95 V), with a 50 ns clock and a 5 % derate. The pass device, comp, hpf, lvgc and bias are not drawn. Their sizes are in cells/*.spice, and the whole-circuit benches simulate them from their schematics with estimated wire loads.

## Open rows

Every row of the specification is met in the CI run. core.toml ends in SIGNOFF PASS. succor.toml ends in SIGNOFF OPEN, because the project row line_lo misses at every corner and stands on signoff/pending, so the regulator is not signed off. signoff/pending holds these items:

| item | best figure | against | why it stays open |
|---|---|---|---|
| line_lo (project row), every corner, extracted core | 165.9 mV at fast_hot; 195.6 mV at slow_cold (5 mA, VIN falling) | 120 mV | four recorded attempts (a hold capacitor of 1 to 4 pF on the ibp_err line, 3 pF kept; the dynbias kick removed; 5.4 or 10.8 pF from vin into x; a common-gate dynbias kick, which met it at tt and slow_cold on the schematic but raised undershoot_lo to 126.6 mV at fast_hot) did not reach it; schematic runs show that the dynbias and ota_t mirror kick capacitors, which hold PMOS gates on vin to VOUT, cause most of it |
| undershoot_hi_stretch (stretch row) | 102.6 mV at fast_hot | 100 mV | the binding row keeps 43 % of margin; the faster loop and the release path cost 5 mV at fast_hot |
| psrr_full_load (stretch row) | 8.6 dB at fast_hot, 5.3 dB at slow_cold | 20 dB at 100 kHz | the regulation's bandwidth is still near 100 kHz; 20 dB needs it near 1 MHz |
| undershoot_lo's margin at the crossings ff_rc_high and ff_hot_low | 113.9 and 111.9 mV (schematic, `make crossings`), met | 108 mV, 10 % under the 120 mV limit | fast devices at 85 C and 1.5 V, outside the three corners; no attempt aimed at these crossings yet |
| overshoot_hi at the crossing ff_rc_high | 183.5 mV (schematic) | 180 mV | the high-pass and kick capacitors are slowest there; no attempt aimed at it yet |
| settle_hi and settle_lo at the crossings | 4.59 us (high, ff_rc_high); 9.99 us (ff_rc_high) and 8.43 us (ff_hot_low) (low) | 4 and 8 us | each on the step up, where the recovery runs at (Cm + Cc) / gm(M1) with the capacitors high |
| line_lo at the crossings | 158.3 to 190.0 mV (schematic) | 120 mV | as line_lo at the corners |
| strong switch of the pass segments at slow_cold | 12 ns as built, 6 ns at best of three recorded attempts | 2 ns, an aim of the plan that no row binds | an lvt PMOS side meets it but leaks 0.2 to 1.6 uA into the gate at fast_hot |
| review findings R19 to R22 and R26 to R29 | not built | | they belong to the sleep range, the on-chip reference and the drawn pass device, which are later steps of the plan |

The attempts and figures are in doc/design_notes.md, doc/crossings.md and doc/design_review.rst.
