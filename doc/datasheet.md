# succor-rail datasheet

succor-rail is a capacitor-less low-dropout regulator that makes a 1.2 V digital rail from a 1.5 to 1.95 V cell. It needs no external capacitor: the load is the 100 pF of the chip's own rail. The pin `hi` chooses the load range, 0 to 20 mA (high) or 0 to 5 mA (low), and the low range cuts the quiescent current to about a third. A high-pass from VOUT drives two small transient OTAs and a dynamic bias stage, which add gate drive to the pass device only while VOUT moves, so a 0.1 to 20 mA step in 200 ns dips VOUT by under 100 mV at a quiescent current of 40 uA. It is built on SKY130 1.8 V devices and works from -20 to 85 C.

Every figure on this page comes from the CI run (`bash .ci/run` on a clean clone) of commit 06b6198: `signoff run signoff/succor.toml` and `signoff run signoff/core.toml`, as copied from their spec/table.md and spec/values.csv, and the plots are drawn by `make plots` (doc/plots.py) from that run's folders. The source of each figure is marked: **X** is the whole circuit with the drawn core (err, ota_t, ota_b, dynbias) simulated from its extracted layout (capacitance only) and the other cells from their schematics, **S** is the schematic alone, **M** is the Verilog-A model with parameters fitted at the same corner. Corners: tt (1.8 V, 27 C), slow_cold (ss, 1.5 V, -20 C, resistors and capacitors high) and fast_hot (ff, 1.95 V, 85 C, resistors and capacitors low). Min and max are over the three corners, and typ is tt.

## Block diagram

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
| VOUT error, DC | high range, 0 to 20 mA, VIN 1.5 V, slow_cold, 40 mismatch samples, no trim | | | 1.32 | % | X |
| VOUT error, settled | power-up, load steps and range changes (regulate), worst window | 20.7 | 20.7 | 32.0 | mV | X |
| \|VOUT - VREF\| at 0 mA | high range, last 2 us before the next load step (regulate) | 3.2 | 3.2 | 6.5 | mV | X |
| \|VOUT - VREF\| at 20 mA | the same | 2.6 | 4.2 | 9.0 | mV | X |
| dropout | 20 mA, VOUT 1 % below its value at 1.8 V, slow_cold | | | 84.8 | mV | X |
| undershoot, high range | 0.1 to 20 mA in 200 ns | 81.1 | 89.7 | 97.7 | mV | X |
| undershoot, low range | 0.05 to 5 mA in 200 ns | 92.8 | 104.7 | 118.7 | mV | X |
| undershoot of a burst, high range | 20-0.1-20 mA, gaps 20 ns to 2 us, from the settled VOUT | 28.9 | 42.5 | 58.9 | mV | X |
| undershoot of a burst, low range | 5-0.05-5 mA, gaps 20 ns to 2 us | 51.8 | 56.0 | 61.7 | mV | X |
| overshoot, high range | 20 to 0.1 mA in 200 ns | 281.6 | 347.3 | 377.4 | mV | X |
| overshoot, low range | 5 to 0.05 mA in 200 ns | 253.0 | 283.4 | 309.9 | mV | X |
| settling after the step to within 6 mV, high range | 0.1 to 20 mA | 7.59 | 8.23 | 8.39 | us | X |
| settling after the step to within 6 mV, low range | 0.05 to 5 mA | 12.43 | 13.11 | 13.29 | us | X |
| quiescent current, high range | no load, mean of a settled transient | 30.4 | 39.7 | 52.6 | uA | X |
| quiescent current, low range | no load | 9.7 | 12.7 | 16.9 | uA | X |
| sequencer supply current | 32.768 kHz, static pins, tt Liberty at 1.8 V, routed layout | | 10.4 | | nA | OpenSTA estimate |
| phase margin, common-gate loop | least over 0 to 20 mA (high) and 0 to 5 mA (low) | 50.5 | 51.3 | 56.3 | deg | X |
| phase margin, linking-voltage loop | least over the same loads | 72.4 | 72.4 | 72.6 | deg | X |
| start-up time | VIN ramped from 0 in 10 us, no load, to within 3 % of VREF | 6.4 | 12.1 | 21.9 | us | X |
| VOUT move on a range change or reset | 0 and 5 mA, both ways, 4 us clock, and a 2 us reset pulse at 5 mA | 52.0 | 52.0 | 72.0 | mV | X |
| undershoot, 20 mA as soon as ready | hi rises at 0.1 mA, 2 us clock, 0.1 to 20 mA in 200 ns | 88.9 | 88.9 | 126.1 | mV | X |
| ready's fall after hi falls | | 2.01 | 2.06 | 2.22 | ns | X |
| model against transistors, undershoot | high range, 0.1 to 20 mA, tt | | 3.4 | | % | M and X |
| line step, high range, 20 mA | VIN 1.5 to 1.95 V and back, 1 us edges, tt | | +251 / -123 | | mV | M |
| line step, high range, 0 mA | the same | | +262 / -181 | | mV | M |
| line step, low range, 5 mA | the same | | +314 / -160 | | mV | M |
| line step, low range, 0 mA | the same | | +381 / -163 | | mV | M |
| PSRR, high range, 20 mA | 100 Hz / 10 kHz / 100 kHz / 1 MHz, VIN 1.8 V, tt | | 34.6 / 19.6 / 2.6 / 1.6 | | dB | M |
| PSRR, low range, 5 mA | the same | | 39.9 / 12.7 / 2.3 / 0.5 | | dB | M |

