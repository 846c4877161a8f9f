Design review
=============

The plan (architecture revision 2) was reviewed before any design work by reviewers who had only the specification and the plan, its transient section was reviewed again at revision 3, revision 4 was reviewed before its first step was built, and revision 5 before the sleep range and the reference. The tables keep each finding with its severity, the fix as built, the test or run that covers it and its result now. Results come from the CI run of commit 66530ce (``bash .ci/run`` on a clean clone: ``signoff run signoff/succor.toml`` and ``signoff run signoff/core.toml``), in which the whole-circuit benches simulate err, ota_t, ota_b and dynbias from their extracted layout and the other cells from their schematics, unless the row says otherwise. Schematic records come from ``make records`` on the same cells (doc/records.md). Where a finding needs a part that is not built, the row says so and the part is on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 8 28 22 37

   * - id
     - severity
     - fix as built
     - test or run
     - result now
   * - R1
     - serious
     - Each transient OTA has a built-in offset (ota_b 2:1, ota_t 7:4 in its mirror), so its output rests at a rail. Its output is a diode, and M3B, M4B and MD4 mirror that diode, so the boost devices are off at rest with the OTA's dead band in front of them. The kick capacitors added in revision 3 carry no DC.
     - vout_err at slow_cold with 40 mismatch samples (extracted core). The boost rest currents in both ranges at every corner, from the schematic records.
     - Worst sample at slow_cold: 1.47 % (slow_cold sample 13) VOUT error (limit 3 %), and 1.40 % in sleep (vout_error_sleep, fast_hot sample 15). Rest current of M3B and M4B at most 0.12 % of I (low range, fast_hot; schematic records on the cells of 7787c37, not rerun). Since the kick ports of revision 5, ota_t's dead band is 6.4 / 3.5 / 9.6 mV at tt / slow_cold / fast_hot (bias_start), under the 5 sigma (about 6 mV) that this fix asked for at slow_cold and tt; on signoff/pending as ota_t_dead_band.
   * - R2
     - serious
     - The dead band of R1 keeps the boost gm out of the small-signal loop.
     - loop_cg at 0, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.7, 1, 5 and 20 mA (high) and 0, 0.05, 1 and 5 mA (low), every corner, OTAs live, coupling capacitor in place; make crossings with the drawn core extracted.
     - Least margin 53.8 deg at tt (0.25 mA), 54.5 deg at slow_cold (0.15 mA) and 54.5 deg at fast_hot (0.4 mA), in the high range (limit 45); in sleep at least 63.7 deg. At the crossings 45.81 deg at worst (ss_hot_rc_low, 0.5 mA).
   * - R3
     - serious
     - M1 and ML6 in strong inversion (gm/Id 10 at 1 uA, 5.8 at 4.5 uA). Because that still left gm(pass) at 2 to 3.4 times gm(M1) at no load, a minimum load of 3I from VOUT was added. comp was 29 pF with 200 Ohm on the error-stage side of the break, and is 9.1 pF since revision 4 (R18).
     - loop_cg at every corner, OTAs live (CI). loop_cg_quiet, the same bench with both OTA tails off, at every corner on the schematic (records).
     - OTAs live: no-load margin 95.1 deg (high), 82.0 deg (low) and 64.9 deg (sleep) at tt, full load 63.6 deg (20 mA), least 53.8 deg (0.25 mA). Tails off (schematic records on the cells of 7787c37, not rerun): least margin 50.6, 51.4 and 51.7 deg at tt, slow_cold and fast_hot.
   * - R4
     - serious
     - Diode-loaded OTA outputs with M3B at 25x and a faster ota_b mirror (L = 1). In revision 3 the coupling capacitor and the kick capacitors start the response with the edge, and a kick into ota_b's mirror brings vbn's crossing forward.
     - step_hi and step_lo print t_vbn_ns, the time from the step until vbn passes 0.5 V, and the peak boost current, at every corner.
     - vbn crosses at 36.7 ns (high) and 55.0 ns (low) at tt, 42.1 and 65.0 ns at slow_cold. The boost now finishes the recovery, and undershoot_hi and undershoot_lo are met at every corner (R12).
   * - R5
     - serious
     - M1, ML6 and ML5 are pfet_01v8_lvt in wells tied to their sources. ML7 got a cascode on vdyn for mirror accuracy.
     - dropout at slow_cold prints the headroom of M3 and ML5 at 1.38 V. The headroom of ML7 and its cascode comes from the schematic records. vout_err at slow_cold.
     - Headroom of M3 103 mV and ML5 123 mV at 1.38 V (dropout bench); ML7 124 mV and its cascode 61 mV (records on the cells of 7787c37, whose MC7 was regular Vt at M2's width). vout_error met (1.47 %).
   * - R6
     - serious
     - The pass device is 4.5 mm of pfet_01v8 at L = 0.18 um in four segments (two 562.5 um instances each, because the kit bins on width up to 1.01 mm). Its gate capacitance came out at 4.8 pF (high) and 1.1 pF (low), half the plan's figure, and the loop and transient budgets use these.
     - dropout at slow_cold; M1's current against its replica at no load in both ranges at every corner (records).
     - Dropout 89.3 mV (limit 200). I(M1)/I at fast_hot, no load: 0.97 (high), 0.97 (low) (records on the cells of 7787c37).
   * - R7
     - serious
     - Every branch is in the quiescent count. The minimum load of R3 adds 3I (13.5 / 3 uA), so the total is over the 30 / 10 uA budget but inside the 60 / 20 uA limits.
     - iq in both ranges at every corner (the rows bind tt). The iq bench runs the whole IP with rangectl in Icarus through d_cosim, so the output buffers and segment drivers are in the figure. Icarus draws no supply current, so the sequencer's own share is estimated from the routed layout by OpenSTA's report_power (tt Liberty at 1.8 V, a 32.768 kHz clock, hi and rst_n at rest).
     - 41.9 uA (high), 15.0 uA (low) and 1.96 uA (sleep) at tt; 55.3, 19.7 and 2.57 uA at fast_hot. Sequencer: 18.5 nA (Liberty estimate), with 17 flops for the sleep range.
   * - R8
     - serious
     - Segments join through a weak switch, the strong switch closes about 1 us later, and a weak pull-up releases a leaving segment over about 1 us.
     - regulate at every corner runs rangectl through d_cosim (4 us clock), changes range both ways at 0 and at 5 mA, and pulses rst_n for 2 us in the low range at 5 mA, which joins all three segments at once. The project row range_glitch holds the worst move to 120 mV.
     - range_glitch 66.9 mV at tt, 81.0 mV at slow_cold, 76.5 mV at fast_hot. The reset pulse alone: 66.9 / 66.6 / 76.5 mV. Met. A reset taken in sleep at 0.5 mA (sleep_glitch) moves VOUT by 146.6 / 109.1 / 137.5 mV, over 120 mV at tt and fast_hot (R19).
   * - R9
     - minor
     - The pass device is regular Vt at L = 0.18 um.
     - M1's current against its replica at no load, both ranges, every corner (records).
     - 0.97 (high) and 0.97 (low) at fast_hot (records on the cells of 7787c37). The minimum load of 3I also takes up to 3I of pass leakage before M1's current moves. The off segments put at most 8.9 nA into the gate at fast_hot (vg_leak, R32).
   * - R10
     - minor
     - bias has no ibn_rep. ML7 mirrors from err's own ibn diode beside M3.
     - By construction: the netlist's connectivity, and ngspice prints no floating-node warning.
     - Holds by construction.
   * - R11
     - minor
     - hi is a vin-level input in every bench (its source is at the supply).
     - iq at fast_hot, in CI through the project rows iq_hi_corners and iq_lo_corners.
     - 55.3 uA (high), 19.7 uA (low) and 2.57 uA (sleep) at fast_hot; sleep is a vin-level pin as hi is.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 28 22 37

   * - id
     - severity
     - fix as built
     - test or run
     - result now
   * - C1
     - serious
     - A load step soon after a release found the pass gate wound up toward vin. M4B is a bounded mirror of its OTA diode (20x in revision 3), and the minimum load of 3I drains an overshoot. In revision 3 the coupling capacitor moves the gate as fast as VOUT moves, so the wound-up gate no longer decides the next undershoot. In revision 4 M4B is 160x and pulls the gate up through MS, a copy of the pass device, so it cannot wind the gate past its base-load level (R23). No clamp is built.
     - step_hi and step_lo run 20-0.1-20 mA and 5-0.05-5 mA bursts with gaps of 20 ns, 100 ns, 500 ns and 2 us, held by the project rows burst_hi and burst_lo at the undershoot limits.
     - burst_hi 91.2 / 88.8 / 97.6 mV and burst_lo 111.2 / 108.6 / 113.8 mV at tt / slow_cold / fast_hot. Met. The release now ends within the gap, so after a 2 us gap the high range's burst (91.2 mV at tt) dips about as far as a single step from rest (87.8 mV), where in revision 3 the load came back onto a VOUT still high from its 347 mV overshoot. burst_lo misses at four crossings (121.3 to 129.3 mV, crossing_burst on signoff/pending).
   * - C2
     - serious
     - ``ready`` in rtl/rangectl.sv is high only while the raw ``hi`` pin matches the range in place, two clocks after its last step, and while no other request is in the synchroniser. It falls combinationally with the ``hi`` edge.
     - ready_step (project rows ready_step and ready_fall): hi rises in the low range at 0.1 mA with the fastest allowed clock (2 us), and the load ramps to 20 mA in 200 ns as soon as ready is high. The logic bench checks ready against its reference model on every clock and hi edge.
     - Undershoot 86.5 / 85.0 / 93.7 mV (limit 180); ready falls 2.1 / 2.3 / 2.0 ns after the hi pin. Met. From sleep (wake): 87.3 / 141.0 / 93.8 mV.

Revision 3: the transient path and the drawn core
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 28 22 37

   * - id
     - severity
     - fix as built
     - test or run
     - result now
   * - R12
     - serious
     - M2 is 16 um (nf 4), and a 1.8 pF kick capacitor from VOUT pulls down the gate of dynbias's MD3 mirror, so vdyn rises with the coupling current rather than after vbn. The coupling capacitor was 29 pF, and is 12.7 pF since revision 4 (R18).
     - step_hi and step_lo at every corner on the extracted core print the least x and the peak vdyn, and the project rows x_headroom_hi and x_headroom_lo hold x above M3B's saturation voltage while M3B carries over a tenth of its peak.
     - Least x 179 mV (high) and 77 mV (low) at slow_cold. x_headroom least 143.9 mV (high) and 75.5 mV (low), at slow_cold. undershoot_hi 87.8 / 83.8 / 96.6 mV and undershoot_lo 89.4 / 85.0 / 100.0 mV at tt / slow_cold / fast_hot. Since revision 5 the dynbias kick drives the source of a common-gate NMOS (Xcg), so vdyn still rises with the coupling current. Drawn, MD3's diode node once took 14.5 fF of wiring (5.5 fF to vdyn), which cost undershoot_lo and pm_cg at the crossings; the layout now keeps it short and off vdyn (7.2 fF).
   * - R13
     - serious
     - The common-mode generator runs at 0.4 uA in every range from the always-on quarter core's pg, and the switched line units keep their gates on pg_awake or nref, so a range change moves vcm_t and vcm_b only by coupling; holds of 5 and 2.5 pF on vcm_t and vcm_b take that coupling (revision 5).
     - regulate changes range both ways at 0 and 5 mA at every corner, printing vbn, vbp and range_glitch_mv (through rangectl). bias_start prints the largest input that a range change puts on each OTA against its dead band.
     - ota_t sees 2.7 / 3.8 / 1.6 mV against dead bands of 6.4 / 3.5 / 9.6 mV, and ota_b 0 against 31.4 / 25.7 / 38.1 mV (tt / slow_cold / fast_hot), so a bias_hi edge now fires ota_t at slow_cold (ota_t_dead_band on signoff/pending). In regulate, vbn's peak on the change to the low range at 5 mA is 633 / 727 / 535 mV, so ota_b fires on that change at every corner (it peaked at 98 mV at tt in revision 4); no run has traced why yet. range_glitch still holds (R8).
   * - R14
     - serious
     - Neither fix of the review is built. The ota_t high-pass is at 153 kHz. Since revision 4 M4B is 160x the ota_t diode but pulls the gate up only through MS, and the kicks into ota_t's mirror and tail start it on a fast rise of VOUT (R23).
     - startup at every corner prints VOUT's climb rate after the ramp; step_hi and step_lo print settle_us.
     - Climb rate 69.2 mV/us at slow_cold (19.5 mV/us in revision 3, under the review's 25 mV/us), since ota_t's high-pass went to 306 kHz in revision 5. The startup row holds: 17.0 us at slow_cold (limit 50). settle_us, to 12 mV and over both edges, is 2.27 us (high) and 5.44 us (low) at tt (R18).
   * - R15
     - serious
     - No clamp. The coupling capacitor makes the next undershoot independent of where the gate stopped after a release (C1), and M4B is a bounded 160x mirror whose pull-up MS caps at a share of the pass current (R23).
     - burst_hi and burst_lo at gaps from 20 ns to 2 us at every corner, measured from the VOUT that settled before each burst, with the burst overshoot printed apart. regulate at no load at fast_hot (no clamp in place).
     - As C1. Burst overshoot 145.7 mV (high) and 103.3 mV (low) at fast_hot. regulate at fast_hot: function_corners 9.6 mV.
   * - R16
     - minor
     - M1 and ML6 are each split in two and drawn as a common centroid in three separate n-wells (M1, ML6 twice, M1) at the well spacing, with dummies on the outer edges.
     - DRC and LVS of err in core.toml; the planted fault shared_well.patch draws one well for each row and must fail LVS of err; vout_err's 40 samples on the extracted err.
     - DRC clean, LVS of err: 42 devices and 11 ports match (MS is the 42nd). The fault is caught (vout and v1 shorted). vout_err worst sample 1.47 % (slow_cold sample 13).
   * - R17
     - minor
     - The iq rows judge the extracted core, and the schematic is recorded beside it.
     - iq at tt on both views: CI (extracted), and ``make records`` (schematic).
     - Extracted 41.9 / 15.0 uA (high / low, tt, CI run of 66530ce); schematic 39.8 / 14.3 uA on the cells of 7787c37 (``make records`` was not rerun on these cells).

Revision 4: the transient envelope
----------------------------------

Revision 4 was reviewed by one reviewer who had only the specification and the plan. R18, R23, R24, R25 and R30 belong to its first step, the release path and the faster loop, and R19 and R26 to the sleep range, which are built. R20 to R22 and R27 to R29 belong to the trimmed reference and the drawn pass device, which are not built yet: each stands on signoff/pending under its own key. Results in this table come from the CI run of commit 66530ce, with the core extracted, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 8 28 22 37

   * - id
     - severity
     - fix as built
     - test or run
     - result now
   * - R18
     - serious
     - comp is 9.1 pF of Miller and 12.7 pF of coupling capacitance (five and seven units), down from 29 and 29 pF, so the regulation's bandwidth gm(M1) / (2 pi (Cm + Cc)) is about 2.7 times wider. No adaptive current is added to M1. The low-range ibn_err line has ten units and ibp_err five, so M1 carries 1.25 uA in the low range, for gm(M1) on the low range's tail. The units taken out and the margin each cost are in doc/design_notes.md (Transient envelope).
     - loop_cg at 0, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.7, 1, 5 and 20 mA (high) and 0, 0.05, 1 and 5 mA (low) at every corner, printing each crossover; settle_hi and settle_lo at every corner, both edges, to 12 mV.
     - loop_cg's least margin is 53.8 / 54.5 / 54.5 deg at tt / slow_cold / fast_hot, at 0.25, 0.15 and 0.4 mA in the high range (limit 45). Its crossover at tt is 789 kHz at no load, 4.13 MHz at 0.1 mA, 5.94 MHz at 0.2 mA and 126 MHz at 20 mA (high), 250 kHz at no load and 58.8 MHz at 5 mA (low), and 28 kHz at no load in sleep. settle_hi 2.27 / 1.47 / 2.46 us (limit 4) and settle_lo 5.44 / 4.33 / 5.34 us (limit 8), on the step up at tt and fast_hot and on the release at slow_cold. Met. At the crossings (``make crossings`` on the same cells, drawn core extracted, doc/crossings.md) settle_hi is met (3.98 us at worst) and settle_lo reaches 8.29 and 8.29 us at ff_rc_high and ff_hot_low_rc_high, on signoff/pending as crossing_settle.
   * - R19
     - serious
     - vcm_t and vcm_b come from one 0.4 uA branch on the always-on quarter core, so no awake edge changes the current that sets them, and holds of 5 and 2.5 pF take the coupling of the switched units. awake passes slow inverters, and rangectl holds the code for 16 clocks after a step of awake.
     - bias_sleep (the bias cell with its loads) prints vcm_t's and vcm_b's move across both awake edges against the project row vcm_awake (6 mV); sleep_glitch (sleep to low and back at 0 and 0.5 mA, and a reset in sleep, through rangectl at a 2 us clock) prints vbn, vbp, vcm_t and vcm_b against the row sleep_glitch (120 mV); the planted fault cm_awake.patch.
     - vcm_awake 2.11 / 1.66 / 2.73 mV at tt / slow_cold / fast_hot, met. At no load the changes into and out of sleep move VOUT by 47.9 / 52.3 / 43.5 mV and 21.7 / 22.4 / 26.0 mV. sleep_glitch is 146.6 / 109.1 / 146.2 mV, missed at tt and fast_hot, on the change from sleep to low at 0.5 mA and on the reset in sleep at 0.5 mA, where the sleep loop is still recovering from the 0.5 mA step; on signoff/pending as succor:spec:sleep_glitch. The fault cm_awake.patch (the common-mode branch on pg_awake) is caught by vcm_awake (352.4 to 528.8 mV).
   * - R20
     - serious
     - Not yet built: there is no sleep range and no on-chip reference.
     - None yet (iq_sleep_ref). Key R20_iq_sleep_ref on signoff/pending.
     - Open.
   * - R21
     - serious
     - Not yet built: there is no on-chip reference.
     - None yet (ref_switch). Key R21_ref_switch on signoff/pending.
     - Open.
   * - R22
     - serious
     - Not yet built: there is no trim bench.
     - None yet. Key R22_trim_time on signoff/pending.
     - Open.
   * - R23
     - minor
     - No drain on VOUT is built. The release turns the pass device off: a kick of 5.4 pF from VOUT into ota_t's tail line raises its tail and two pull units on its output with VOUT's rise (the 3.6 pF mirror kick of revision 4 is gone, R33), and M4B (160 times the ota_t diode) pulls the gate up through MS, a diode-connected copy of the pass device (675 um) from the same gate, so the pull-up can never exceed a fixed share of the pass current and the gate is not wound past its base-load level.
     - step_hi and step_lo at every corner (overshoot_hi, overshoot_lo, burst_hi, burst_lo, and the undershoot rows with 10 % of margin); make crossings (drawn core extracted).
     - overshoot_hi 126.5 / 107.5 / 145.7 mV (limit 180) and overshoot_lo 101.7 / 93.6 / 103.2 mV (limit 120), from 347 / 282 / 377 and 283 / 253 / 310 mV in revision 3. Met. undershoot_hi 87.8 / 83.8 / 96.6 mV keeps 46 % of margin and undershoot_lo 89.4 / 85.0 / 100.0 mV keeps 17 % at fast_hot (10 % is 108 mV). burst_hi and burst_lo at most 97.6 and 113.8 mV (fast_hot). At the crossings overshoot_hi is at most 161.9 mV, undershoot_lo at most 113.9 mV (met, without the 10 % margin), and overshoot_lo at most 119.4 mV (ss_hot_rc_high, met).
   * - R24
     - minor
     - As R23: the release ends by turning the pass device off at the base-load level, and the loop brings VOUT back, with no fast drain.
     - settle_hi and settle_lo at every corner, on both edges; make crossings.
     - The release settles to 12 mV in 0.46 / 1.47 / 0.59 us (high) and 3.71 / 4.33 / 2.66 us (low) at tt / slow_cold / fast_hot, so the step up is the later edge at tt and fast_hot and the release at slow_cold, and settle_hi and settle_lo are met as in R18. The crossings' settling misses are on the step up (crossing_settle).
   * - R25
     - minor
     - The capacitor from vin to the gate is not built. A 3 pF hold capacitor on the ibp_err line keeps M4's gate at its absolute level through a supply edge, so M4 pulls the gate up with VIN.
     - line at no load and full load in both ranges, both ways, at every corner (line_hi, line_lo); psrr at 1 kHz to 1 MHz (psrr_full_load, a stretch row).
     - line_hi 75.4 / 74.3 / 74.2 mV (limit 180) and line_lo 96.1 / 105.9 / 91.9 mV (limit 120) at tt / slow_cold / fast_hot, met, since the kick ports of revision 5 (R33); in revision 4 line_lo was 174.9 / 195.6 / 165.9 mV. At the crossings line_lo is at most 107.4 mV. psrr_full_load, a stretch row, is 12.0 / 11.4 / 13.8 dB against 20 dB (5.3 to 8.6 dB in revision 4); at tt in the high range at 20 mA the rejection is 35.7 / 30.2 / 12.0 / 7.9 dB at 1 kHz / 10 kHz / 100 kHz / 1 MHz.
   * - R26
     - minor
     - The sleep range runs ota_b, ota_t and dynbias on lines of 8.1, 16.5 and 11.5 nA (tt), and Xcg's kick raises vdyn with the coupling current.
     - step_sl at every corner prints the least x and x_margin_mv against the project row x_headroom_sleep.
     - x_headroom_sleep 99.7 / 27.6 / 174.3 mV at tt / slow_cold / fast_hot (least x 78 / 21 / 144 mV), met. The undershoot itself misses (R33's row set): undershoot_sleep 132.6 / 120.6 / 150.5 mV against 120.
   * - R27
     - minor
     - Not yet built: there is no on-chip reference.
     - None yet (vout_error_trim). Key R27_ref_offset on signoff/pending.
     - Open.
   * - R28
     - minor
     - Not yet built: there is no on-chip reference.
     - None yet (iq_ref, ref's area). Key R28_ref_area on signoff/pending.
     - Open.
   * - R29
     - minor
     - Not yet built: the pass device is not drawn, and its schematic has no straps.
     - None yet. Key R29_pass_straps on signoff/pending.
     - Open.
   * - R30
     - minor
     - ready rises two clocks after the last step (rtl/rangectl.sv), one clock later than before, so the last segment's strong switch has long closed; a full change takes up to about 245 us at 32.768 kHz. The logic bench's reference model counts the held clocks. The 126 mV dip at slow_cold was the deck's own start-up, not the switch: its fixed-current preload held VOUT down while the supply rose, so VOUT was still climbing when the load came. The deck now preloads through 12 kOhm and repeats the ramp 55 us later with the range long settled (doc/design_notes.md, Range sequencer in the whole circuit).
     - ready_step at every corner, with the project row ready_step_match (ready_step's undershoot against that of the same ramp 55 us later with the range long settled, at most 10 % apart), beside step_hi's undershoot; the logic bench with the planted fault ready_early.patch.
     - ready rises 15.0 us after hi with the 2 us clock. ready_step 86.5 / 85.0 / 93.7 mV, so ready_step_match is 0.58 / 4.95 / -0.86 % (limit 10 %), and against step_hi's 87.8 / 83.8 / 96.6 mV at most 3.0 % apart. The logic bench: 0 mismatches in 44,610 checks, and the planted fault ready_early.patch (ready after one held clock) gives 832 mismatches and is caught. At the crossings ready_step_match is at most 1.94 %.

Revision 5
----------

Revision 5 planned the sleep range (B) and the trimmed reference (C) on the built release path, and was reviewed by one reviewer who had the specification, the plan and the as-built cells. R31 to R33, R36, R37, R40 and R34's sleep half belong to the sleep range and the kick ports, which are built. R34's reference half, R35, R38 and R39 belong to the trimmed reference, which is not built yet. Results come from the CI run of commit 66530ce, with the core extracted, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 8 28 22 37

   * - id
     - severity
     - fix as built
     - test or run
     - result now
   * - R31
     - serious
     - The common-mode branch keeps 0.4 uA in all three ranges, on a quarter-current beta multiplier that runs in every range; the awake lines hang on a separate branch (pg_awake) that awake switches. A switched core resistor alone did not quarter the core (4.27 to 4.83 times over the corners; doc/design_notes.md, Sleep bias).
     - bias_sleep at every corner against the project row vcm_awake (6 mV); sleep_glitch printing vbn, vbp, vcm_t and vcm_b; iq_sleep.
     - vcm_awake 2.11 / 1.66 / 2.73 mV, met. iq_sleep 1.96 uA at tt (limit 2 uA), of which the bias cell draws 0.78 uA. The fault cm_awake.patch is caught (352.4 to 528.8 mV).
   * - R32
     - serious
     - The off segments' strong switches are kept. A bench of the pass cell alone found their leakage into vg at 8.9 nA at most at fast_hot (gate 0.1 to 1 V below vin), under the review's 66 nA estimate and under a fifth of the sleep range's I (about 0.12 uA).
     - leak (the pass cell alone) against the project row vg_leak (20 nA); vout_err_sl at slow_cold (1.5 V) and fast_hot (1.95 V), 0 and 0.5 mA, 40 samples, against vout_error_sleep (3 %).
     - vg_leak 0.02 / 0.003 / 8.9 nA at tt / slow_cold / fast_hot (schematic of pass), met. vout_error_sleep 1.14 % (slow_cold sample 34) and 1.40 % (fast_hot sample 15), met; VOUT at rest in sleep 1.197 / 1.200 / 1.204 V.
   * - R33
     - serious
     - Every kick capacitor lands on a node held against vss: ota_b's NMOS mirror gate (0.8 pF), the source of a common-gate NMOS Xcg in dynbias (1.8 pF), and ota_t's tail line (5.4 pF), which drives two pull units on ota_t's output; the kicks into vin-referenced PMOS gates are gone, and no bleed was needed. Four attempts on the old port and the new design are in doc/design_notes.md (Kick ports, revision 5).
     - line at every corner, every range, printing M4B's VSG, vdyn and the kicked nodes in sleep, against line_hi, line_lo and line_sleep.
     - line_lo 96.1 / 105.9 / 91.9 mV (limit 120), met for the first time; line_hi 75.4 / 74.3 / 74.2 mV. line_sleep 199.1 / 194.1 / 209.0 mV against 120, missed: at 0.5 mA the rising supply still fires ota_t (M4B's VSG reaches 0.79 V at tt) and leaves VOUT 70 mV low for tens of us, and the falling supply takes it further down (doc/design_notes.md, Sleep transient); on signoff/pending as succor:spec:line_sleep.
   * - R34
     - serious
     - Sleep half: rangectl holds the code for 16 clocks (AWAKE_HOLD) after each step of awake, so the least clock period stays 2 us; ready rises 17 clocks after such a step. The reference half is not built.
     - sleep_glitch and wake at the 2 us clock; the logic bench with sequences into and out of sleep. Key R34_ref_start on signoff/pending for the reference half.
     - wake 47.0 us from the sleep pin to ready and 87.3 / 141.0 / 93.8 mV for 20 mA then (limit 180), met. sleep_glitch as in R19. The logic bench: 0 mismatches in 44,610 checks, 0 unknown bit-cycles in 12,360 after reset.
   * - R35
     - serious
     - Not yet built: there is no trimmed reference.
     - None yet. Key R35_trim_constant_error on signoff/pending.
     - Open.
   * - R36
     - minor
     - The minimum load stays at 3I in sleep.
     - loop_cg in sleep at 0, 5, 50 and 500 uA (the locked row pm_cg).
     - pm_cg in sleep 64.9 / 66.9 / 86.9 / 92.5 deg at 0, 5, 50 and 500 uA at tt; least in sleep 63.7 deg (fast_hot, no load). The row's least margin stays in the high range, at 0.15 to 0.4 mA.
   * - R37
     - minor
     - The loop benches' sleep sweep has 0, 5, 50 and 500 uA.
     - loop_cg and loop_lv at every corner (pm_cg, pm_lv).
     - pm_cg 53.8 / 54.5 / 54.5 deg and pm_lv 54.5 / 54.0 / 65.1 deg (limit 45); pm_lv's least is in sleep at every corner.
   * - R38
     - minor
     - Not yet built: there is no trim.
     - None yet. Key R38_trim_monotonic on signoff/pending.
     - Open.
   * - R39
     - minor
     - Not yet built: there is no on-chip reference.
     - None yet. Key R39_ref_switch_sleep on signoff/pending.
     - Open.
   * - R40
     - minor
     - Each bench's time is recorded; no long ramp moved to a make target.
     - the CI log's time.
     - The CI run of 2016107, alone on 8 cores, took 25 min 27 s in all, under the 30 minutes aimed at, with the spec stage at 928 s and the planted faults at 562 s; the run of 66530ce, whose figures this table quotes, took 69 min 38 s while ``make crossings`` ran on the same cores, and the run of 98cf7b2 37 min 28 s. At one corner in the run of 2016107 (from the run folders' file times): dropout 542 s (slow_cold only, a DC sweep that steps gmin at each of its points), step_hi and step_lo 137 to 155 s (a largest time step of 2.5 ns over 100 us), line 109 to 118 s, sleep_glitch 97 to 116 s, regulate 101 to 109 s, ready_step 79 to 84 s, wake 69 to 81 s, iq 42 to 65 s, step_sl 45 to 53 s, loop_cg 32 to 49 s, bias_sleep 36 to 44 s, and the model bench 417 s (tt only). These take more than the plan's 60 s at one corner and are not split yet.

Found at the crossings
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 28 22 37

   * - id
     - severity
     - fix as built
     - test or run
     - result now
   * - X1
     - serious
     - dynbias's kick path lagged near the light-load crossover; sinks, MD2 and MC7 resized.
     - loop_cg at nine crossings (make crossings).
     - pm_cg at least 45.81 deg (ss_hot_rc_low, 0.5 mA), from 39.44.
