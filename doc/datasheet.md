# succor-rail datasheet

succor-rail is a capacitor-less low-dropout regulator that makes a 1.2 V digital rail from a 1.5 to 1.95 V cell. It needs no external capacitor: the load is the 100 pF of the chip's own rail. It has three load ranges: 0 to 20 mA (high) and 0 to 5 mA (low), chosen by the pin `hi`, and 0 to 0.5 mA (sleep), chosen by the pin `sleep`. The low range cuts the quiescent current to about a third, and sleep to under 2 uA at tt. A high-pass from VOUT drives two small transient OTAs and a dynamic bias stage, which add gate drive to the pass device only while VOUT moves, so a 0.1 to 20 mA step in 200 ns dips VOUT by about 88 mV at a quiescent current of 42 uA (tt), and a release of the same step ends the overshoot by turning the pass device off. It is built on SKY130 1.8 V devices and works from -20 to 85 C. At the tt, ss and ff corners the sleep range regulates its DC load within the same error as the other ranges. With fast NMOS and slow PMOS at 85 C it does not: VOUT rises well above 3 % from VREF in sleep. Its load steps and supply steps miss their rows at every corner (Open rows).

Every figure on this page comes from the CI run (`bash .ci/run` on a clean clone) of commit 66530ce (the run of 2016107, whose cells differ only in comments, gave the same figures), unless the row says otherwise: `signoff run signoff/succor.toml` and `signoff run signoff/core.toml`, as copied from their spec/table.md and spec/values.csv and the benches' printed figures, and the plots are drawn by `make plots` (doc/plots.py) from that run's folders. The source of each figure is marked: **X** is the whole circuit with the drawn core (err, ota_t, ota_b, dynbias) simulated from its extracted layout (capacitance only) and the other cells from their schematics, **S** is the schematic alone, **M** is the Verilog-A model with parameters fitted at the same corner. Corners: tt (1.8 V, 27 C), slow_cold (ss, 1.5 V, -20 C, resistors and capacitors high) and fast_hot (ff, 1.95 V, 85 C, resistors and capacitors low). Min and max are over the three corners, and typ is tt.

## Block diagram

```
  vin ──┬──────────────┬───────────────────────┬─────────────────────────────┐
        │              │                       │                             │
 vref ─► lvgc ─► v1 ─ ML6 ─ vset    M4 (I), M4B→MS ◄ vbp ◄── ota_t ◄── hp_t ◄─┐
                                       │                       ▲ kick: tail   │
           err: M1 (source vout, gate vset) ── x        vg ───────► pass ───► vout ──┬── 100 pF + load
                                       │               comp (9.1 pF vout to vg,     │
                                       │                     12.7 pF vout to x)     │
                                  M2 (gate vdyn) ◄── dynbias ◄── vbn                hpf
                                       │             ▲ kick: Xcg source             │
                            M3 (2I) + M3B ◄──── vbn ◄── ota_b ◄── hp_b ◄───────────┘
                            minimum load 3I from vout     ▲ kick: NMOS mirror gate
 hi, sleep, clk, rst_n ─► rangectl ─► awake, bias_hi (bias), en1..en3 (pass segments), ready
```

## Pins

The top level is `succor` in cells/ldo.spice (ports vin vout vref hi sleep clk rst_n ready vss).

| pin | direction | level | function |
|---|---|---|---|
| vin | supply | 1.5 to 1.95 V | cell supply; every block and the sequencer run from it |
| vss | supply | 0 V | ground |
| vout | output | 1.2 V | regulated rail, 100 pF on chip, no external capacitor |
| vref | input | 1.2 V | reference; the benches drive it through 10 kOhm with 0.2 pF |
| hi | input | vin logic | 1 selects the high range (0 to 20 mA), 0 the low range (0 to 5 mA), while sleep is 0 |
| sleep | input | vin logic | 1 selects the sleep range (0 to 0.5 mA), whatever hi is |
| clk | input | vin logic | the always-on 32.768 kHz clock of the sequencer |
| rst_n | input | vin logic | asserted low asynchronously, released synchronously; reset selects the high range. Hold it low while VIN comes up: the flops start in any state, and a code with awake low and bias_hi high leaves VOUT off until the sequencer has walked back |
| ready | output | vin logic | high only while the range asked for by the pins is fully in place |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VIN | 1.5 | 1.8 | 1.95 | V |
| temperature | -20 | 27 | 85 | C |
| load current, high range | 0 | | 20 | mA |
| load current, low range | 0 | | 5 | mA |
| load current, sleep range | 0 | | 0.5 | mA |
| load edge | 200 | | | ns |
| capacitance on VOUT (on chip) | | 100 | | pF |
| VREF | | 1.2 | | V |
| clk period | 2 | 30.5 | | us |

