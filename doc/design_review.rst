Design review
=============

The plan (architecture revision 2) was reviewed before any design work by reviewers who had only the specification and the plan. The table keeps each finding with its severity, the fix as built, the test or run that covers it and its result now. Results come from ``signoff run signoff/succor.toml`` on the schematic (commit 0a9672e) unless the row says otherwise. Where a finding needs a part that is not built, the row says so and the part is on signoff/pending.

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
     - Each transient OTA has a built-in offset (ota_b 2:1, ota_t 7:4 in its mirror), so its output rests at a rail. Its output is a diode, and M3B, M4B and MD4 mirror that diode, so the boost devices are off at rest with the OTA's dead band in front of them.
     - vout_err at slow_cold with 40 mismatch samples prints the boost rest currents as a share of I. regulate prints them at no load in both ranges at every corner.
     - Worst sample at slow_cold: 2.24 % VOUT error (limit 3 %). Rest currents under 1e-6 % of I in vout_err, and at most 0.03 % (low range, fast_hot) in regulate, against 2 %.
   * - R2
     - serious
     - The dead band of R1 keeps the boost gm out of the small-signal loop.
     - loop_cg at 0, 0.1, 1, 5 and 20 mA (high) and 0, 0.05, 1 and 5 mA (low), every corner, OTAs live.
     - Least margin 52.4 deg at tt, 51.4 deg at slow_cold, 57.5 deg at fast_hot (limit 45).
   * - R3
     - serious
     - M1 and ML6 in strong inversion (gm/Id 10 at 1 uA, 5.8 at 4.5 uA). Because that still left gm(pass) at 2 to 3.4 times gm(M1) at no load, a minimum load of 3I from VOUT was added, and comp is 29 pF with 200 Ohm on the error-stage side of the break.
     - loop_cg at every corner, OTAs live. The run with the OTA tails off is not built yet.
     - No-load margin 76.5 deg (high) and 69.4 deg (low) at tt; full load 52.4 deg (20 mA). OTA tails off: not run.
   * - R4
     - serious
     - Diode-loaded OTA outputs with M3B at 25x and a faster ota_b mirror (L = 1). The OTA tails stay at 2 / 1.2 uA.
     - step_hi and step_lo print t_vbn_ns, the time from the step until vbn passes 0.5 V, at every corner.
     - 30.4 ns (high) and 57.0 ns (low) at tt, against about 12 and 25 ns in the budget. undershoot_hi and undershoot_lo are missed at every corner and pending.
   * - R5
     - serious
     - M1, ML6 and ML5 are pfet_01v8_lvt in wells tied to their sources. ML7 got a cascode on vdyn for mirror accuracy.
     - dropout at slow_cold prints the headroom of ML7, its cascode, M3 and ML5 at 1.38 V. vout_err at slow_cold.
     - Headroom 47, 137, 46 and 118 mV. vset near 0.4 V. vout_error met (2.24 %).
   * - R6
     - serious
     - The pass device is 4.5 mm of pfet_01v8 at L = 0.18 um in four segments (two 562.5 um instances each, because the kit bins on width up to 1.01 mm). Its gate capacitance came out at 4.8 pF (high) and 1.1 pF (low), half the plan's figure, and the loop and transient budgets use these.
     - dropout at slow_cold; regulate at fast_hot, no load, low range.
     - Dropout 83.2 mV (limit 200). I(M1)/I at fast_hot, no load: 0.99 (high), 0.97 (low).
   * - R7
     - serious
     - Every branch is in the quiescent count. The minimum load of R3 adds 3I (13.5 / 3 uA), so the total is over the 30 / 10 uA budget but inside the 60 / 20 uA limits.
     - iq at tt in both ranges. With rangectl clocked: not built.
     - 38.6 uA (high) and 12.1 uA (low) at tt.
   * - R8
     - serious
     - Segments join through a weak switch, the strong switch closes about 1 us later, and a weak pull-up releases a leaving segment over about 1 us.
     - regulate at every corner falls to the low range at 0 mA and returns at 5 mA, printing range_glitch_mv. The reset pulse needs rangectl and is pending.
     - 72.9 mV at tt, 61.8 mV at slow_cold, 85.5 mV at fast_hot, with all three segments switched at once from one source (the 120 mV project row comes with rangectl).
   * - R9
     - minor
     - The pass device is regular Vt at L = 0.18 um.
     - regulate prints I(M1)/I at no load in both ranges at every corner.
     - 0.99 (high) and 0.97 (low) at fast_hot. The minimum load of 3I also takes up to 3I of pass leakage before M1's current moves.
   * - R10
     - minor
     - bias has no ibn_rep. ML7 mirrors from err's own ibn diode beside M3.
     - By construction: the netlist's connectivity, and ngspice prints no floating-node warning.
     - Holds by construction.
   * - R11
     - minor
     - hi is a vin-level input in every bench (its source is at the supply).
     - iq at fast_hot, printed by ``signoff sim signoff/succor.toml iq --corner fast_hot``. The iq rows are bound at tt, so CI does not run this corner.
     - 50.7 uA (high) and 15.9 uA (low) at fast_hot.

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
     - A load step soon after a release found the pass gate wound up toward vin. M4B is now 10x its OTA diode instead of a rail-to-rail device, and the minimum load of 3I drains an overshoot faster. A clamp on the gate's upward travel is not built.
     - step_hi and step_lo run 20-0.1-20 mA and 5-0.05-5 mA bursts with gaps of 20 ns, 100 ns, 500 ns and 2 us, held by the project rows burst_hi and burst_lo at the undershoot limits.
     - burst_lo met at every corner (102.9 mV worst, fast_hot). burst_hi missed: 194.3 mV at tt and 237.8 mV at fast_hot, worst at the 2 us gap. Pending, with the clamp.
   * - C2
     - serious
     - rangectl is not built. Its description now requires ``ready`` to be high only while the raw ``hi`` pin matches the fully reached range, so that it falls with the ``hi`` edge.
     - The whole-circuit bench that applies 20 mA as soon as ``ready`` permits comes with rangectl.
     - Not built yet, on the pending list.
