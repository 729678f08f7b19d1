Design review
=============

The plan was reviewed twice before and during the first circuit, by reading and by hand calculation. This table keeps every finding that held for the plan, with its severity, the fix in the design or the reason for none, and the test or run that covers it. Figures are from ``signoff run signoff/nagel.toml`` on the schematic with estimated wire loads, at the four locked corners, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and what it showed
   * - Load release overshoots and recovers too slowly. At the 10 mA to 10 uA edge the gate must rise about 0.4 V late in the edge, and the amplifier gives only a few uA.
     - high
     - A large-error detector in nagel_ea lifts GATE at 40 times its excess current and drives the overshoot sink on VOUT at 100 times it through REL. The release is proportional to the overshoot, since a comparator chattered. The bleed is 50 uA.
     - Row recovery_fall, 1.36 to 1.53 us. Row overshoot, 69 to 81 mV. Row dip_fall, at most 12 mV. Rows release_sink, release_pullup and release_rest.
   * - Rising step settles too slowly at slow_cold, where the pass is in triode at 10 mA.
     - high
     - The 1:1000 sense finger feeds 15 to 18 uA at 10 mA into the tail and both folding nodes. The pass is sized at the cold slow corner.
     - Row recovery_rise, 1.01 to 1.11 us. Rows phase_margin_1m and phase_margin_10m, 87 to 90 degrees.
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
     - L of 0.18 um and a 50 uA bleed. The light-load gate still sits only 0.28 V below VIN at fast, where the folding source takes 0.23 V and the cascode is squeezed. This stays open. The regulation error at fast is 0.10 %.
     - Bench regulation prints vin_gate_0_v (0.28 V at fast, 0.42 to 0.85 V elsewhere) and fold_vsd_0_v (0.17 to 0.23 V).
   * - The corners miss slow and hot, where RC is highest and light-load gm lowest.
     - medium
     - The locked limits carry slow_hot.
     - Every row runs at slow_hot in CI. It is the worst corner for recovery, undershoot and PSRR at 1 kHz.
   * - Breaking the loop at GATE measures the Miller loop and hides an amplifier pole.
     - medium
     - nagel_core has a VSENSE port, and the loop bench breaks in series with VSENSE and again on GATE, taking the lower margin.
     - Bench loop prints both breaks. At 10 uA the GATE break sets the row (54.7 degrees at typical), elsewhere the VSENSE break does. Run once outside CI with 5 pF added on the mirror gate, pm_1m fell from 88 to 77 degrees at the VSENSE break and no row failed, so the planted fault still has to be chosen.
   * - Locked rows of kind models run no DRC or LVS, so extracted rows could be judged on the schematic.
     - high
     - Each drawn block will get its own configuration of kind analog and its layout key in signoff/nagel.toml.
     - Until then, signoff/pending flags every row that wants extracted transistors as judged on the schematic.
   * - PSRR at 1 MHz cannot reach 20 dB, since Cc ties the gate to VOUT.
     - low
     - No fix in this architecture. It is a stretch row.
     - Row psrr_1m, 1.1 to 2.5 dB, printed and gating nothing.
   * - The whole regulator is never laid out, only two separate cells, so no check sees a wrong connection, a spacing fault between the cells or coupling from the VOUT route to GATE.
     - high
     - nagel_ldo will be drawn from the two cells with its own DRC, LVS and extraction, and that netlist simulated. The two-cell netlist stays for the loop breaks, with wire loads taken from the top extraction. Pin positions and the 10 mA straps are to be planned with the top, before either cell is finished.
     - Not built yet. Listed as layout_top in signoff/pending.
   * - The overshoot sink sits in a block that cannot tell when VOUT is too high. Its bias voltages follow thresholds, and a slope detector would also fire on the way back from an undershoot.
     - high
     - The detector is in nagel_ea and compares FB with REF. It drives the GATE pull-up and, through a new port REL from nagel_ea to nagel_bias, the sink. It acts on level, not slope. The sink is off at rest and does not enter the small-signal loop.
     - Bench release holds VOUT at 1.17, 1.20, 1.23 and 1.30 V. The sink is 2 nA at rest, 0.19 to 0.54 mA at 1.30 V and still near zero at 1.23 V, so the plan's 0.3 mA at 30 mV is not met statically. The step rows are met because Cf passes the whole VOUT edge to FB.