The least clock period is set by the loop's recovery from one segment step and the 1 us join of a segment (about 2 us). The sleep loop needs about 30 us to recover from the bias step of awake, which the sequencer outlasts by holding the code for 16 clocks after that step, so the least period stays 2 us. A load above 5 mA in the low range, or above 0.5 mA in sleep, is outside these conditions. VOUT then falls toward the limit of the one pass segment and the bias left, and recovers when the load or the range returns.

## Electrical characteristics

VIN at each corner's supply through 1 Ohm and 1 nH, 100 pF on VOUT, VREF 1.2 V, unless the conditions say otherwise.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| VOUT error, DC | high range, 0 to 20 mA, VIN 1.5 V, slow_cold, 40 mismatch samples, no trim | | | 1.47 | % | X |
| VOUT error, DC, sleep | 0 and 0.5 mA, 40 mismatch samples, slow_cold (1.5 V) and fast_hot (1.95 V) | | | 1.40 | % | X |
| VOUT error, settled | power-up, load steps and range changes (regulate), worst window | 3.1 | 4.4 | 9.6 | mV | X |
| \|VOUT - VREF\| at 20 mA | high range, last 2 us before the next load step (regulate) | 2.2 | 4.4 | 9.6 | mV | X |
| \|VOUT - VREF\| at 5 mA | low range, the same | 0.5 | 3.5 | 8.0 | mV | X |
| VOUT at rest, sleep | no load (iq) | 1.197 | 1.197 | 1.204 | V | X |
| dropout | 20 mA, VOUT 1 % below its value at 1.8 V, slow_cold | | | 89.3 | mV | X |
| undershoot, high range | 0.1 to 20 mA in 200 ns | 83.8 | 87.8 | 96.6 | mV | X |
| undershoot, low range | 0.05 to 5 mA in 200 ns | 85.0 | 89.4 | 100.0 | mV | X |
| undershoot, sleep range | 0.01 to 0.5 mA in 200 ns, 5 and 50 us after a release | 120.6 | 132.6 | 150.5 | mV | X |
| overshoot, high range | 20 to 0.1 mA in 200 ns | 107.5 | 126.5 | 145.7 | mV | X |
| overshoot, low range | 5 to 0.05 mA in 200 ns | 93.6 | 101.7 | 103.2 | mV | X |
| overshoot, sleep range | 0.5 to 0.01 mA in 200 ns, 5 us after the step / 50 us after it | 172.0 / 142.6 | 188.0 / 153.9 | 198.5 / 164.5 | mV | X |
| settling to within 12 mV, high range, step up / release | 0.1 to 20 mA and back, from the edge's end | 0.73 / 0.46 | 2.27 / 0.46 | 2.46 / 1.47 | us | X |
| settling to within 12 mV, low range, step up / release | 0.05 to 5 mA and back | 3.41 / 2.66 | 5.44 / 3.71 | 5.44 / 4.33 | us | X |
| settling to within 12 mV, sleep range, step up / release | 0.01 to 0.5 mA and back | 28.0 / 4.6 | 38.1 / 5.5 | 39.2 / 15.3 | us | X |
| undershoot of a burst, high range | 20-0.1-20 mA, gaps 20 ns to 2 us, from the settled VOUT | 88.8 | 91.2 | 97.6 | mV | X |
| undershoot of a burst, low range | 5-0.05-5 mA, gaps 20 ns to 2 us | 108.6 | 111.2 | 113.8 | mV | X |
| line step, high range, 0 mA | VIN 1.5 to 1.95 V and back, 1 us edges, largest move up / down | 74.2 / 60.1 | 75.4 / 63.0 | 75.4 / 64.2 | mV | X |
| line step, high range, 20 mA | the same | 49.9 / 50.9 | 60.1 / 57.0 | 70.0 / 57.0 | mV | X |
| line step, low range, 0 mA | the same | 74.9 / 91.9 | 80.6 / 96.1 | 80.6 / 105.9 | mV | X |
| line step, low range, 5 mA | the same | 60.0 / 66.1 | 69.5 / 78.5 | 80.7 / 84.6 | mV | X |
| line step, sleep range, 0 mA | the same, edges 50 us apart | 99.9 / 115.5 | 109.5 / 115.5 | 110.3 / 157.9 | mV | X |
| line step, sleep range, 0.5 mA | the same | 144.9 / 194.1 | 158.9 / 199.1 | 158.9 / 209.0 | mV | X |
| PSRR, high range, 20 mA | 1 kHz / 10 kHz / 100 kHz / 1 MHz, VIN at the corner's supply | | 35.7 / 30.2 / 12.0 / 7.9 | | dB | X |
| PSRR, high range, 20 mA, at 100 kHz | the same | 11.4 | 12.0 | 13.8 | dB | X |
| PSRR, high range, 0 mA | 1 kHz / 10 kHz / 100 kHz / 1 MHz | | 35.6 / 30.2 / 11.2 / 10.1 | | dB | X |
| PSRR, low range, 5 mA | the same | | 39.1 / 24.0 / 6.6 / 5.8 | | dB | X |
| PSRR, low range, 0 mA | the same | | 38.8 / 23.8 / 4.4 / 16.0 | | dB | X |
| sequencer supply current | 32.768 kHz, static pins, tt Liberty at 1.8 V, routed layout | | 18.5 | | nA | OpenSTA estimate |
| phase margin, common-gate loop | least over 0, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.7, 1, 5 and 20 mA (high), 0, 0.05, 1 and 5 mA (low) and 0, 5, 50 and 500 uA (sleep), at 0.15 to 0.4 mA in the high range at every corner | 53.8 | 53.8 | 54.5 | deg | X |
| crossover, common-gate loop | no load, high / low / sleep range | 0.72 / 0.23 / 0.023 | 0.79 / 0.25 / 0.028 | 0.92 / 0.29 / 0.031 | MHz | X |
| phase margin, linking-voltage loop | least over the same loads, in sleep at every corner | 54.0 | 54.5 | 65.1 | deg | X |
| start-up time | VIN ramped from 0 in 10 us, no load, hi high, sleep low, rst_n held low through the ramp, to within 3 % of VREF | 4.6 | 9.5 | 17.0 | us | X |
| VOUT move on a range change or reset | high and low, 0 and 5 mA, both ways, 4 us clock, and a 2 us reset pulse at 5 mA | 66.9 | 66.9 | 81.0 | mV | X |
| VOUT move on entering or leaving sleep | 0 and 0.5 mA, both ways, and a reset pulse in sleep at 0.5 mA, 2 us clock | 109.1 | 146.6 | 146.6 | mV | X |
| undershoot, 20 mA as soon as ready | hi rises at 0.1 mA in the low range, 2 us clock, 0.1 to 20 mA in 200 ns | 85.0 | 86.5 | 93.7 | mV | X |
| undershoot, 20 mA as soon as ready after sleep | sleep falls with hi high at 0.1 mA, 2 us clock, 0.1 to 20 mA in 200 ns; the sleep range was entered at power-up and had not settled | 87.3 | 87.3 | 141.0 | mV | X |
| wake time | sleep pin to ready, high range, 2 us clock | 47.0 | 47.0 | 47.0 | us | X |
| ready's fall after hi falls | | 1.97 | 2.08 | 2.29 | ns | X |
| leakage of the off pass segments into the gate | gate 0.1 to 1 V below vin | | 0.02 | 8.9 | nA | S |
| model against transistors, undershoot | high range, 0.1 to 20 mA, tt | | 4.6 | | % | M and X |
| model, overshoot | high range, 20 to 0.1 mA, tt (transistors 126.6 mV in the same bench) | | 102.2 | | mV | M |
| model, undershoot, sleep range | 0.01 to 0.5 mA, tt (transistors 133.2 mV in the same bench) | | 104.2 | | mV | M |
| model, line step, high range, 20 mA | VIN 1.5 to 1.95 V and back, 1 us edges, tt, signed largest move | | -57.0 / -54.1 | | mV | M |
| model, line step, high range, 0 mA | the same | | -77.8 / -52.6 | | mV | M |
| model, line step, low range, 5 mA | the same | | -68.0 / -69.5 | | mV | M |
| model, line step, low range, 0 mA | the same | | -87.5 / -81.1 | | mV | M |
| model, PSRR, high range, 20 mA | 1 kHz / 10 kHz / 100 kHz / 1 MHz, VIN 1.8 V, tt | | 34.6 / 29.2 / 11.5 / 8.8 | | dB | M |
| model, PSRR, low range, 5 mA | the same | | 37.7 / 23.7 / 7.0 / 7.6 | | dB | M |

