Design review
=============

The plan (architecture revision 2) was reviewed before any design work by reviewers who had only the specification and the plan, its transient section was reviewed again at revision 3, and revision 4 was reviewed before its first step was built. The tables keep each finding with its severity, the fix as built, the test or run that covers it and its result now. Results come from the CI run of commit 7787c37 (``bash .ci/run`` on a clean clone: ``signoff run signoff/succor.toml`` and ``signoff run signoff/core.toml``), in which the whole-circuit benches simulate err, ota_t, ota_b and dynbias from their extracted layout and the other cells from their schematics, unless the row says otherwise. Schematic records come from ``make records`` on the same cells (doc/records.md). Where a finding needs a part that is not built, the row says so and the part is on signoff/pending.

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
     - Worst sample at slow_cold: 1.19 % (slow_cold sample 33) VOUT error (limit 3 %). Rest current of M3B and M4B at most 0.12 % of I (low range, fast_hot), against 2 %.
   * - R2
     - serious
     - The dead band of R1 keeps the boost gm out of the small-signal loop.
     - loop_cg at 0, 0.1, 1, 5 and 20 mA (high) and 0, 0.05, 1 and 5 mA (low), every corner, OTAs live, coupling capacitor in place.
     - Least margin 50.8 deg at tt, 51.7 deg at slow_cold, 51.7 deg at fast_hot, each at 0.1 mA in the high range (limit 45).
   * - R3
     - serious
     - M1 and ML6 in strong inversion (gm/Id 10 at 1 uA, 5.8 at 4.5 uA). Because that still left gm(pass) at 2 to 3.4 times gm(M1) at no load, a minimum load of 3I from VOUT was added. comp was 29 pF with 200 Ohm on the error-stage side of the break, and is 9.1 pF since revision 4 (R18).
     - loop_cg at every corner, OTAs live (CI). loop_cg_quiet, the same bench with both OTA tails off, at every corner on the schematic (records).
     - OTAs live: no-load margin 69.4 deg (high) and 66.1 deg (low) at tt, full load 63.4 deg (20 mA), least 50.8 deg (0.1 mA). Tails off: least margin 50.6, 51.4 and 51.7 deg at tt, slow_cold and fast_hot.
   * - R4
     - serious
     - Diode-loaded OTA outputs with M3B at 25x and a faster ota_b mirror (L = 1). In revision 3 the coupling capacitor and the kick capacitors start the response with the edge, and a kick into ota_b's mirror brings vbn's crossing forward.
     - step_hi and step_lo print t_vbn_ns, the time from the step until vbn passes 0.5 V, and the peak boost current, at every corner.
     - vbn crosses at 33.0 ns (high) and 48.0 ns (low) at tt, 39.9 and 57.9 ns at slow_cold. The boost now finishes the recovery, and undershoot_hi and undershoot_lo are met at every corner (R12).
   * - R5
     - serious
     - M1, ML6 and ML5 are pfet_01v8_lvt in wells tied to their sources. ML7 got a cascode on vdyn for mirror accuracy.
     - dropout at slow_cold prints the headroom of M3 and ML5 at 1.38 V. The headroom of ML7 and its cascode comes from the schematic records. vout_err at slow_cold.
     - Headroom of M3 120 mV and ML5 119 mV, ML7 124 mV and its cascode 61 mV. vout_error met (1.19 %).
   * - R6
     - serious
     - The pass device is 4.5 mm of pfet_01v8 at L = 0.18 um in four segments (two 562.5 um instances each, because the kit bins on width up to 1.01 mm). Its gate capacitance came out at 4.8 pF (high) and 1.1 pF (low), half the plan's figure, and the loop and transient budgets use these.
     - dropout at slow_cold; M1's current against its replica at no load in both ranges at every corner (records).
     - Dropout 88.7 mV (limit 200). I(M1)/I at fast_hot, no load: 0.97 (high), 0.97 (low).
   * - R7
     - serious
     - Every branch is in the quiescent count. The minimum load of R3 adds 3I (13.5 / 3 uA), so the total is over the 30 / 10 uA budget but inside the 60 / 20 uA limits.
     - iq in both ranges at every corner (the rows bind tt). The iq bench runs the whole IP with rangectl in Icarus through d_cosim, so the output buffers and segment drivers are in the figure. Icarus draws no supply current, so the sequencer's own share is estimated from the routed layout by OpenSTA's report_power (tt Liberty at 1.8 V, a 32.768 kHz clock, hi and rst_n at rest).
     - 39.8 uA (high) and 14.3 uA (low) at tt; 52.6 and 19.0 uA at fast_hot. The low range rose by 1.6 uA when its ibn_err line went from eight to ten units (R18). Sequencer: 11.3 nA (Liberty estimate).
   * - R8
     - serious
     - Segments join through a weak switch, the strong switch closes about 1 us later, and a weak pull-up releases a leaving segment over about 1 us.
     - regulate at every corner runs rangectl through d_cosim (4 us clock), changes range both ways at 0 and at 5 mA, and pulses rst_n for 2 us in the low range at 5 mA, which joins all three segments at once. The project row range_glitch holds the worst move to 120 mV.
     - range_glitch 60.2 mV at tt, 78.5 mV at slow_cold, 59.9 mV at fast_hot. The reset pulse alone: 60.2 / 77.9 / 59.9 mV. Met.
   * - R9
     - minor
     - The pass device is regular Vt at L = 0.18 um.
     - M1's current against its replica at no load, both ranges, every corner (records).
     - 0.97 (high) and 0.97 (low) at fast_hot. The minimum load of 3I also takes up to 3I of pass leakage before M1's current moves.
   * - R10
     - minor
     - bias has no ibn_rep. ML7 mirrors from err's own ibn diode beside M3.
     - By construction: the netlist's connectivity, and ngspice prints no floating-node warning.
     - Holds by construction.
   * - R11
     - minor
     - hi is a vin-level input in every bench (its source is at the supply).
     - iq at fast_hot, in CI through the project rows iq_hi_corners and iq_lo_corners.
     - 52.6 uA (high) and 19.0 uA (low) at fast_hot.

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
     - burst_hi 92.3 / 86.1 / 96.7 mV and burst_lo 109.1 / 105.2 / 116.5 mV at tt / slow_cold / fast_hot. Met. Both rose because the release now ends within the gap: after a 2 us gap the burst's undershoot (92.3 mV at tt) is that of a single step from rest (94.6 mV), where in revision 3 the load came back onto a VOUT still high from its 347 mV overshoot.
   * - C2
     - serious
     - ``ready`` in rtl/rangectl.sv is high only while the raw ``hi`` pin matches the range in place, two clocks after its last step, and while no other request is in the synchroniser. It falls combinationally with the ``hi`` edge.
     - ready_step (project rows ready_step and ready_fall): hi rises in the low range at 0.1 mA with the fastest allowed clock (2 us), and the load ramps to 20 mA in 200 ns as soon as ready is high. The logic bench checks ready against its reference model on every clock and hi edge.
     - Undershoot 96.1 / 85.9 / 104.7 mV (limit 180); ready falls 2.1 / 2.3 / 2.0 ns after the hi pin. Met.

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
     - Least x 178 mV (high) and 85 mV (low) at slow_cold. x_headroom least 215.5 mV (high) and 100.8 mV (low), at slow_cold. undershoot_hi 94.6 / 85.9 / 102.6 mV and undershoot_lo 96.7 / 90.6 / 106.8 mV at tt / slow_cold / fast_hot.
   * - R13
     - serious
     - The common-mode generators run at 0.4 uA in both ranges, and the switched line units keep their gates on pg and nref, which hold 5 pF each, so a range change moves vcm_t and vcm_b only by coupling.
     - regulate changes range both ways at 0 and 5 mA at every corner, printing vbn, vbp and range_glitch_mv (through rangectl). bias_start prints the largest input that a range change puts on each OTA against its dead band.
     - ota_t sees 11.1 mV against a 16.2 mV dead band, ota_b 6.5 against 31.4 mV (tt). In regulate, vbn's peak on the change to the low range at 5 mA is 98 mV at tt and 71 mV at fast_hot, below the 0.5 V at which M3B starts to conduct. At slow_cold it is 692 mV (718 mV at 0 mA), so ota_b now fires on that change, where it peaked at 80 mV in revision 3. No run has traced why yet. range_glitch still holds (R8).
   * - R14
     - serious
     - Neither fix of the review is built. The ota_t high-pass is at 153 kHz. Since revision 4 M4B is 160x the ota_t diode but pulls the gate up only through MS, and the kicks into ota_t's mirror and tail start it on a fast rise of VOUT (R23).
     - startup at every corner prints VOUT's climb rate after the ramp; step_hi and step_lo print settle_us.
     - Climb rate 30.0 mV/us at slow_cold (19.5 mV/us in revision 3, under the review's 25 mV/us). The startup row holds: 21.8 us at slow_cold (limit 50). settle_us, now to 12 mV and over both edges, is 3.13 us (high) and 7.17 us (low) at tt (R18).
   * - R15
     - serious
     - No clamp. The coupling capacitor makes the next undershoot independent of where the gate stopped after a release (C1), and M4B is a bounded 160x mirror whose pull-up MS caps at a share of the pass current (R23).
     - burst_hi and burst_lo at gaps from 20 ns to 2 us at every corner, measured from the VOUT that settled before each burst, with the burst overshoot printed apart. regulate at no load at fast_hot (no clamp in place).
     - As C1. Burst overshoot 164.0 mV (high) and 118.2 mV (low) at fast_hot. regulate at fast_hot: function_corners 9.0 mV.
   * - R16
     - minor
     - M1 and ML6 are each split in two and drawn as a common centroid in three separate n-wells (M1, ML6 twice, M1) at the well spacing, with dummies on the outer edges.
     - DRC and LVS of err in core.toml; the planted fault shared_well.patch draws one well for each row and must fail LVS of err; vout_err's 40 samples on the extracted err.
     - DRC clean, LVS of err: 42 devices and 11 ports match (MS is the 42nd). The fault is caught (vout and v1 shorted). vout_err worst sample 1.19 % (slow_cold sample 33).
   * - R17
     - minor
     - The iq rows judge the extracted core, and the schematic is recorded beside it.
     - iq at tt on both views: CI (extracted), and ``make records`` (schematic).
     - Extracted 39.8 / 14.3 uA, schematic 39.8 / 14.3 uA (high / low, tt).

Revision 4: the transient envelope
----------------------------------

Revision 4 was reviewed by one reviewer who had only the specification and the plan. R18, R23, R24, R25 and R30 belong to its first step, the release path and the faster loop, which is built. R19 to R22 and R26 to R29 belong to the sleep range, the trimmed reference and the drawn pass device, which are not built yet: each stands on signoff/pending under its own key. Results in this table come from the CI run of commit 7787c37, with the core extracted, unless the row says otherwise.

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
     - loop_cg at 0, 0.1, 1, 5 and 20 mA (high) and 0, 0.05, 1 and 5 mA (low) at every corner, printing each crossover; settle_hi and settle_lo at every corner, both edges, to 12 mV.
     - loop_cg's least margin is 50.8 / 51.7 / 51.7 deg at tt / slow_cold / fast_hot, at 0.1 mA in the high range (limit 45). Its crossover at tt is 1.12 MHz at no load, 3.69 MHz at 0.1 mA and 127 MHz at 20 mA (high), and 316 kHz at no load and 58.8 MHz at 5 mA (low). settle_hi 3.13 / 2.61 / 3.01 us (limit 4) and settle_lo 7.17 / 5.99 / 6.73 us (limit 8), each on the step up. Met. At the crossings (``make crossings`` on the same cells, schematic, doc/crossings.md) settle_hi reaches 4.59 us at ff_rc_high and settle_lo 9.99 us at ff_rc_high and 8.43 us at ff_hot_low, on signoff/pending as crossing_settle.
   * - R19
     - serious
     - Not yet built: there is no sleep range.
     - None yet (sleep_glitch). Key R19_sleep_glitch on signoff/pending.
     - Open.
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
     - No drain on VOUT is built. The release turns the pass device off: a kick of 3.6 pF from VOUT into ota_t's mirror gate and one of 5.4 pF into its tail reference start ota_t with VOUT's rise, and M4B (160 times the ota_t diode) pulls the gate up through MS, a diode-connected copy of the pass device (675 um) from the same gate, so the pull-up can never exceed a fixed share of the pass current and the gate is not wound past its base-load level.
     - step_hi and step_lo at every corner (overshoot_hi, overshoot_lo, burst_hi, burst_lo, and the undershoot rows with 10 % of margin); make crossings (schematic).
     - overshoot_hi 139.7 / 116.8 / 164.0 mV (limit 180) and overshoot_lo 107.0 / 95.9 / 117.7 mV (limit 120), from 347 / 282 / 377 and 283 / 253 / 310 mV in revision 3. Met. undershoot_hi 94.6 / 85.9 / 102.6 mV keeps 43 % of margin and undershoot_lo 96.7 / 90.6 / 106.8 mV keeps 11 % at fast_hot (10 % is 108 mV). burst_hi and burst_lo at most 96.7 and 116.5 mV (fast_hot). At the crossings overshoot_hi reaches 183.5 mV at ff_rc_high (crossing_overshoot_hi on signoff/pending), and undershoot_lo is met but keeps under 10 % of margin at ff_rc_high and ff_hot_low, 113.9 and 111.9 mV (crossing_undershoot_lo_margin).
   * - R24
     - minor
     - As R23: the release ends by turning the pass device off at the base-load level, and the loop brings VOUT back, with no fast drain.
     - settle_hi and settle_lo at every corner, on both edges; make crossings.
     - The release settles to 12 mV in 1.04 / 0.61 / 1.46 us (high) and 0.65 / 2.35 / 0.53 us (low) at tt / slow_cold / fast_hot, so the step up is the later edge at every corner, and settle_hi and settle_lo are met as in R18. The crossings' settling misses are on the step up too (crossing_settle).
   * - R25
     - minor
     - The capacitor from vin to the gate is not built. A 3 pF hold capacitor on the ibp_err line keeps M4's gate at its absolute level through a supply edge, so M4 pulls the gate up with VIN.
     - line at no load and full load in both ranges, both ways, at every corner (line_hi, line_lo); psrr at 1 kHz to 1 MHz (psrr_full_load, a stretch row).
     - line_hi 129.5 / 149.8 / 124.6 mV (limit 180), met. line_lo 174.9 / 195.6 / 165.9 mV (limit 120), missed at every corner: it stands on signoff/pending as succor:spec:line_lo with four recorded attempts (doc/design_notes.md, Transient envelope), so succor.toml ends in SIGNOFF OPEN. Schematic what-ifs there put the cause in the dynbias and ota_t mirror kick capacitors (99.7 / 100.7 mV at tt / slow_cold without both). At the crossings line_lo is 158.3 to 190.0 mV (crossing_line_lo). psrr_full_load, a stretch row, is 6.5 / 5.3 / 8.6 dB against 20 dB; at tt in the high range at 20 mA the rejection is 35.7 / 29.7 / 6.5 / 2.3 dB at 1 kHz / 10 kHz / 100 kHz / 1 MHz.
   * - R26
     - minor
     - Not yet built: there is no sleep range and no step_sl bench.
     - None yet (x_headroom_sleep). Key R26_x_headroom_sleep on signoff/pending.
     - Open.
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
     - ready rises 15.0 us after hi with the 2 us clock. ready_step 96.1 / 85.9 / 104.7 mV against the settled repeat's 96.1 / 85.5 / 104.8 mV, so ready_step_match is -0.01 / 0.49 / -0.03 % (limit 10 %), and against step_hi's 94.6 / 85.9 / 102.6 mV at most 2.1 % apart. The logic bench: 0 mismatches in 9328 checks, and the planted fault ready_early.patch (ready after one held clock) gives 449 and is caught. At the crossings ready_step_match is at most 0.77 %.
