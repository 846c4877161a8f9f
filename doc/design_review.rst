Design review
=============

The plan (architecture revision 2) was reviewed before any design work by reviewers who had only the specification and the plan, and its transient section was reviewed again at revision 3. The tables keep each finding with its severity, the fix as built, the test or run that covers it and its result now. Results come from the CI run of commit 06b6198 (``signoff run signoff/succor.toml`` and ``signoff run signoff/core.toml``), in which the whole-circuit benches simulate err, ota_t, ota_b and dynbias from their extracted layout and the other cells from their schematics, unless the row says otherwise. Schematic records come from ``make records`` on the cells of commit a302c4d, which have not changed since (doc/records.md). Where a finding needs a part that is not built, the row says so and the part is on signoff/pending.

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
     - Worst sample at slow_cold: 1.32 % (slow_cold sample 12) VOUT error (limit 3 %). Rest current of M3B and M4B at most 0.031 % of I (low range, fast_hot), against 2 %.
   * - R2
     - serious
     - The dead band of R1 keeps the boost gm out of the small-signal loop.
     - loop_cg at 0, 0.1, 1, 5 and 20 mA (high) and 0, 0.05, 1 and 5 mA (low), every corner, OTAs live, coupling capacitor in place.
     - Least margin 51.3 deg at tt, 50.5 deg at slow_cold, 56.3 deg at fast_hot (limit 45).
   * - R3
     - serious
     - M1 and ML6 in strong inversion (gm/Id 10 at 1 uA, 5.8 at 4.5 uA). Because that still left gm(pass) at 2 to 3.4 times gm(M1) at no load, a minimum load of 3I from VOUT was added, and comp is 29 pF with 200 Ohm on the error-stage side of the break.
     - loop_cg at every corner, OTAs live (CI). loop_cg_quiet, the same bench with both OTA tails off, at every corner on the schematic (records).
     - OTAs live: no-load margin 63.6 deg (high) and 65.9 deg (low) at tt, full load 51.3 deg (20 mA). Tails off: least margin 50.8, 50.1 and 55.6 deg at tt, slow_cold and fast_hot.
   * - R4
     - serious
     - Diode-loaded OTA outputs with M3B at 25x and a faster ota_b mirror (L = 1). In revision 3 the coupling capacitor and the kick capacitors start the response with the edge, and a kick into ota_b's mirror brings vbn's crossing forward.
     - step_hi and step_lo print t_vbn_ns, the time from the step until vbn passes 0.5 V, and the peak boost current, at every corner.
     - vbn crosses at 31.4 ns (high) and 47.6 ns (low) at tt, 37.7 and 55.0 ns at slow_cold. The boost now finishes the recovery, and undershoot_hi and undershoot_lo are met at every corner (R12).
   * - R5
     - serious
     - M1, ML6 and ML5 are pfet_01v8_lvt in wells tied to their sources. ML7 got a cascode on vdyn for mirror accuracy.
     - dropout at slow_cold prints the headroom of M3 and ML5 at 1.38 V. The headroom of ML7 and its cascode comes from the schematic records. vout_err at slow_cold.
     - Headroom of M3 120 mV and ML5 119 mV, ML7 124 mV and its cascode 61 mV. vout_error met.
   * - R6
     - serious
     - The pass device is 4.5 mm of pfet_01v8 at L = 0.18 um in four segments (two 562.5 um instances each, because the kit bins on width up to 1.01 mm). Its gate capacitance came out at 4.8 pF (high) and 1.1 pF (low), half the plan's figure, and the loop and transient budgets use these.
     - dropout at slow_cold; M1's current against its replica at no load in both ranges at every corner (records).
     - Dropout 84.8 mV (limit 200). I(M1)/I at fast_hot, no load: 0.97 (high), 0.97 (low).
   * - R7
     - serious
     - Every branch is in the quiescent count. The minimum load of R3 adds 3I (13.5 / 3 uA), so the total is over the 30 / 10 uA budget but inside the 60 / 20 uA limits.
     - iq in both ranges at every corner (the rows bind tt). The iq bench runs the whole IP with rangectl in Icarus through d_cosim, so the output buffers and segment drivers are in the figure. Icarus draws no supply current, so the sequencer's own share is estimated from the routed layout by OpenSTA's report_power (tt Liberty at 1.8 V, a 32.768 kHz clock, hi and rst_n at rest).
     - 39.7 uA (high) and 12.7 uA (low) at tt; 52.6 and 16.9 uA at fast_hot. Sequencer: 10.4 nA (Liberty estimate).
   * - R8
     - serious
     - Segments join through a weak switch, the strong switch closes about 1 us later, and a weak pull-up releases a leaving segment over about 1 us.
     - regulate at every corner runs rangectl through d_cosim (4 us clock), changes range both ways at 0 and at 5 mA, and pulses rst_n for 2 us in the low range at 5 mA, which joins all three segments at once. The project row range_glitch holds the worst move to 120 mV.
     - range_glitch 52.0 mV at tt, 72.0 mV at slow_cold, 60.2 mV at fast_hot. The reset pulse alone: 52.0 / 51.0 / 60.2 mV. Met.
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
     - 52.6 uA (high) and 16.9 uA (low) at fast_hot.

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
     - A load step soon after a release found the pass gate wound up toward vin. M4B is a bounded mirror of its OTA diode (20x), and the minimum load of 3I drains an overshoot. In revision 3 the coupling capacitor moves the gate as fast as VOUT moves, so the wound-up gate no longer decides the next undershoot. No clamp is built.
     - step_hi and step_lo run 20-0.1-20 mA and 5-0.05-5 mA bursts with gaps of 20 ns, 100 ns, 500 ns and 2 us, held by the project rows burst_hi and burst_lo at the undershoot limits.
     - burst_hi 42.5 / 28.9 / 58.9 mV and burst_lo 56.0 / 51.8 / 61.7 mV at tt / slow_cold / fast_hot. Met.
   * - C2
     - serious
     - ``ready`` in rtl/rangectl.sv is high only while the raw ``hi`` pin matches the range in place, two clocks after its last step, and while no other request is in the synchroniser. It falls combinationally with the ``hi`` edge.
     - ready_step (project rows ready_step and ready_fall): hi rises in the low range at 0.1 mA with the fastest allowed clock (2 us), and the load ramps to 20 mA in 200 ns as soon as ready is high. The logic bench checks ready against its reference model on every clock and hi edge.
     - Undershoot 88.9 / 126.1 / 97.0 mV (limit 180); ready falls 2.1 / 2.2 / 2.0 ns after the hi pin. Met.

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
     - M2 is 16 um (nf 4), and a 1.8 pF kick capacitor from VOUT pulls down the gate of dynbias's MD3 mirror, so vdyn rises with the coupling current rather than after vbn. The coupling capacitor is 29 pF.
     - step_hi and step_lo at every corner on the extracted core print the least x and the peak vdyn, and the project rows x_headroom_hi and x_headroom_lo hold x above M3B's saturation voltage while M3B carries over a tenth of its peak.
     - Least x 171 mV (high) and 74 mV (low) at slow_cold. x_headroom least 239.2 mV (high) and 106.5 mV (low), at slow_cold. undershoot_hi 89.7 / 81.1 / 97.7 mV and undershoot_lo 104.7 / 92.8 / 118.7 mV at tt / slow_cold / fast_hot.
   * - R13
     - serious
     - The common-mode generators run at 0.4 uA in both ranges, and the switched line units keep their gates on pg and nref, which hold 5 pF each, so a range change moves vcm_t and vcm_b only by coupling.
     - regulate changes range both ways at 0 and 5 mA at every corner, printing vbn, vbp and range_glitch_mv (through rangectl). bias_start prints the largest input that a range change puts on each OTA against its dead band.
     - ota_t sees 11.7 mV against a 16.2 mV dead band, ota_b 6.7 against 31.4 mV (tt). In regulate, vbn's peak on the change to the low range at 5 mA is 80 mV at slow_cold, far below the 0.5 V at which M3B starts to conduct, now that rangectl drops one segment a clock. range_glitch as in R8.
   * - R14
     - serious
     - Neither fix of the review is built. M4B is 20x the ota_t diode (for the low-range overshoot, see the design notes) and the ota_t high-pass is at 153 kHz.
     - startup at every corner prints VOUT's climb rate after the ramp; step_hi and step_lo print settle_us.
     - Climb rate 19.5 mV/us at slow_cold, under the review's 25 mV/us, as the review foresaw. The startup row still holds: 21.9 us at slow_cold (limit 50). settle_us 8.23 us (high) and 13.11 us (low) at tt.
   * - R15
     - serious
     - No clamp. The coupling capacitor makes the next undershoot independent of where the gate stopped after a release (C1), and M4B is a bounded 20x mirror.
     - burst_hi and burst_lo at gaps from 20 ns to 2 us at every corner, measured from the VOUT that settled before each burst, with the burst overshoot printed apart. regulate at no load at fast_hot (no clamp in place).
     - As C1. Burst overshoot 378.0 mV (high) and 310.6 mV (low) at fast_hot. regulate at fast_hot: function_corners 32.0 mV.
   * - R16
     - minor
     - M1 and ML6 are each split in two and drawn as a common centroid in three separate n-wells (M1, ML6 twice, M1) at the well spacing, with dummies on the outer edges.
     - DRC and LVS of err in core.toml; the planted fault shared_well.patch draws one well for each row and must fail LVS of err; vout_err's 40 samples on the extracted err.
     - DRC clean, LVS of err: 41 devices and 11 ports match. The fault is caught (vout and v1 shorted). vout_err worst sample 1.32 % (slow_cold sample 12).
   * - R17
     - minor
     - The iq rows judge the extracted core, and the schematic is recorded beside it.
     - iq at tt on both views: CI (extracted), and ``make records`` (schematic).
     - Extracted 39.7 / 12.7 uA, schematic 39.7 / 12.7 uA (high / low, tt).