The off segments' leakage comes from the leak bench, which simulates the pass cell alone (schematic).

### Quiescent current

No load, mean of the last 2 us of a settled transient through the whole IP with the sequencer running, once its steps are done and the range has settled (iq). rangectl's output buffers and the pass segments' drivers are in it. The sequencer runs in Icarus there and draws no current, so its own share is not in the figure; the sequencer supply current row above stands for it.

| range | min | typ | max | limit (at tt) | unit | source |
|---|---|---|---|---|---|---|
| high | 32.2 | 41.9 | 55.3 | 60 | uA | X |
| low | 11.5 | 15.0 | 19.7 | 20 | uA | X |
| sleep | 1.52 | 1.96 | 2.57 | 2 | uA | X |

The limits bind at tt. The sleep range's 2.57 uA at fast_hot is over the 2 uA that binds at tt, because its weak-inversion lines and the leakage grow with temperature. The bias cell draws 0.78 uA of the sleep range's 1.96 uA at tt (bias_sleep, the cell with its loads alone), and err with its replica and its minimum load (6I, I about 0.12 uA) most of the rest.

## Plots

Load steps at every corner (X), from the runs of step_hi and step_lo: the step up (top) and the release (bottom) in both ranges. Each edge starts at 0 us and takes 200 ns.

