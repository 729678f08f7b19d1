Design review
=============

The plan was reviewed twice before the first circuit, by reading and by hand calculation, and the first circuit's changes to the plan were reviewed once more with short simulations. This table keeps every finding that held, with its severity, the fix in the design or the reason for none, and the test or run that covers it. Figures are from ``signoff run signoff/nagel.toml`` on the schematic with estimated wire loads, at the four locked corners, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and what it showed
   * - Load release overshoots and recovers too slowly. At the 10 mA to 10 uA edge the gate must rise about 0.4 V late in the edge, and the amplifier gives only a few uA.
     - high
     - A large-error detector in nagel_ea lifts GATE in proportion to its excess current and drives the overshoot sink on VOUT through REL. A comparator chattered, so the release is proportional.
     - Row recovery_fall, 1.30 to 1.80 us. Row overshoot, 84 to 108 mV. Row dip_fall, at most 6 mV. Rows release_sink, release_pullup and release_rest.
   * - Rising step settles too slowly at slow_cold, where the pass is in triode at 10 mA.
     - high
     - The 1:1000 sense finger feeds 15 to 18 uA at 10 mA into the tail and both folding nodes. The pass is sized at the cold slow corner.
     - Row recovery_rise, 1.02 to 1.14 us. Rows phase_margin_1m and phase_margin_10m, 87 to 90 degrees.
   * - Pass device sized at the wrong temperature. The short pfet's threshold rises about 0.16 V at -40 C.
     - high
     - The pass is 250 fingers of 10 um at L 0.18 um, sized at ss, -40 C and VIN 1.49 V. The plan's 1000 to 1400 um would give about 5 mA there.
     - Row pass_drive at slow_cold and slow_hot, 10.9 mA and 42.3 mA against 10.04 mA.
   * - Degeneration multiplies the current-source mismatch and noise.
     - high
     - No degeneration. The pair runs in weak inversion on a 4 uA tail, with 40 um2 inputs, 100 um2 folding sources and 50 um2 mirror devices.
     - Row ea_offset, worst of 40 samples 4.8 mV against 10 mV. Row output_error_mc, worst 0.51 %. Row output_noise, 25 to 35 uVrms. The model's referral factors are not built yet.
   * - No room at the top of the gate swing when fast and hot, so the amplifier gain collapses at light load.
     - medium
     - L of 0.18 um and a 40 uA bleed. The light-load gate still sits only 0.26 V below VIN at fast, where the folding source takes 0.22 V and the cascode is squeezed. This stays open. The regulation error at fast is 0.10 %.
     - Bench regulation prints vin_gate_0_v (0.26 V at fast, 0.40 to 0.84 V elsewhere) and fold_vsd_0_v (0.17 to 0.24 V).
   * - The corners miss slow and hot, where RC is highest and light-load gm lowest.
     - medium
     - The locked limits carry slow_hot.
     - Every row runs at slow_hot in CI. It is the worst corner for recovery, undershoot and PSRR at 1 kHz.
   * - Breaking the loop at GATE measures the Miller loop and hides an amplifier pole.
     - medium
     - nagel_core has a VSENSE port, and the loop bench breaks in series with VSENSE and again on GATE, taking the lower margin.
     - Bench loop prints both breaks. At 10 uA the GATE break sets the row (51.8 degrees at typical against 55.9 at the VSENSE break), elsewhere the VSENSE break does. Run once outside CI on an earlier cut, 5 pF added on the mirror gate moved pm_1m from 88 to 77 degrees at the VSENSE break and failed no row, so the planted fault still has to be chosen.
   * - Locked rows of kind models run no DRC or LVS, so extracted rows could be judged on the schematic.
     - high
     - Each drawn block will get its own configuration of kind analog and its layout key in signoff/nagel.toml.
     - Until then, signoff/pending flags every row that wants extracted transistors as judged on the schematic.
   * - PSRR at 1 MHz cannot reach 20 dB, since Cc ties the gate to VOUT.
     - low
     - No fix in this architecture. It is a stretch row.
     - Row psrr_1m, 1.1 to 2.4 dB, printed and gating nothing.
   * - The whole regulator is never laid out, only two separate cells, so no check sees a wrong connection, a spacing fault between the cells or coupling from the VOUT route to GATE.
     - high
     - nagel_ldo will be drawn from the two cells with its own DRC, LVS and extraction, and that netlist simulated. The two-cell netlist stays for the loop breaks, with wire loads taken from the top extraction. Pin positions and the 10 mA straps are to be planned with the top, before either cell is finished.
     - Not built yet. Listed as layout_top in signoff/pending.
   * - The overshoot sink sits in a block that cannot tell when VOUT is too high. Its bias voltages follow thresholds, and a slope detector would also fire on the way back from an undershoot.
     - high
     - The detector is in nagel_ea and compares FB with REF. It drives the GATE pull-up and, through a new port REL from nagel_ea to nagel_bias, the sink. It acts on level, not slope, and it is off at rest.
     - Bench release holds VOUT at 1.17, 1.20, 1.23 and 1.30 V. The sink is 2 nA at rest and 0.13 to 0.20 mA at 1.30 V. It is still small at 1.23 V, so the plan's 0.3 mA at 30 mV is not met statically. The step rows are met because Cf passes the whole VOUT edge to FB.
   * - The release and boost mirrors copied 0.06 um2 diodes at 20 to 100 times. Over 40 samples at typical the sink spread 21 times, 13 samples recovered in more than 2 us and two never settled. One sample oscillated at 1.7 MHz after power-up with no load step.
     - high
     - The detector tail is 12 uA, every release and boost mirror copies unit fingers inside one model bin, the diodes are 1 um2 or more, and the trip is at 70% of the tail.
     - Rows recovery_fall_mc and startup_mc, 40 samples at every corner. Worst recovery 1.99 us, worst start-up 9.9 us.
   * - Partial load steps recover more slowly than the full step, because their overshoot lands near the release threshold.
     - medium
     - Not fixed yet. The step bench takes the step height as a parameter.
     - Row recovery_fall_partial, steps to 0.3, 1 and 3 mA at every corner. It misses at fast with 2.12 us for 1 mA and 2.04 us for 0.3 mA, and stays on the pending list.
   * - VOUT is unregulated while IBIAS is absent, since the bias block has no start-up and nothing holds GATE. VOUT reached 1.7 V at fast.
     - low
     - The README states that IBIAS must come no later than VIN. A hold-off on GATE is not built.
     - Run once outside CI at typical and fast on an earlier cut. Listed as ibias_sequence in signoff/pending.