The quiescent current is bound at tt by the specification (60 uA high, 20 uA low). It is measured on the whole IP with the sequencer running, once its steps are done and the range has settled, so rangectl's output buffers and the pass segments' drivers are in it. The sequencer runs in Icarus there and draws no current, so its own share is not in the simulated figure. The flow's estimate from the routed layout (the sequencer supply current row) stands for it.

## Plots

Load steps at every corner (X), from the runs of step_hi and step_lo. The step starts at 0 us and takes 200 ns.

![load steps](step_response.png)

Loop gain of the common-gate loop (broken at the pass gate) and of the linking-voltage loop (broken at the lvgc input), at no load and full load in both ranges, tt (X), from the runs of loop_cg and loop_lv.

![loop gain](loop_gain.png)

Supply rejection from the model at tt (M), from the model bench's run. The rejection falls to a few dB above 100 kHz, because the Miller capacitor ties the pass gate to VOUT, so a fast VIN move is a VSG move of the pass device until the loop answers. Supply noise above about 10 kHz reaches VOUT with less than 20 dB of rejection.

![PSRR](psrr.png)

VIN steps from 1.5 to 1.95 V at 20 us and back at 60 us with 1 us edges, from the model at tt (M), in both ranges at no load and full load.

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

rst_n is asserted asynchronously and released through two flops. Reset selects the high range, which serves any load, so all three segments join at once, each still through its weak switch. A 2 us reset pulse in the low range at 5 mA moved VOUT by 52.0 mV at tt (60.2 mV at worst). After the release the sequencer walks back to the range that `hi` asks for.

## Model

models/succor.va is the regulator as its equations in Verilog-A, for simulating a chip with the regulator in place of its transistors. It is continuous-time, and runs in DC, AC and transient analyses. Its ports are vin, vout, vref and vss, and the range is chosen by the model card: `succor_hi` joins four pass segments and `succor_lo` one. It keeps the nodes that carry the transient (pass gate, Miller midpoint, x, v1, vdyn, the high-pass outputs and their common-mode levels, and the kicked mirror gates), and every device is a current between them: the pass device as an EKV law with its gate capacitance, M1 measured against its replica, M2 as a cascode on vdyn, M3, M4 and the minimum load with their supply slopes, each transient OTA as a pair into a ratioed mirror with its dead band, limit and lag, dynbias, and lvgc as a single-pole gain with its supply path.

