# succor-rail

succor-rail is a capacitor-less low-dropout regulator for a wearable biosignal chip. It makes a 1.2 V digital rail from a 1.5 to 1.95 V cell, with 100 pF on chip and no external capacitor, on SKY130 1.8 V devices from -20 to 85 C. It has three load ranges: 0 to 20 mA (high) and 0 to 5 mA (low), selected by the pin `hi`, and 0 to 0.5 mA (sleep), selected by the pin `sleep`, which wins over `hi`.

The regulator is a common-gate (flipped-follower) loop with hybrid dynamic biasing, after Chen, Tsai and Hung, "Fast Transient Low-Dropout Voltage Regulator With Hybrid Dynamic Biasing Technique for SoC Application" (IEEE Transactions on VLSI Systems, September 2013, Section II). VOUT sits on the source of the common-gate PMOS M1, and a linking-voltage op-amp (lvgc) holds a matched replica ML6 at VREF, so that VOUT equals VREF. A high-pass from VOUT feeds two small transient OTAs and a dynamic bias stage, which add gate drive to the pass device only while VOUT moves.

The datasheet for a designer who integrates the IP is doc/datasheet.md.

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
 hi, sleep, clk, rst_n ─► rangectl ─► awake, bias_hi (bias), en1..en3 (pass), ready
                                       bias ─► reference currents, vcm_t, vcm_b