![load steps](step_response.png)

The sleep range's step at every corner (X), from the runs of step_sl: 0.01 to 0.5 mA 50 us after a release (left) and its release 50 us later (right). VOUT climbs back from the step at about 8 mV/us, the rate at which the error stage recharges the Miller and coupling capacitors at I = 0.12 uA.

![sleep step](step_sleep.png)

Loop gain of the common-gate loop (broken at the pass gate) and of the linking-voltage loop (broken at the lvgc input), at no load and full load in both ranges, tt (X), from the runs of loop_cg and loop_lv.

![loop gain](loop_gain.png)

Supply rejection at tt from the psrr bench on the transistors (X, solid) and from the model (M, dashed, from the model bench's run), at no load and full load in both ranges. The rejection falls to 4 to 12 dB near 100 kHz, because the regulation's bandwidth, gm(M1) / (2 pi (Cm + Cc)), lies near there, although loop_cg itself crosses over in the MHz. Supply noise above about 10 kHz reaches VOUT with less than 32 dB of rejection, and at 100 kHz with less than 14 dB.

![PSRR](psrr.png)

VIN steps from 1.5 to 1.95 V and back with 1 us edges at tt, in both ranges at no load and full load: on the transistors from the line bench (X, left; up at 10 us, down at 30 us) and from the model (M, right; up at 20 us, down at 60 us).

![line steps](line_transient.png)

## Range changes

A change of range is asked for on `hi` and `sleep` and carried out by rangectl one step a clock. Each pin passes two flops, and `sleep` wins over `hi`. The steps follow the code awake, bias_hi, en1, en2, en3: the high range has all five on, the low range awake alone, and sleep none. Going down, en3, en2 and en1 drop one clock apart, then bias_hi, then awake; going up, the order reverses. A segment joins the pass gate through a weak switch over about 1 us before its strong switch closes, and leaves through a weak pull-up over about 1 us. After each step of awake, either way, the code stays put for 16 clocks, so the sleep loop recovers (about 30 us) even at the least clock period. A reversal part way turns back from the step reached.

| change | clocks from the pin edge to ready | at 32.768 kHz | at the 2 us clock |
|---|---|---|---|
| high to low, low to high | 7 to 8 | 214 to 244 us | 15 us (ready_step) |
| low to sleep, sleep to low | 19 to 20 | 580 to 610 us | |
| high to sleep, sleep to high | 23 to 24 | 700 to 730 us | 47.0 us (wake) |

`ready` falls a few ns after a pin edge (2.1 ns at tt) and is high only while the pins ask for the range in place, two clocks after its last step (17 clocks after a step of awake), and while no other request is in the synchronisers. Wait for it before loading more than 5 mA after raising `hi`, or more than 0.5 mA after lowering `sleep`. With the fastest clock that the sequencer allows (2 us), the table of electrical characteristics gives the dip of a 0.1 to 20 mA step at the moment ready rises, from the low range and from sleep.

With sleep high from power-up at the 2 us clock, the sequencer reaches sleep before VOUT has risen, and start-up then fails the 50 us row at slow_cold. Power up with sleep low, or hold rst_n low, until VOUT is up.

rst_n is asserted asynchronously and released through two flops. Reset selects the high range with awake high, which serves any load, so all three segments join at once, each still through its weak switch. A 2 us reset pulse in the low range at 5 mA moved VOUT by 66.9 mV at tt (76.5 mV at worst, fast_hot), and one taken in sleep at 0.5 mA by 146.6 mV at tt (137.5 mV at fast_hot), which misses the 120 mV row (Open rows). After the release the sequencer walks back to the range that the pins ask for. A reset is not held: after a reset taken in sleep, awake can fall again 8 clocks later.

## Model

models/succor.va is the regulator as its equations in Verilog-A, for simulating a chip with the regulator in place of its transistors. It is continuous-time, and runs in DC, AC and transient analyses. Its ports are vin, vout, vref and vss, and the range is chosen by the model card: `succor_hi` joins four pass segments, `succor_lo` one, and `succor_sl` one with the sleep range's bias. It keeps the nodes that carry the transient (pass gate, Miller midpoint, x, v1, vdyn, the high-pass outputs and their common-mode levels, ota_b's kicked mirror gate, dynbias's kicked Xcg source and MD3's diode, ota_t's kicked tail line and held mirror gate, and the pull-up node between M4B and MS), and every device is a current between them: the pass device as an EKV law with its gate capacitance, M1 measured against its replica, M2 as a cascode on vdyn, M3, M4 and the minimum load with their supply slopes, each transient OTA as a pair into a ratioed mirror with its dead band, limit and lag, Xcg as a common-gate EKV law, the release pull-up M4B through MS as the pass law at a share of one segment, and lvgc as a single-pole gain with its supply path.

The cards come from the bench `model` (models/characterise.py), which characterises every block at one corner on the extracted core, fits each parameter from one of its runs (with numpy and scipy), and writes succor_models.spice into its run folder. To use the model:

```
make model                                   # build/model/succor.osdi
signoff sim signoff/succor.toml model --corner tt --out build/model_tt
```

then, in a deck, include build/model_tt/spec/model/tt/succor_models.spice, load the model with `pre_osdi build/model/succor.osdi` in the control block, and instantiate it as `nreg vin vout vref 0 succor_hi`. A range change is a change of card between runs; the model has no sequencer.

On the 0.1 to 20 mA step the model dips 83.8 mV against 87.8 mV on the transistors at tt (4.6 %, against the 25 % row), both run with a largest time step of 2.5 ns. On the release of the same step it overshoots 102.2 mV against 126.6 mV, and on the sleep range's 0.01 to 0.5 mA step it dips 104.2 mV against 133.2 mV, so it is optimistic on every edge by 10 to 20 %. The holds on vcm_t and vcm_b that the sleep range's bias brought move the model's common-mode nodes more than the transistors' (doc/design_notes.md, Model). Its line steps are within 7 mV of the transistors' size on the steps up and 3 to 15 mV small on the steps down, and its supply rejection within 2 dB from 1 kHz to 1 MHz. With comp's coupling units wired as Miller units (tests/faults/comp_coupling.patch on a copy of commit f4db357) the model dips 251.2 mV against 241.9 mV on the transistors at tt, so it follows that slip within 4 %. Its undershoot holds while loop_cg and loop_lv keep their margin on the transistors; it was not shown to follow a loop that has lost its margin.

## Layout

The drawn core is the four leaf cells err, ota_t, ota_b and dynbias, drawn by layout/core.py into build/gds and signed off alone by `signoff run signoff/core.toml` in the same CI run: DRC clean in the kit's KLayout deck and in Magic's full rules, and LVS matched.

| cell | area (um2) | LVS | extracted wiring capacitance | ports |
|---|---|---|---|---|
| err | 9760.8 | 42 devices and 11 ports match | 633 fF | vin vout vg x v1 vdyn vbn vbp ibn ibp vss |
| ota_t | 3252.4 | 37 devices and 6 ports match | 363 fF | vin inp inn out ibn vss |
| ota_b | 741.0 | 14 devices and 7 ports match | 107 fF | vin inp inn out kick ibp vss |
| dynbias | 1289.4 | 18 devices and 6 ports match | 73 fF | vin vop vdyn kick ibn vss |

Each port is a met2 pin with its label on the first routing track of its net. The core's own function on the extracted cells (core_function, VOUT error at 0 and 20 mA) is 4.46 / 4.60 / 4.95 mV at tt / slow_cold / fast_hot, against 36 mV.

![drawn core](core_layout.png)

The range sequencer goes through the stock OpenROAD flow on sky130hd (flow/run.sh): 0 detailed-route violations, and a worst slack of 0.938 ns at the slow Liberty files (ss, 1.40 V) and 0.228 ns at the fast ones (ff, 1.95 V), with a 50 ns clock and a 5 % derate. The flow writes one SPEF from one nominal RC model, so both corners are timed on the same parasitics. The pass device, comp, hpf, lvgc and bias are not drawn. Their sizes are in cells/*.spice, and the whole-circuit benches simulate them from their schematics with estimated wire loads.

## Open rows

Every row of the specification is met in the CI run, and so is every project row of the high and low ranges. core.toml ends in SIGNOFF PASS. succor.toml ends in SIGNOFF OPEN, because four project rows of the sleep range miss and stand on signoff/pending, so the regulator is not signed off. At the nine crossings of the specification's ranges (`make crossings` outside CI, doc/crossings.md, extracted core, on the cells of 66530ce) every row of the specification is met too, the common-gate loop's least phase margin being 45.81 deg (ss, 1.95 V, 85 C, resistors and capacitors low, 0.5 mA, high range); the project and stretch rows that miss there are below. signoff/pending holds these items:

| item | best figure | against | why it stays open |
|---|---|---|---|
| undershoot_sleep (project row), every corner | 120.6 mV at slow_cold; 150.5 mV at fast_hot | 120 mV | each sleep edge needs several uA of gate current within about 100 ns, and dynbias's kick node must fall about 100 mV before Xcg, resting on a few nA, moves vdyn; three recorded attempts on the sleep lines within the iq row did not close it |
| overshoot_sleep (project row), every corner | 172.0 mV at slow_cold; 198.5 mV at fast_hot | 120 mV | worst on the release 5 us after the step, when VOUT is still about 50 mV low, because the error stage recharges Cm + Cc at I = 0.12 uA (about 8 mV/us) |
| line_sleep (project row), every corner | 194.1 mV at slow_cold; 209.0 mV at fast_hot | 120 mV | at 0.5 mA the rising supply fires ota_t and leaves VOUT low for tens of us, and the falling supply then takes it further down |
| sleep_glitch (project row), tt and fast_hot | 109.1 mV at slow_cold; 146.6 mV at tt | 120 mV | the change from sleep to low and the reset pulse in sleep, both at 0.5 mA, where the sleep loop recovers in tens of us |
| psrr_full_load (stretch row) | 13.8 dB at fast_hot, 11.4 dB at slow_cold | 20 dB at 100 kHz | the regulation's bandwidth is still near 100 kHz; 20 dB needs it near 1 MHz |
| burst_lo at the crossings ff_hot_low, ff_hot_low_rc_high, ss_hot_rc_high and ss_hot_low_rc_low | 121.3 mV at ss_hot_low_rc_low, 129.3 mV at ff_hot_low, `make crossings` | 120 mV | after a release the kick node of dynbias returns at its sinks' current, and more current there takes iq_lo at fast_hot to its 20 uA row; met at the three corners of CI |
| settle_lo at the crossings ff_rc_high and ff_hot_low_rc_high | 8.29 and 8.29 us, `make crossings` | 8 us | each on the step up, where the recovery runs at (Cm + Cc) / gm(M1) with the capacitors high |
| the sleep rows at the crossings | as at the corners | | as at the corners |
| iq_hi and iq_lo at the crossings ss_hot_rc_low and ss_hot_low_rc_low (stretch there; the specification binds them at tt) | 64.95 and 62.42 uA (high), 23.21 and 22.30 uA (low), `make crossings` | 60 and 20 uA | with slow transistors, 85 C and resistors low the bias cell's ibn_err line runs at 1.65 to 1.70 uA against 1.09 uA at tt |
| strong switch of the pass segments at slow_cold | 12 ns as built, 6 ns at best of three recorded attempts | 2 ns, an aim of the plan that no row binds | an lvt PMOS side meets it but leaks 0.2 to 1.6 uA into the gate at fast_hot |
| the trimmed on-chip reference, and review findings R20 to R22, R27 to R29, R34 (its reference half), R35, R38 and R39 | not built | | they belong to the on-chip reference and the drawn pass device, which are later steps of the plan |

The attempts and figures are in doc/design_notes.md, doc/crossings.md and doc/design_review.rst.