The cards come from the bench `model` (models/characterise.py), which characterises every block at one corner on the extracted core, fits each parameter from one of its runs, and writes succor_models.spice into its run folder. To use the model:

```
make model                                   # build/model/succor.osdi
signoff sim signoff/succor.toml model --corner tt --out build/model_tt
```

then, in a deck, include build/model_tt/spec/model/tt/succor_models.spice, load the model with `pre_osdi build/model/succor.osdi` in the control block, and instantiate it as `nreg vin vout vref 0 succor_hi`. A range change is a change of card between runs; the model has no sequencer.

On the 0.1 to 20 mA step the model dips 86.7 mV against 89.7 mV on the transistors at tt (3.4 %, against the 25 % row), and doc/model_records.md (`make model-records`) gives 3.8 % at slow_cold and 1.7 % at fast_hot. The model follows a slip in comp's coupling capacitor within 1 %, but not a loop that has lost its margin: with comp's nulling resistor ten times too large the transistors dip 142 mV and the model 87 mV (doc/design_notes.md, Model). Its undershoot holds while loop_cg and loop_lv keep their margin on the transistors.

## Layout

The drawn core is the four leaf cells err, ota_t, ota_b and dynbias, drawn by layout/core.py into build/gds and signed off alone by `signoff run signoff/core.toml` in the same CI run: DRC clean in the kit's KLayout deck and in Magic's full rules, and LVS matched.

| cell | area (um2) | LVS | extracted wiring capacitance | ports |
|---|---|---|---|---|
| err | 8036.2 | 41 devices and 11 ports match | 407 fF | vin vout vg x v1 vdyn vbn vbp ibn ibp vss |
| ota_t | 922.0 | 19 devices and 6 ports match | 90 fF | vin inp inn out ibn vss |
| ota_b | 741.0 | 14 devices and 7 ports match | 107 fF | vin inp inn out kick ibp vss |
| dynbias | 492.8 | 22 devices and 6 ports match | 59 fF | vin vop vdyn kick ibn vss |

Each port is a met2 pin with its label on the first routing track of its net. The core's own function on the extracted cells (core_function, VOUT error at 0 and 20 mA) is 4.14 / 4.42 / 4.22 mV at tt / slow_cold / fast_hot, against 36 mV.

![drawn core](core_layout.png)

The range sequencer goes through the stock OpenROAD flow on sky130hd (flow/run.sh) into a 60 by 60 um die: 0 detailed-route violations, and a worst slack of 0.813 ns at the slow Liberty files (ss, 1.40 V) and 0.195 ns at the fast ones (ff, 1.95 V), with a 50 ns clock and a 5 % derate. The pass device, comp, hpf, lvgc and bias are not drawn. Their sizes are in cells/*.spice, and the whole-circuit benches simulate them from their schematics with estimated wire loads.

## Open rows

Every row of the specification is met in the CI run, and both configurations end in SIGNOFF PASS. signoff/pending keeps three items of the project's own:

| item | best figure | against | why it stays open |
|---|---|---|---|
| undershoot_lo at the crossings ff_hot_low and ff_rc_high | 122.9 and 122.6 mV (schematic, `make crossings`) | 120 mV | fast devices at 85 C and 1.5 V, outside the three corners of the lock; seventeen recorded variants of ota_b and dynbias broke the low-range release or x's headroom at slow_cold |
| function_corners at the crossing ff_rc_high | 58.7 mV, 18 us after a low-range 0 to 5 mA step (schematic) | 36 mV | the low-range recovery runs at (29 pF + 29 pF) / gm(M1), about 6 us, and the recorded attempts to shorten it broke the release |
| strong switch of the pass segments at slow_cold | 12 ns as built, 6 ns at best of three recorded attempts | 2 ns, an aim of the plan that no row binds | an lvt PMOS side meets it but leaks 0.2 to 1.6 uA into the gate at fast_hot |

The attempts and figures are in doc/design_notes.md and doc/crossings.md.