```

## Results

Every figure below comes from `signoff run signoff/succor.toml` and `signoff run signoff/core.toml` in the CI run (`bash .ci/run` on a clean clone) of commit 66530ce, unless a line says otherwise; the CI run of 2016107, whose cells differ only in comments, gave the same spec/values.csv for both configurations. In the whole-circuit benches the drawn core (err, ota_t, ota_b and dynbias) is simulated from its extracted layout (capacitance only), and bias, lvgc, comp, pass and hpf from their schematics. signoff's table calls such a mixed netlist "on the schematic", because not every cell has a layout. Corners: tt (1.8 V, 27 C), slow_cold (ss, 1.5 V, -20 C, res and cap high), fast_hot (ff, 1.95 V, 85 C, res and cap low). regulate, startup, ready_step, iq, sleep_glitch and wake run the sequencer rangectl in Icarus through ngspice's d_cosim. The other benches hold one range and drive awake, bias_hi and en1 to en3 from static sources. step_hi and step_lo run with a largest time step of 2.5 ns, which resolves the dip, and loop_cg sweeps the high range at 0, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.7, 1, 5 and 20 mA, the low range at 0, 0.05, 1 and 5 mA, and sleep at 0, 5, 50 and 500 uA.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| undershoot_hi (0.1 to 20 mA, 200 ns), extracted core | at most 180 mV | 87.8 mV | 83.8 mV | 96.6 mV | met |
| undershoot_lo (0.05 to 5 mA, 200 ns), extracted core | at most 120 mV | 89.4 mV | 85.0 mV | 100.0 mV | met |
| undershoot_hi_stretch | at most 100 mV | 87.8 mV | 83.8 mV | 96.6 mV | stretch, met |
| iq_hi (no load), bound at tt | at most 60 uA | 41.9 uA | 32.2 uA | 55.3 uA | met |
| iq_lo (no load), bound at tt | at most 20 uA | 15.0 uA | 11.5 uA | 19.7 uA | met |
| pm_cg (least over loads, every range) | at least 45 deg | 53.8 deg (0.25 mA) | 54.5 deg (0.15 mA) | 54.5 deg (0.4 mA) | met |
| pm_lv (least over loads, every range) | at least 45 deg | 54.5 deg | 54.0 deg | 65.1 deg | met |
| dropout at 20 mA | at most 200 mV | | 89.3 mV | | met |
| vout_error, 40 mismatch samples, 1.5 V | at most 3 % | | 1.47 % (slow_cold sample 13) | | met |
| function_typical (regulate) | at most 36 mV | 4.4 mV | | | met |
| function_corners (regulate) | at most 36 mV | 4.4 mV | 3.1 mV | 9.6 mV | met |
| startup | at most 50 us | 9.5 us | 17.0 us | 4.6 us | met |
| model_agreement, undershoot_hi's step, model against transistors | at most 25 % | 4.64 % | | | met |
| overshoot_hi (20 to 0.1 mA release, 200 ns, project row) | at most 180 mV | 126.5 mV | 107.5 mV | 145.7 mV | met |
| overshoot_lo (5 to 0.05 mA release, 200 ns, project row) | at most 120 mV | 101.7 mV | 93.6 mV | 103.2 mV | met |
| settle_hi, later of both edges, to 12 mV (project row) | at most 4 us | 2.27 us | 1.47 us | 2.46 us | met |
| settle_lo, later of both edges, to 12 mV (project row) | at most 8 us | 5.44 us | 4.33 us | 5.34 us | met |
| line_hi, VIN 1.5 to 1.95 V and back in 1 us, 0 and 20 mA (project row) | at most 180 mV | 75.4 mV | 74.3 mV | 74.2 mV | met |
| line_lo, the same at 0 and 5 mA (project row) | at most 120 mV | 96.1 mV | 105.9 mV | 91.9 mV | met |
| psrr_full_load, 100 kHz, high range, 20 mA (stretch project row) | at least 20 dB | 12.0 dB | 11.4 dB | 13.8 dB | stretch, missed (pending) |
| burst_hi (project row) | at most 180 mV | 91.2 mV | 88.8 mV | 97.6 mV | met |
| burst_lo (project row) | at most 120 mV | 111.2 mV | 108.6 mV | 113.8 mV | met |
| iq_hi_corners, iq_lo_corners (project rows) | at most 60, 20 uA | 41.9, 15.0 uA | 32.2, 11.5 uA | 55.3, 19.7 uA | met |
| x_headroom_hi (project row) | at least 0 mV | 294.7 mV | 143.9 mV | 408.2 mV | met |
| x_headroom_lo (project row) | at least 0 mV | 194.7 mV | 75.5 mV | 269.8 mV | met |
| bias_start_fast, 1 us ramp (project row) | at most 10 us | 6.8 us | 6.7 us | 5.2 us | met |
| bias_start_slow, 1 ms ramp (project row) | at most 10 us | 0.0 us | 0.0 us | 0.0 us | met |
| bias_start_current after the 1 ms ramp (project row) | at least 0.5 uA | 1.09 uA | 0.84 uA | 1.43 uA | met |
| range_glitch, through rangectl, with a reset pulse (project row) | at most 120 mV | 66.9 mV | 81.0 mV | 76.5 mV | met |
| ready_step, 20 mA as soon as ready allows (project row) | at most 180 mV | 86.5 mV | 85.0 mV | 93.7 mV | met |
| ready_step_match, against the same ramp with the range settled (project row) | at most 10 % | 0.58 % | 4.95 % | -0.86 % | met |
| ready_fall, after the hi pin falls (project row) | at most 1000 ns | 2.08 ns | 2.29 ns | 1.97 ns | met |
| vg_leak, off segments into the pass gate (project row) | at most 20 nA | 0.02 nA | 0.003 nA | 8.9 nA | met |
| iq_sleep (no load), bound at tt (project row) | at most 2 uA | 1.96 uA | 1.52 uA | 2.57 uA | met |
| undershoot_sleep (0.01 to 0.5 mA, 200 ns, project row) | at most 120 mV | 132.6 mV | 120.6 mV | 150.5 mV | missed (pending) |
| overshoot_sleep (0.5 to 0.01 mA, 200 ns, project row) | at most 120 mV | 188.0 mV | 172.0 mV | 198.5 mV | missed (pending) |
| x_headroom_sleep (project row) | at least 0 mV | 99.7 mV | 27.6 mV | 174.3 mV | met |
| line_sleep, VIN steps at 0 and 0.5 mA (project row) | at most 120 mV | 199.1 mV | 194.1 mV | 209.0 mV | missed (pending) |
| vout_error_sleep, 40 samples, 0 and 0.5 mA (project row) | at most 3 % | | 1.14 % (sample 34) | 1.40 % (sample 15) | met |
| sleep_glitch, sleep to low and back, reset in sleep (project row) | at most 120 mV | 146.6 mV | 109.1 mV | 146.2 mV | missed (pending) |
| wake, sleep to high, then 20 mA as soon as ready (project row) | at most 180 mV | 87.3 mV | 141.0 mV | 93.8 mV | met |
| vcm_awake, bias cell alone, both awake edges (project row) | at most 6 mV | 2.11 mV | 1.66 mV | 2.73 mV | met |
| logic_bench, mismatches against the reference model | at most 0 | 0 of 44,610 checks | | | met |
| logic_reset, unknown outputs after reset | at most 0 | 0 of 12,360 bit-cycles | | | met |
| flow_violations, detailed route | at most 0 | 0 | | | met |
| flow_slack_slow, setup and hold, 5 % derate | at least 0 ns | 0.938 ns | | | met |
| flow_slack_fast, setup and hold, 5 % derate | at least 0 ns | 0.228 ns | | | met |

succor.toml ends in SIGNOFF OPEN, not SIGNOFF PASS, so the regulator as a whole is not signed off. Every row of the specification and every binding project row of the high and low ranges is met, and line_lo, which missed at every corner in revision 4, is met since the kick capacitors land on vss-referenced nodes (How it works). Four rows of the new sleep range miss: undershoot_sleep, overshoot_sleep, line_sleep and sleep_glitch. Each stands on signoff/pending as succor:spec:ROW with its best figure, so signoff prints it as open rather than failed; three recorded attempts on the sleep lines (doc/design_notes.md, Sleep transient) brought the first three down, and none has aimed at sleep_glitch yet. The sleep range's transient path is starved at its sleep currents: each sleep edge needs several uA of gate current within about 100 ns, and VOUT's climb back after a step runs at about I / (Cm + Cc), near 8 mV/us with I = 0.12 uA, so a release 5 us after a step starts from a VOUT that is still about 50 mV low. The stretch row psrr_full_load misses (11.4 to 13.8 dB against 20) and is on signoff/pending too, while the stretch row undershoot_hi_stretch is met (96.6 mV at fast_hot against 100). core.toml ends in SIGNOFF PASS. The planted faults are caught in the same run: comp_coupling.patch by undershoot_hi (217.7 to 260.9 mV), replica_ratio.patch by vout_error (7.9 to 9.7 %), cm_awake.patch by vcm_awake (352.4 to 528.8 mV), ready_early.patch by logic_bench (832 mismatches), and shared_well.patch by LVS of err.

iq runs the whole IP and averages each range once the sequencer has finished its steps and the range has settled, sleep last, so rangectl's output buffers and the segment drivers are in the figure. Icarus draws no supply current, so the sequencer's own share is not, and the flow's report_power estimate stands for it (18.5 nA at tt in the same run). The specification binds iq_hi and iq_lo at tt only, and the project row iq_sleep binds the sleep range at tt as well. The project rows iq_hi_corners and iq_lo_corners hold the same limits at every corner, and iq prints iq_sleep at every corner: 2.57 uA at fast_hot, over the 2 uA that binds at tt, where most of the sleep budget is leakage and weak-inversion current that grows with temperature. The sleep range's 1.96 uA at tt is almost all err with its replica and minimum load (6I, I = 0.12 uA) and the bias cell (0.78 uA alone in the bias_sleep bench). A bias_start_slow of 0 us means that the ibn_err line was already within 5 % of its final value when the 1 ms ramp ended. The logic and flow rows are judged once, at tt, because they have no circuit corner: the logic bench runs Icarus, and the flow times its own slow and fast Liberty files (ss at 1.40 V and ff at 1.95 V, each at -40 and 100 C).

The loop benches sweep all three ranges, so the locked rows pm_cg and pm_lv take the least margin over them. pm_cg's least margin lies in the high range between 0.15 and 0.5 mA, where the pass device's pole lies below the crossover and the loop leans on the fast paths into the gate, so loop_cg adds seven loads there (0.15 to 0.7 mA) to the five that the specification's reading names for the high range. The sleep range's least margins are 64.9 / 65.3 / 63.7 deg (pm_cg, at no load) and 54.5 / 54.0 / 65.1 deg (pm_lv, at 0.5 mA, and at 50 uA at fast_hot), and pm_lv's least margin is in sleep at every corner.

signoff/pending holds every open item: the four sleep rows and psrr_full_load above; crossing_sleep, crossing_settle, crossing_burst and crossing_iq from the crossings (below); the strong switch of the pass segments, whose RC at slow_cold reaches 12 ns against a 2 ns aim of the plan (doc/design_notes.md, Pass device; no row binds that aim); the trimmed on-chip reference (ref), which is not built; and the review findings R20 to R22, R27 to R29, R34's reference half, R35, R38 and R39, which belong to the reference and the drawn pass device.

Other figures printed by the same run:

| bench | figure | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| step_hi | settling of the step up, of the release, to 12 mV | 2.27, 0.46 us | 0.73, 1.47 us | 2.46, 0.59 us |
| step_lo | settling of the step up, of the release, to 12 mV | 5.44, 3.71 us | 3.41, 4.33 us | 5.34, 2.66 us |
| step_hi | vbn past 0.5 V after the step starts | 36.7 ns | 42.1 ns | 32.1 ns |
| step_lo | vbn past 0.5 V after the step starts | 55.0 ns | 65.0 ns | 45.9 ns |
| step_hi | peak boost current (a kit copy of M3B on vbn and x) | 30.9 uA | 51.7 uA | 23.8 uA |
| step_lo | peak boost current | 15.0 uA | 27.0 uA | 10.6 uA |
| step_hi | least x, peak vdyn | 275, 1257 mV | 179, 1183 mV | 388, 1317 mV |
| step_lo | least x, peak vdyn | 143, 978 mV | 77, 962 mV | 222, 987 mV |
| step_sl | undershoot 5 us / 50 us after a release | 132.6 / 132.5 mV | 120.6 / 120.6 mV | 150.5 / 150.5 mV |
| step_sl | overshoot 5 us / 50 us after a step | 188.0 / 153.9 mV | 172.0 / 142.6 mV | 198.5 / 164.5 mV |
| step_sl | settling of the step up, of the release, to 12 mV | 38.1, 5.5 us | 28.0, 15.3 us | 39.2, 4.6 us |
| step_sl | least x, peak boost current | 78 mV, 0.54 uA | 21 mV, 0.93 uA | 144 mV, 0.50 uA |
| line | high range, 0 / 20 mA: VOUT's move on the step up, down | 75.4, 63.0 / 60.1, 57.0 mV | 74.3, 64.2 / 49.9, 50.9 mV | 74.2, 60.1 / 70.0, 55.2 mV |
| line | low range, 0 / 5 mA: up, down | 80.6, 96.1 / 69.5, 78.5 mV | 78.9, 105.9 / 60.0, 66.1 mV | 74.9, 91.9 / 80.7, 84.6 mV |
| line | sleep, 0 / 0.5 mA: up, down | 109.5, 115.5 / 158.9, 199.1 mV | 110.3, 157.9 / 156.2, 194.1 mV | 99.9, 119.4 / 144.9, 209.0 mV |
| line | sleep, 0.5 mA: M4B's largest VSG, vdyn's peak | 792, 733 mV | 955, 789 mV | 587, 670 mV |
| line | sleep, 0.5 mA: largest move of kick_dyn, kick_ota, ibn_ota | 106, 186, 205 mV | 110, 183, 197 mV | 94, 190, 201 mV |
| psrr | high range, 20 mA, at 1 kHz / 10 kHz / 100 kHz / 1 MHz | 35.7 / 30.2 / 12.0 / 7.9 dB | 36.5 / 30.0 / 11.4 / 8.2 dB | 35.5 / 31.5 / 13.8 / 6.8 dB |
| psrr | high range, 0 mA | 35.6 / 30.2 / 11.2 / 10.1 dB | 35.9 / 29.5 / 10.0 / 10.6 dB | 36.0 / 31.7 / 13.2 / 9.0 dB |
| psrr | low range, 5 mA | 39.1 / 24.0 / 6.6 / 5.8 dB | 40.4 / 23.3 / 6.2 / 4.7 dB | 39.3 / 25.4 / 7.4 / 6.2 dB |
| psrr | low range, 0 mA | 38.8 / 23.8 / 4.4 / 16.0 dB | 39.1 / 23.0 / 4.2 / 17.1 dB | 39.4 / 25.5 / 5.3 / 14.3 dB |
| regulate | worst VOUT move on a range change, and after the reset pulse | 66.0, 66.9 mV | 81.0, 66.6 mV | 75.1, 76.5 mV |
| iq | VOUT at rest in sleep | 1.197 V | 1.200 V | 1.204 V |
| wake | sleep pin to ready (2 us clock) | 47.0 us | 47.0 us | 47.0 us |
| sleep_glitch | sleep to low at 0 mA, low to sleep at 0 mA | 47.9, 21.7 mV | 52.3, 22.4 mV | 43.5, 26.0 mV |
| sleep_glitch | sleep to low at 0.5 mA, low to sleep at 0.5 mA, reset in sleep at 0.5 mA | 118.8, 47.9, 146.6 mV | 105.6, 57.4, 109.1 mV | 146.2, 49.1, 137.5 mV |
| bias_sleep | bias cell's own supply current in sleep | 0.78 uA | 0.61 uA | 1.03 uA |
| bias_sleep | ibn_err, ibn_ota, ibp_ota, ibn_dyn lines in sleep | 30.6, 16.5, 8.1, 11.5 nA | 23.8, 12.8, 5.9, 8.9 nA | 40.3, 21.6, 10.9, 15.0 nA |
| bias_sleep | ota_t, ota_b dead band in sleep | 6.2, 30.2 mV | 4.3, 27.4 mV | 9.6, 32.3 mV |
| startup | VOUT's climb rate after the 10 us ramp | 51.9 mV/us | 69.2 mV/us | 93.2 mV/us |
| dropout | headroom of M3 and ML5 at 1.38 V | | 103, 123 mV | |

In sleep_glitch the whole circuit's vcm_t moves by up to 34 mV in the windows after the sleep range's 0.5 mA step, because VOUT's own slow recovery reaches the common-mode nodes through the high-pass resistors; across the awake edges alone, in the bias cell with its loads, vcm_t and vcm_b move by at most 2.74 mV (vcm_awake).

The crossings of the specification's ranges (slow and cold, fast and hot at 1.5 V, slow and hot at 1.95 V, and slow transistors against fast passives at both ends of supply and temperature, nine in all) are run by `make crossings` outside CI and listed in doc/crossings.md, with the drawn core extracted as in CI, on the cells of 66530ce (65 minutes on 8 cores, beside a CI run). Every row of the specification is met at all nine crossings, with pm_cg at 45.81 deg (ss_hot_rc_low, 0.5 mA) and undershoot_lo at 113.9 mV (ff_hot_low_rc_high) at worst. The quiescent rows, which the specification binds at tt only and the crossings hold as stretch rows, miss at slow transistors, 85 C and resistors low, where the bias cell's ibn_err line runs at 1.65 to 1.70 uA against 1.09 uA at tt: iq_hi 64.95 and 62.42 uA, iq_lo 23.21 and 22.30 uA at ss_hot_rc_low and ss_hot_low_rc_low (crossing_iq). Three kinds of project-row miss remain, each on signoff/pending: burst_lo at ff_hot_low, ff_hot_low_rc_high, ss_hot_rc_high and ss_hot_low_rc_low (129.3, 127.7, 123.0 and 121.3 mV against 120, crossing_burst), settle_lo at ff_rc_high and ff_hot_low_rc_high (8.29 and 8.29 us against 8, on the step up, crossing_settle), and the sleep range's transient rows, which miss at most crossings as at the corners (crossing_sleep). Figures that read devices inside the drawn core (M1 against its replica, the boost rest currents, the headroom of ML7 and its cascode) and the common-gate loop with both OTA tails off come from schematic runs of `make records`, listed in doc/records.md on the cells of commit 7787c37; they were not rerun on the cells of this commit.

### Model

models/succor.va is a Verilog-A model of the whole regulator, compiled by OpenVAF (`make model`) and loaded by ngspice with `pre_osdi`. Its equations keep the nodes of the schematic that carry the transient (pass gate, Miller midpoint, x, v1, vdyn, both high-pass outputs and their common-mode levels, ota_b's kicked mirror gate, dynbias's kicked Xcg source and MD3's diode node, ota_t's kicked tail line and held mirror gate, and the pull-up node between M4B and MS), and the model card `succor_hi`, `succor_lo` or `succor_sl` chooses the range. The bench `model` (models/characterise.py) characterises every block at its corner on the same netlist as the other benches (core extracted), fits the model's parameters, and runs the 0.1 to 20 mA step of step_hi on the model and on the transistors. Both runs take a largest time step of 2.5 ns. In the CI run the model gives 83.8 mV against 87.8 mV on the transistors at tt, an error of 4.64 % against the 25 % row. It also prints, unbound, that step's release (102.2 mV against 126.6 mV) and the sleep range's 0.01 to 0.5 mA step of step_sl (104.2 mV against 133.2 mV).

The error was 3.4 % in revision 3 and 9.1 % in the CI run of 7787c37. A trace of that run (doc/design_notes.md, Model) put the gap in one fitted parameter: the pass device's gate capacitance to VOUT was taken from the drain's charge against the gate (Cdg, 4.8 pF) rather than the gate's charge against the drain (Cgd, 0.26 pF), and with the Miller capacitor cut from 29 to 9.1 pF that extra coupling cost about 7 mV. With the fit corrected the model gave 2.4 % on those cells. The sleep range's bias then added holds of 5 and 2.5 pF on vcm_t and vcm_b, and the model's common-mode nodes answer them where the transistors hardly do; no run has yet shown why, or how much of today's 4.6 % that is.

The same bench records, from the model and unbound, line steps (VIN 1.5 to 1.95 V and back with 1 us edges; the model prints the signed largest move, the line bench its size) and supply rejection from 100 Hz to 10 MHz, which the benches line and psrr measure on the transistors:

| case at tt | model | transistors (line, psrr) |
|---|---|---|
| line step up, down, high range, 0 mA | -77.8, -52.6 mV | 75.4, 63.0 mV |
| line step up, down, high range, 20 mA | -57.0, -54.1 mV | 60.1, 57.0 mV |
| line step up, down, low range, 0 mA | -87.5, -81.1 mV | 80.6, 96.1 mV |
| line step up, down, low range, 5 mA | -68.0, -69.5 mV | 69.5, 78.5 mV |
| PSRR, high range, 20 mA, 1 kHz / 10 kHz / 100 kHz / 1 MHz | 34.6 / 29.2 / 11.5 / 8.8 dB | 35.7 / 30.2 / 12.0 / 7.9 dB |
| PSRR, low range, 5 mA, the same | 37.7 / 23.7 / 7.0 / 7.6 dB | 39.1 / 24.0 / 6.6 / 5.8 dB |

`make model-records` runs longer sweeps at every corner into doc/model_records.md (on the cells of 7787c37; not rerun on these). The planted fault tests/faults/comp_coupling.patch (comp's coupling units wired as Miller units) is caught by undershoot_hi (217.7 to 260.9 mV in the CI run) and moves the model's undershoot from 79.4 to 251.2 mV at tt against 241.9 mV on the transistors (`signoff sim signoff/succor.toml model --corner tt` on a patched copy of commit f4db357, which has this commit's model equations but the sleep lines and ota_t's mirror fit before their last change; not rerun on this commit). The equations, the run that fits each parameter and a check of the records against the transistors are in doc/design_notes.md (Model).

### Drawn core

The four cells of the core (err, ota_t, ota_b, dynbias) are drawn by layout/core.py and signed off alone by `signoff run signoff/core.toml`, which passes in the same CI run: DRC is clean in the kit's KLayout deck and in Magic's full rules, every cell matches its schematic in LVS, and the planted layout fault (tests/faults/shared_well.patch, one n-well for each row instead of one for each group) is caught by LVS of err, which finds vout and v1 shorted. The row core_function runs benches/core.sp on the extracted cells (capacitance only), with VREF feeding v1 through 1 kOhm in place of lvgc, bench current sources at the bias cell's high-range levels, the OTA inputs held at vcm_t and vcm_b through resistors, the kick capacitors from VOUT (0.8, 1.8 and 5.4 pF), and the full 4.5 mm pass device with 9.1 pF of Miller and 12.7 pF of coupling capacitance (ideal capacitors, no nulling resistor) and 100 pF of load.

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| core_function, worst of 0 and 20 mA, extracted | at most 36 mV | 4.46 mV | 4.60 mV | 4.95 mV |

| cell | area (um2) | LVS | extracted wiring capacitance |
|---|---|---|---|
| err | 9760.8 | 42 devices and 11 ports match | 633 fF |
| ota_t | 3252.4 | 37 devices and 6 ports match | 363 fF |
| ota_b | 741.0 | 14 devices and 7 ports match | 107 fF |
| dynbias | 1289.4 | 18 devices and 6 ports match | 73 fF |

ota_t grew from 922 to 3252 um2 with its 1200 um2 MOS hold on the mirror gate and the pull units, and dynbias from 493 to 1289 um2 with Xcg and its six sinks.

![drawn core](doc/core_layout.png)

Each cell is drawn as rows of devices, with a tap strip under every row and a channel of horizontal met2 tracks above it, one track for each net of the row. Every source, drain and gate contact rises on its own met1 strap to its net's track, and a net that appears in several channels is joined by a met3 column where its tracks overlap. The tracks follow the order in which their nets first appear in the row, unless the row names an order. dynbias names one for both rows, because MD3's diode node must stay light: Xcg sits under MD3 and MD2, the diode track runs nearest the p row with vin between it and vdyn, which moves against it, and the kick track keeps off ibn, Xcg's gate. The diode node then carries 7.2 fF of wiring, 0.7 fF of it to vdyn. The p rows sit in n-wells, one for each group of the placement, tied to that group's body net. M3 is interdigitated with ML7 and the ibn diode, and M1 and ML6 are each split in two and placed as a common centroid in three wells (M1, ML6 twice, M1), because M1's well is tied to vout and ML6's to v1. Each OTA pair is split into four units a side in a common-centroid row, and the mirror units sit side by side. Dummies close every matched row, with all their terminals on their group's body net (vss, vin, or vout in M1's wells), so LVS drops them.

The script reads every device's w, l and nf from cells/*.spice, so a resize needs only `make gds`. The placement in layout/core.py (PLACEMENT) names every instance by its name in the netlist, and a name listed k times is drawn as k parallel units. When an instance is added or renamed, its name must be put into its cell's PLACEMENT entry, and until it is the script stops and names what it misses.

## How it works

The error stage (cells/err.spice) is the heart of the loop. M3 sinks 2I from node x, M4 sources I into the pass gate, and the cascode M2 carries I from the gate to x, so M1 carries I. When VOUT falls, M1 starves, M2 takes the difference from the gate, and the pass device conducts more. I is 4.5 uA in the high range, about 1.25 uA in the low range and about 0.12 uA in sleep. M1 and ML6 are lvt devices in wells tied to their sources, sized for strong inversion in the high range, so that vset stays near 0.4 V and ML7 keeps its headroom at slow_cold.

At no load the pass device would carry only M1's current, and its gm would fall to two or three times that of M1, which costs most of the phase margin. A minimum load of 3I from VOUT (repeated units of the error-stage mirror) and a 9.1 pF Miller capacitor with 200 Ohm in series (cells/comp.spice) keep loop_cg above 45 degrees from no load to full load in every range. loop_cg crosses over in the MHz, but VOUT's recovery after a step at light load, and the supply ripple that gets through, follow the slower regulation bandwidth gm(M1) / (2 pi (Cm + Cc)). So the Miller and coupling capacitors are as small as the margin and the undershoot allow: 9.1 and 12.7 pF.

The transient path has two routes into the gate. The first has no dead band. A 12.7 pF coupling capacitor from VOUT into x (cells/comp.spice) draws C dVOUT/dt out of x as VOUT falls, and M2 takes that charge from the gate. The second route is the boost. Each transient OTA watches VOUT through its own high-pass (ota_t 2 pF and 260 kOhm, 306 kHz; ota_b 4 pF and 1.04 MOhm, 38 kHz, so that M3B stays on through a recovery of several us). Each OTA has a built-in offset (ota_b 2:1 in its mirror, ota_t 11:4 against its mirror and two pull units), so its output rests at a rail and the boost devices are off with a dead band wider than 5 sigma of the OTA's offset. Each OTA output is a diode, and the boost devices mirror it: M3B at 25x and dynbias's MD4 for an undershoot, M4B at 160x for an overshoot. The boost current is therefore a bounded multiple of the OTA's output current, which keeps the boost loop from ringing.

Kick capacitors from VOUT (cells/hpf.spice) start each boost with the edge rather than after its high-pass and dead band. Each of them lands on a node that is held against vss, so a supply step leaves it alone, and each kicked node returns through a device that a supply step does not switch off:

| kick | capacitor | lands on | effect |
|---|---|---|---|
| kick_ota | 0.8 pF | ota_b's NMOS mirror gate | on a fall of VOUT the output units let go of vbn sooner |
| kick_dyn | 1.8 pF | the source of Xcg, a common-gate lvt NMOS in dynbias between MD3's diode and six sink units | on a fall Xcg carries more, and MD3 and MD2 (3x) raise vdyn with the coupling current, so M2 can carry it without x falling into M3B's saturation voltage; the capacitor also slows MD4's pull on the same node |
| kick_tail | 5.4 pF | ota_t's tail line (ibn_ota) | on a rise the tail and the two pull units on ota_t's output carry tens of times their rest current, so M4B comes on while the release edge still runs |

kick_dyn is also a path of the common-gate loop. Above its corner, gm(Xcg) over the kick capacitor, it feeds VOUT into M2's gate with a flat gain of about Vov(MD1) / (2 n Vt), and at light load in the high range, where the pass device's pole lies below the crossover, it sets the crossover and the margin. So the sinks hold Xcg and MD3 at three times the line and MD2 mirrors three times, which raises the corner (from about 2.3 to about 3.4 MHz) and the diode node's pole, and MC7, whose gate loads vdyn, is a quarter of M2's width. At ss, 1.95 V, 85 C with the passives low and 0.5 mA, vdyn then lags the inverse of VOUT by 3 degrees at 10 MHz instead of 14 (doc/design_notes.md, Error stage and loop).

In revision 4 the dynbias and ota_t kicks held PMOS mirror gates on vin to VOUT, so a supply step acted on the transient path like a move of VOUT and line_lo missed at every corner. A 1200 um2 MOS capacitor now holds ota_t's mirror gate to vin, so the load keeps its rest current while the kicked tail raises the other side. The kick capacitors carry no DC, so the rest currents stay as the mirrors set them.

A release is ended by turning the pass device off, not by draining VOUT. M4B does not drive the gate directly. It sources into MS, a diode-connected PMOS of 675 um from the pass gate (15 % of the pass width, 60 % of segment 0), so the pull-up can never exceed a fixed share of the pass current: it is strong while the pass device still carries the load and fades as the gate reaches the base-load level, so the gate is not wound past it and the next step finds the loop where it was (burst_hi, burst_lo).

The pass device (cells/pass.spice) is 4.5 mm of pfet_01v8 at L = 0.18 um in four segments. Segment 0 is always joined, and it alone serves the low range and sleep. Segments 1 to 3 join through a weak switch, and a strong switch closes about 1 us later through a local RC delay. They leave by opening both switches while a weak pull-up takes the gate to vin over about 1 us. The three off segments leak at most 8.9 nA into the gate at fast_hot (vg_leak), under a fifth of the sleep range's I. pass.spice is written by cells/make_pass.py; edit the script, not the netlist.

The bias (cells/bias.spice) is a weak-inversion beta multiplier on res_high_po, a quarter-current core (0.125 uA a branch, 688 kOhm) that runs in every range. A capacitor holds the start-up device on during the supply ramp, and an off NMOS leaks enough to keep the zero-current state from being a DC solution. The OTA common-mode levels (vcm_t, vcm_b) come from one 0.4 uA branch on the core's pg, so no range change moves the current that sets them. The low- and high-range units of each line sit on pg_awake, the diode of six copies of the core's right branch, which `awake` switches: in sleep a drain switch takes the copies off and a clamp holds pg_awake at vin, so every awake unit is off, and each line keeps only its sleep group on pg. The high-range units are switched in their drains by bias_hi. Both controls pass slow inverters, and holds on pg, pg_awake, nref, vcm_t and vcm_b keep the levels through an edge. A 3 pF capacitor from the ibp_err line to vss holds M4's gate at its absolute level through a supply edge, so M4's current grows with VIN and pulls the pass gate up with the supply.

| line | high / low / sleep at tt | takes it |
|---|---|---|
| ibn_err | 1089 / 306 / 30.6 nA | err (I is 4x the line) |
| ibp_err | 560 / 157 / 16.0 nA | err's M4 (8x) |
| ibn_lv | 243 / 92 / 23 nA | lvgc |
| ibn_ota | 486 / 244 / 16.5 nA | ota_t (tail 4x, pull units 2x) |
| ibp_ota | 498 / 312 / 8.1 nA | ota_b (tail 4x) |
| ibn_dyn | 363 / 92 / 11.5 nA | dynbias |

These figures come from the bench bias_sleep (the bias cell with its real loads) in the same CI run.

### Range changes

The range sequencer rtl/rangectl.sv runs in the vin domain from the always-on 32.768 kHz clock. `sleep` and `hi` each pass two flops, `sleep` wins over `hi`, and the range then moves one step a clock along the thermometer code awake, bias_hi, en1, en2, en3. The high range has all five on, the low range awake alone and sleep none. Going to sleep, en3, en2 and en1 drop a clock apart, then bias_hi and then awake, and on waking awake rises first, so no clock moves more than one control and a reversal part way turns back from the step reached. The sleep loop needs about 30 us to recover from the bias step that awake makes (review finding R34), so after each step between the low range and sleep, either way, the code stays put for AWAKE_HOLD clocks (16, which is 32 us at the least clock period of 2 us). rst_n is asserted asynchronously and released through two flops, and reset selects the high range with awake high. A reset joins all three segments at once, but each still joins through its weak switch, so even a reset is a soft step.

`ready` is high only while the raw pins ask for the range that is in place (sleep high asks for sleep, otherwise `hi` chooses high or low), two clocks after the last step or AWAKE_HOLD + 1 clocks after a step of awake, and while no other request is in the synchronisers. It falls within a few ns of a pin edge, and a user who waits for `ready` never loads 20 mA while a lower range is still in place. A change between high and low reaches ready in seven to eight clocks, between low and sleep in 19 to 20, and between high and sleep in 23 to 24, which is about 730 us at 32.768 kHz (wake: 47.0 us at the 2 us clock). The benches run the clock faster (4 us in regulate and iq, 2 us in ready_step, sleep_glitch and wake, the least that the sequencer allows, because a clock must outlast the loop's recovery from one segment step and the 1 us join of a segment).

In the whole-circuit benches the cell `succor` (cells/ldo.spice) runs rangectl in Icarus through ngspice's d_cosim (build/rtl/rangectl_cosim.vvp, built by `make rtl`). Its pins come in through bridges with a single threshold at half the supply, and its outputs leave through two kit inverters from vin, so they reach the bias cell and the segments with real edges at vin level. The logic bench (benches/logic.py) runs a self-checking testbench against a reference model written apart from the RTL, through every change between the four pin states (sleep and hi changing on the same clock among them), a reversal after every clock count, reset in every state and at every clock of a change, reset taken in sleep, short pulses of both pins and random events, and an Icarus reset test that counts every unknown output bit after reset. flow/run.sh takes rangectl through the stock OpenROAD flow on sky130hd with a 50 ns clock and a 5 % derate, and flow/report.py times the routed layout at each Liberty file in a session of its own.

## Layout of the repository

| path | contents |
|---|---|
| cells/ | one leaf cell a file, and ldo.spice with `ldo_open` (loop break points brought out), `ldo` (ports vin vout vref awake bias_hi en1 en2 en3 vss) and `succor` (ports vin vout vref hi sleep clk rst_n ready vss, with the sequencer) |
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

Required tools: `signoff` (the project's sign-off command), ngspice 45 with the SKY130 kit under PDK_ROOT, Python 3 with numpy, scipy and pytest (the model's fits use scipy), the KLayout Python module at PYTHON_EXE (default /opt/eda/bin/python3) for the layout, Icarus Verilog 13 (iverilog, vvp, and ngspice's ivlng for d_cosim), OpenVAF for the model, OpenROAD, Yosys with read_slang and OpenROAD-flow-scripts at FLOW_HOME for the flow bench, and make. Only a `signoff` run whose last line is SIGNOFF PASS is signed off. In the CI run of 66530ce core.toml ends in SIGNOFF PASS, and succor.toml ends in SIGNOFF OPEN because four rows of the sleep range miss and stand on signoff/pending, so the regulator as a whole is not signed off.

| command | what it does |
|---|---|
| `make` | the whole circuit at typical: regulate and step_hi through `signoff sim`, printing their figures |
| `make test` | what CI runs: pytest, then `signoff run` on each configuration in signoff/ |
| `signoff sim signoff/succor.toml BENCH --corner tt` | one bench at one corner while working (add `--schematic` for the schematic core) |
| `make gds` | draws the core into build/gds (every target that runs signoff does this first) |
| `signoff run signoff/core.toml` | DRC, LVS, extraction, core_function and the layout fault of the drawn core, in under a minute |
| `make records` | the schematic records into doc/records.md (about 2 minutes on 8 cores) |
| `make crossings` | every row at the nine crossings, drawn core extracted, into doc/crossings.md, outside CI (65 minutes on 8 cores beside a CI run) |
| `make crossings-doc` | writes doc/crossings.md again from the last crossings run |
| `make layout-plot` | redraws doc/core_layout.png from build/gds |
| `make rtl` | compiles rangectl for d_cosim into build/rtl (every target that runs signoff does this first) |
| `make logic` | the logic bench into build/logic |
| `make flow` | rangectl through the OpenROAD flow into build/flow, then its route violations, slack and supply current (about a minute on 2 cores) |
| `make model` | compiles models/succor.va into build/model/succor.osdi (the bench `model` does this when the file is older than its source) |
| `make model-records` | the model's supply rejection and line steps over loads, supplies and corners into doc/model_records.md, in a virtual environment with scipy (about 5 minutes) |
| `make plots` | the datasheet's plots in doc/ (load steps in every range, loop gain, PSRR, line steps) from build/signoff/succor/spec, in a virtual environment with matplotlib |
| `bash .ci/run` | CI: installs pytest, numpy and scipy in a fresh virtual environment, then `make test` |
