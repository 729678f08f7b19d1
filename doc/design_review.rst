Design review
=============

The plan was reviewed twice before the first circuit, by reading and by hand calculation. The first circuit's changes were reviewed once more with short simulations, and the second round of changes (unit-finger mirrors, the 1:250 sense finger, the new release strengths and the start-up hold) was reviewed again by working concrete cases through the schematic at the worst corners. The drawn regulator was then reviewed with short runs on the extracted cells and a fresh clone, and the plan for power-down, trim and current limit was reviewed by hand arithmetic at the worst corner before nagel_enable was built. The move of Cf to FB in the output trim was reviewed before it was built, by one reviewer with the specification and the changed plan only, on small decks of the divider, string and tree at every corner. The current limit was reviewed the same way before it was built, and the feedback clamp that its first drawn cut needed was reviewed with the revised limit, each by a reviewer with the specification and the changed plan only, on decks of their own with the kit's devices. The plan for EN levels and power-good was reviewed by hand arithmetic and short runs on the schematics before it was built, and the concrete netlists of the EN comparator, the power-good block and the start-up hold's reset were reviewed once more the same way, by a reviewer with the specification and the changed plan only. This table keeps every finding that held, with its severity, the fix in the design or the reason for none, and the test or run that covers it. Figures are from ``signoff run signoff/nagel.toml`` on the extraction of the drawn regulator, at the four locked corners, unless a row says otherwise.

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
     - Row recovery_fall, 1.42 to 1.62 us. Row overshoot, 51 to 74 mV. Row dip_fall, at most 6.9 mV. Rows release_sink, release_pullup and release_rest.
   * - Rising step settles too slowly at slow_cold, where the pass is in triode at 10 mA.
     - high
     - A 1:250 sense finger feeds a quarter of its current, 12 to 14 uA at 10 mA, into the tail and into each folding node. The pass is sized at the cold slow corner.
     - Row recovery_rise, 1.02 to 1.13 us. Rows phase_margin_1m and phase_margin_10m, 86 to 91 degrees.
   * - Pass device sized at the wrong temperature. The short pfet's threshold rises about 0.16 V at -40 C.
     - high
     - The pass is 250 fingers of 10 um at L 0.18 um, sized at ss, -40 C and VIN 1.49 V. The plan's 1000 to 1400 um would give about 5 mA there.
     - Row pass_drive at slow_cold and slow_hot, 10.9 mA and 42.3 mA against 10.04 mA, on the drawn array in signoff/nagel_pass.toml and in signoff/nagel.toml.
   * - Degeneration multiplies the current-source mismatch and noise.
     - high
     - No degeneration. The pair runs in weak inversion on a 4 uA tail, with 40 um2 inputs, 100 um2 folding sources and 64 um2 mirror devices.
     - Row ea_offset, worst of 40 samples 3.4 mV against 10 mV, on the schematic amplifier. Row output_error_mc, worst 0.67 % on the extracted regulator. Row output_noise, 29 to 39 uVrms. The model refers the amplifier's noise, the divider's and the reference's to VOUT and agrees with the regulator's .noise within 1 % at every corner (bench model).
   * - No room at the top of the gate swing when fast and hot, so the amplifier gain collapses at light load.
     - medium
     - L of 0.18 um and a 50 uA bleed. The light-load gate still sits only 0.27 V below VIN at fast, and the output cascode leaves saturation there. This stays open, and the loss is recorded in the injector row below. The regulation error at fast is 0.050 %.
     - Bench regulation prints vin_gate_0_v (0.27 V at fast, 0.41 to 0.84 V elsewhere). Bench headroom prints margin_10u_mv, negative at fast only.
   * - The corners miss slow and hot, where RC is highest and light-load gm lowest.
     - medium
     - The locked limits carry slow_hot.
     - Every row runs at slow_hot in CI. It is the worst corner for recovery, undershoot and PSRR at 1 kHz.
   * - Breaking the loop at GATE measures the Miller loop and hides an amplifier pole.
     - medium
     - nagel_core has a VSENSE port, and the loop bench breaks in series with VSENSE and again on GATE, taking the lower margin.
     - Bench loop prints both breaks and the row takes the lower. Row phase_margin_10u, 56.0 to 61.0 degrees. The planted fault cc_to_ground, Cc tied to VSS in the schematic and the layout, gave 8 to 12 degrees at 10 uA and is caught by phase_margin_10u.
   * - Locked rows of kind models run no DRC or LVS, so extracted rows could be judged on the schematic.
     - high
     - The core and the pass array each have a configuration of kind analog, and signoff/nagel.toml lists them with their layout and parasitics = "c", so every locked row runs on their extraction.
     - signoff/nagel_core.toml, signoff/nagel_pass.toml and signoff/nagel_ldo.toml pass DRC, LVS and extraction, with core_function, pass_drive and top_function met. The planted layout fault cf_flipped, the Cf array drawn turned over, is caught by the core's LVS. signoff/nagel.toml simulates the extractions that ``make extracted`` writes from the same layouts.
   * - PSRR at 1 MHz cannot reach 20 dB, since Cc ties the gate to VOUT.
     - low
     - No fix in this architecture. It is a stretch row.
     - Row psrr_1m, 0.62 dB (slow_hot) to 1.63 dB (slow_cold) on the extracted regulator, printed and gating nothing.
   * - The whole regulator is never laid out, only two separate cells, so no check sees a wrong connection, a spacing fault between the cells or coupling from the VOUT route to GATE.
     - high
     - layout/nagel_ldo.tcl places the pass array 7 um east of the core with the GATE pins level, and wires GATE, SENSE to ADPT, VIN and VOUT from the ends of the 6 um straps, and VSENSE on its own wire from the VOUT pin. A p-tap ring around the pass array ties its substrate to VSS. Every bench that places nagel_ldo simulates its extraction. The loop and headroom benches keep the two cells for the breaks, with the wiring capacitance taken from the regulator's extraction.
     - signoff/nagel_ldo.toml passes DRC, LVS, extraction and the LEF check, and row top_function is 0.0075 to 0.050 %. Every row of signoff/nagel.toml runs on the regulator's extraction. The wiring adds 24 fF in all, and phase_margin_10u is 56.0 degrees at its worst.
   * - The model's block runs with VOUT held and GATE free found a fold instead of the operating point at fast, because the sense current feeds the amplifier's tail. The search returned one point for every load, 0.4 to 1.1 mV from the regulator.
     - medium
     - The model bench holds GATE where the pass array delivers the load and searches VSENSE for zero amplifier output current, so the adaptive bias sits at its closed-loop value.
     - Rows model_dc_10u, model_dc_1m and model_dc_10m, at most 7 uV at every corner against 2 mV.
   * - The overshoot sink sits in a block that cannot tell when VOUT is too high. Its bias voltages follow thresholds, and a slope detector would also fire on the way back from an undershoot.
     - high
     - The detector is in nagel_ea and compares FB with REF. It drives the GATE pull-up and, through a new port REL from nagel_ea to nagel_bias, the sink. It acts on level, not slope, and it is off at rest.
     - Bench release holds VOUT at 1.17, 1.20, 1.23 and 1.30 V. The sink is at most 2 nA at rest and 0.31 to 0.42 mA at 1.30 V, and the pull-up 23 to 28 uA. The sink is still small at 1.23 V, so the plan's 0.3 mA at 30 mV is not met statically. The step rows are met because Cf passes the whole VOUT edge to FB.
   * - The release and boost mirrors copied 0.06 um2 diodes at 20 to 100 times. Over 40 samples at typical the sink spread 21 times, 13 samples recovered in more than 2 us and two never settled. One sample oscillated at 1.7 MHz after power-up with no load step.
     - high
     - The detector tail is 14 uA, every release and boost mirror copies unit fingers inside one model bin, and the diodes are 1 um2 or more.
     - Rows recovery_fall_mc and startup_mc, 40 samples at every corner on the extracted regulator. Worst recovery 1.74 us, worst start-up 12.1 us. Review runs at the four corners with 40 samples found no sink or boost current at rest above 1.7 nA.
   * - The release over-corrects. At fast, mismatch sample 29, VOUT peaked at 1.319 V after the falling edge and dipped 12.3 mV under its final value at 1.93 us, so recovery_fall was 1.993 us. REL let go slowly, with a 0.35 uA pull-down at slow_cold, and 50 fF more on REL, FB and X gave 2.057 us.
     - high
     - The mirrors were rebuilt from unit fingers, which showed that the detector had really tripped near 57% of its tail. The trip is now 8 of 14 uA (57%) by design. REL has a 2 uA pull-down and is fed at 4 times the excess, so the sink starts at 0.5 uA of excess and stops at once below it. The pull-up copies the detector diode 8 times, and the bleed is 50 uA.
     - Row recovery_fall, 1.42 to 1.62 us. Row recovery_fall_mc, worst 1.74 us of 160 samples. ``make wire-margin``, run once outside CI on the schematic with 50 fF more on REL, FB and X: worst 1.71 us over 160 samples.
   * - Mirrors cross model bins. The w=4 unit set a w=8 tail, a w=24 detector tail and a w=80 bleed in another bin (2.37, 7.3 and 24 times against 2, 6 and 20 at slow_cold), and the w=2.5 sense finger tracked the w=10 array from 1:256 to 1:692.
     - medium
     - Every ratio is a count of whole unit fingers of one width and length, NMOS w=4 l=2 at 2 uA and PMOS w=8 l=2.5 at 1 uA. The sense finger is one full finger of the array, 1:250, into a diode of four w=4 l=1 fingers with one-finger copies. Fingers whose mismatch sets an offset or a threshold are repeated instances, because copies made with m share one mismatch draw.
     - Row quiescent_current, 93.2 uA at typical, with the enable block's leg. Row ea_offset, worst 3.4 mV of 40 samples. The layout draws every finger at its schematic width, so the extraction keeps the bins (LVS of signoff/nagel_core.toml). Review runs found the sense ratio at 1:179 to 1:205 at 10 mA, since the sense drain sits at ADPT, about 0.6 V, rather than at VOUT. No row moves, and the ratio stays the same across the bins.
   * - The adaptive-bias injectors were in triode at 10 mA at every corner, and the folding sources sat 49 mV above saturation at slow_cold.
     - medium
     - The injectors now carry a quarter of the sense current at W/L 64. The cascodes are w=40 l=0.5 and the NMOS mirror w=16 l=4. At 10 uA and fast the gate sits 0.27 V below VIN and the output cascode is out of saturation by 55 mV. There the loop gain at 10 Hz is 57 dB against 87 to 92 dB elsewhere, the regulation error stays under 0.1 %, and PSRR at 1 kHz is judged at 1 mA, where the stack is saturated.
     - Rows headroom_1m and headroom_10m, 94.3 and 66.1 mV at the least (slow_cold), on the schematic of the amplifier and bias with the extracted pass. The bench prints margin_10u_mv, which is negative at fast only.
   * - A fast supply ramp carried VOUT to 1.8 V at fast. On a 1 us ramp the NMOS bias needed 1.5 us to charge its gates and GATE lagged VIN through Cc.
     - high
     - A start-up hold in nagel_ea keeps GATE at VIN until one PMOS unit has charged a 1.5 pF MIM node, CT, to within a threshold of VIN. The hold device is a pfet_01v8_lvt, w=8 l=1.
     - Row startup_peak, 1 us and 100 us ramps with the reference present or ramping, worst 1.209 V against 1.32 V. ``make startup-slow``, 1 ms ramps run once outside CI on the extracted regulator, worst 1.217 V, and 1.272 V for the power cycle after a 1 ms ramp.
   * - The start-up hold does not act again after VIN is switched off and on, since CT keeps a PMOS threshold. With 2 us off, VOUT peaked at 1.40 V at typical and 1.54 V at ff, 1.98 V, -40 C.
     - high
     - CT is emptied while the NMOS bias is down, by an NMOS whose gate a long PMOS lifts from VIN against one NMOS unit on BN. The low-threshold hold device engages at the start of the return, while CT still holds about 0.55 V.
     - Row restart_peak, VIN off for 2 us with 1 us edges, worst 1.205 V against 1.32 V.
   * - A brown-out below the specification's range that returns within 1 us overshoots. A dip to 0.8 V or 1.0 V for 10 us gave 1.24 to 1.52 V at typical and fast.
     - medium
     - The under-voltage lockout in nagel_enable asserts PD when VIN falls below about 1.3 V. PD empties CT, so the return repeats the start-up sequence.
     - Row brownout, dips to 0.8 V and 1.2 V for 10 us with 1 us edges at 10 uA and 120 Ohm, worst 1.205 V against 1.32 V.
   * - Recovery after partial load steps and the release at sf, 1.5 V, -40 C. A 1 mA step recovered in 2.12 us at fast, and at sf and -40 C the detector's FB side had no headroom, so the sink and the pull-up fell below their rows.
     - medium
     - The detector pair is nfet_01v8 instead of the low-threshold device, so its common source sits lower and the pair keeps its drain-source voltage. A low-threshold PMOS diode was tried for the same headroom and leaked 60 uA into the sink at rest at fast.
     - Row recovery_fall_partial, worst 1.76 us for a 0.3 mA step at slow_cold, against 2 us. ``make crossings`` at sf, 1.5 V, -40 C on the extracted regulator, with the trim at code 16: recovery_fall 1.38 us, release_sink 0.20 mA, release_pullup 17.1 uA, recovery_fall_partial at most 1.42 us.
   * - VOUT is unregulated while IBIAS is absent, since the bias block has no start-up. VOUT reached 1.7 V at fast on the first cut.
     - low
     - The start-up hold keeps GATE at VIN while the NMOS bias is down. The README asks for IBIAS no later than VIN.
     - Review runs outside CI on the hold before its reset was added: IBIAS 5 to 100 us late peaked at 1.21 V, and with IBIAS open VOUT stayed under 0.60 V.
   * - The power cycle at ss, 1.98 V and -40 C, a crossing that CI does not run, peaked at 1.343 V against 1.32 V.
     - medium
     - At cold and high supply the NMOS bias held its charge longest through the 2 us off time, so the hold reset acted latest. The under-voltage lockout now asserts PD as VIN falls, and PD empties CT, so the hold acts on every return.
     - ``make crossings``, run once outside CI on the extracted regulator, gives restart_peak 1.200 V at ss_cold_high_supply (doc/crossings.rst).
   * - The model's DC agreement is built in. Its VOUT is a DC search of the same closed-loop transistors, so the divider_unit fault moved VOUT to 1.2601 V and the model still agreed within 1 uV.
     - high
     - The model bench now builds VOUT from block runs that hold no closed loop. Beta comes from the divider and trim alone, the gate, gm and gds from the pass array alone, and the offset and gain from the amplifier and bias with GATE held and FB searched for zero output current. The load and line terms are the gate swing from gm and gds over that gain.
     - Rows model_dc_10u, model_dc_1m and model_dc_10m set this prediction against the extracted regulator at every corner, at most 0.48 mV (fast, 10 mA) against 2 mV, and rows model_trimmed_10u, model_trimmed_1m and model_trimmed_10m do so after a trim. The planted fault ea_pair_split draws the FB input device at half width and fails row ea_offset. Run once outside CI on a patched schematic at typical, before the injectors were lengthened and Cf moved to FB, it moved the model's VOUT to 1.22658, 1.22708 and 1.23009 V and the regulator's to 1.22659, 1.22712 and 1.23009 V.
   * - The main command failed on a fresh clone, since ``make typical`` did not build the extracted netlists that it simulates, and its banner called the run schematic.
     - medium
     - ``make typical`` builds the layout and the extractions first and names the netlist that it ran.
     - ``.ci/run`` runs ``make typical`` in its clean clone before ``make test``.
   * - A short at the output is not limited. 1 Ohm from VOUT to VSS draws 227 mA at typical and 339 mA at fast.
     - high
     - A current limit in nagel_ea compares a quarter of the sense current with 20 PMOS bias units and lifts GATE from VIN with 32 copies of the excess, a gain of 8 from excess sense current. It draws nothing at rest.
     - Row short_current, bench short: 28.2 to 33.2 mA at the four corners. limit_onset: 15.3 to 16.6 mA, limit_quiet: at most 0.03 %. The planted fault limit_pullup_units, with 4 pull-up fingers, draws 61.6 to 96.5 mA and is caught by short_current.
   * - The hold-reset pull-up XUP, w=0.42 l=20, failed the BSIM4 parameter check at ss (Pclm negative), and the benches ran only because the kit's settings skip that check.
     - medium
     - XUP is four w=0.42 l=5 devices in series. The adaptive-bias fingers and the detector pair, 1 um long, fell into the bin below under the check and are now 1.01 um long. signoff/nagel.toml turns the check on again for every bench.
     - ``make model-check``, an operating point of the schematic core at ss at -40 C and 125 C with the check on, passes with no parameter report. Every bench of ``signoff run signoff/nagel.toml`` runs with the check on.
   * - The release still over-corrected on partial steps. After a 0.2 mA step, recovery_fall was 1.933 us at typical.
     - medium
     - The release mirror unit is w=2 l=0.5, 1 um2 a finger, so RD follows the error and the pull-up lets go as the overshoot passes.
     - Row recovery_fall_partial, steps to 0.15, 0.2, 0.3, 1, 2 and 3 mA at every corner, worst 1.55 us (slow_hot, 3 mA) against 2 us.
   * - Three records disagreed with their runs: the headroom figures, the best figure of psrr_1m_stretch, and output_error_mc, which runs on the extracted regulator where the specification names schematic transistors.
     - low
     - The headroom row above gives 94.3 and 66.1 mV, signoff/pending gives 1.63 dB at slow_cold, and the README states that output_error_mc runs on the extracted regulator.
     - The records against the report of ``signoff run signoff/nagel.toml``.
   * - An under-voltage window from device thresholds would move with the pfet threshold over the corners, and PD was blind to bias loss. With IBIAS lost the pass leaks 1 to 3 uA at fast into an unloaded VOUT.
     - high
     - nagel_enable compares a 32-unit res_high_po divider of VIN with VREF on a tail mirrored from the IBIAS diode. A leaker of six long PMOS pulls the comparator to the fault state whenever the tail carries nothing, so PD asserts with IBIAS absent. PD opens every bias leg and discharges VOUT.
     - Rows uvlo_rising, 1.410 to 1.414 V against 1.49 V, uvlo_rising_mc, worst 1.425 V of 40 samples at fast, where the threshold is highest, and uvlo_falling, 1.308 to 1.312 V against at least 1.1 V. Row brownout, worst 1.205 V. Rows bias_loss, VOUT at most 3.9 mV (fast) with IBIAS absent and 120 kOhm, and bias_return, peak 1.204 V against 1.32 V.
   * - Power-down would still draw 4 uA through the bias mirrors, since XN1 and XN2 mirror 2 uA each from the IBIAS diode.
     - medium
     - Series switches open the drains of every bias leg, XN1 and XN2 among them, and the divider's foot.
     - Row off_current_typical, 4.2 nA against 1 uA. Row off_current, 3.34 uA (fast) at the worst corner against 10 uA.
   * - The wake-up budget assumed a slew that the amplifier does not have. With the boost held off the gate slews at 0.35 V/us and the wake-up takes about 10 to 11 us.
     - medium
     - The wake-up repeats the start-up sequence with the boost in use, since power-down empties CT.
     - Rows wake_up, at most 4.89 us (slow_cold) against 10 us, and wake_peak, at most 1.205 V against 1.32 V, at 10 uA and 120 Ohm. Rows en_glitch and en_glitch_return, EN low for 100 ns, 1 us and 10 us, peak at most 1.210 V and return within 4.86 us. Row off_vout, at most 3.9 mV 20 us after EN falls with 120 kOhm.
   * - The trim tree of the plan would not conduct at slow_cold. With VIN at 1.5 V the tap sits at 0.9 V, where an NMOS switch has 0.6 V of gate drive and a pfet_01v8 with its well at VIN is below threshold, so the tree would put a pole on the light-load crossover.
     - high
     - The 62 switches are pfet_01v8_lvt w=4 l=0.35 in an n-well tied to TOP, the top of the fine string, about 4 kOhm each at ss and -40 C.
     - Rows phase_margin_trim_10u, phase_margin_trim_1m and phase_margin_trim_10m run bench loop at codes 0 and 31 at every corner, at least 55.1, 85.6 and 85.6 deg. Rows release_sink_trim, release_pullup_trim and release_rest_trim run bench release at both codes, at least 0.305 mA and 22.7 uA and at most 0.0016 uA. Rows trim_step_min and trim_step_max, 0.197 % to 0.227 % at typical and slow_cold.
   * - A trim at 1 mA would not remove the offset at 10 mA, since the injectors' mismatch moves the offset by about 1.5 mV sigma between the loads. With half a 0.25 % step the trimmed error would be about 0.42 % before line, temperature and systematic terms.
     - medium
     - The step is 0.2 %, 64 segments of about 416 Ohm. The model carries the load-dependent offset of the adaptive bias as its own term of the trimmed budget.
     - Row trimmed_error trims each of 40 mismatch samples at 27 C, VIN 1.8 V and 1 mA by bisection and judges it at every corner at 10 uA, 1 mA and 10 mA, at most 0.230 % (slow_cold). Row model_trimmed_worst, the model's bound over its own 40 samples with a whole half step, at most 0.375 % (slow_cold) after the injectors were made eight w=8 l=1 fingers a side. With the first injectors of 16 um2 the bound was 0.563 % at slow_cold.
   * - Plan review of nagel_enable: the bias-loss leaker must beat the current that the tail copies with the IBIAS source absent, 10 to 18 nA through the 100 MOhm across the source.
     - high
     - The leaker of six pfet_01v8 w=0.42 l=8 carries 0.08 uA at slow_cold to 0.36 uA at fast in operating points of the enable block's schematic, four times or more the copied current.
     - Row bias_loss at every corner, 3.9 mV (fast) at most.
   * - Plan review of nagel_enable: with the divider opened at its foot, TAP rested at VIN, and an EN edge while VIN sat inside the hysteresis window could latch the comparator released.
     - medium
     - The divider opens at its top, XTOP, so TAP rests at VSS and always approaches the threshold from below.
     - Rows en_window_off, VOUT at most 25.2 mV (slow_hot) while EN rises with VIN held at 1.25 V and 1.35 V, and en_window_release, VOUT 1.200 V at every corner once VIN rises to the corner's supply.
   * - Plan review of the ports: PD and PDB, which every block now takes, were missing from the port tables.
     - low
     - The README's port table lists PD and PDB on nagel_enable, nagel_bias, nagel_ea and nagel_divider.
     - The README's Ports section, read against spice/.
   * - Review of the trim's Cf placement: with Cf from VSENSE to TOP, FB's gain from VSENSE above 1 MHz fell to 0.07 to 0.38 over corners and codes in the reviewer's decks of the divider, string and tree, with up to 26 degrees of lag at 5 MHz. The release after a load fall over-corrected, and 25 of 160 samples of recovery_fall_mc took longer than 2 us on the extracted regulator, worst 2.18 us at fast.
     - high
     - Cf runs from VSENSE to FB, across R1, the string above the tap and the tree, with its top plate on FB. The reviewer's decks then gave 0.944 to 0.958 above 1 MHz with a small lead. The DC ratio is unchanged.
     - Row recovery_fall_mc, 40 samples at every corner, at most 1.75 us (slow_hot). Row recovery_fall_partial, at most 1.76 us (slow_cold, 0.3 mA). Row dip_fall, at most 8.6 mV (fast).
   * - Review of the trim's Cf placement: a string of 2 + 6 equal units with a 12.9 kOhm string between them puts code 16 at 1.224 V and the window at -1.8 % to +5.4 %.
     - medium
     - Does not hold for the built string. It has 64 segments, and the 33 below K31 are never tapped, so code 16 has 48 of 64 segments above R2 and gives 4/3 VREF whatever the segment's value.
     - Rows trim_low and trim_high, 3.25 % down and 3.25 % up at typical, 3.30 % and 3.30 % at slow_cold. Row function_typical at code 16.
   * - Review of the trim's Cf placement: with Cf on FB the plan's row "feedback pole through the tree above 5 MHz" no longer fits, since Cf's zero and pole fall at 0.19 to 0.55 MHz and move with code and corner.
     - medium
     - The loop is judged at codes 0 and 31 as well as 16, at every corner, in place of a pole figure.
     - Rows phase_margin_trim_10u, phase_margin_trim_1m and phase_margin_trim_10m at codes 0 and 31, and phase_margin_10u, phase_margin_1m and phase_margin_10m at code 16, at every corner.
   * - Review of the trim's Cf placement: Cf gives only 3.6 to 7.0 degrees of lead near the crossover, not the plan's 8.2.
     - low
     - None. The margin is carried by the Miller split and the bleed, and the phase margin rows judge it whole.
     - The phase margin rows above.
   * - Review of the trim's Cf placement: Cf starts empty and the tree is weak at low VOUT, so FB runs up to 150 mV above TOP on power-up and the wake-up at ss, -40 C and code 31 takes longer.
     - medium
     - None needed. Every wake-up repeats the start-up sequence with the boost.
     - Row wake_up at code 16 at every corner. Bench wake at slow_cold, run once outside CI with ``--at code=31``, gave 5.96 us against 5.62 us at code 16, against 10 us.
   * - Review of the trim's Cf placement: during an output short FB sits 0.24 to 0.27 V below VSS, and after the short's release at ff and 125 C FB starts 179 mV high, since leakage drained Cf. On a fast rising edge FB rises briefly above the tree's well.
     - low
     - The trim block now has a feedback clamp, one nfet_01v8 from FB to TOP gated by VREF, which holds FB at TOP while VOUT is below about 0.5 V, so FB no longer sits below VSS in a short. Its n+ junctions on FB stay reverse biased, since FB no longer falls below VSS.
     - Rows short_return and short_return_peak at codes 16 and 31 (bench short): the return takes 1.5 to 2.8 us and peaks at 1.204 V at fast, code 16, and at the code's own level at code 31. The first drawn limit without the clamp peaked at 1.340 V at typical.
   * - Review of the current limit: with the plan's threshold of 80 uA of sense current, in the reviewer's own 40-sample run at slow_cold the limit started to act at 11.1 mA in the worst sample, under the 12 mA floor, with a spread of 1.7 mA sigma.
     - high
     - None needed in the circuit as built. The threshold units are 20 separate instances on BP, and the copy is one of the adaptive-bias fingers' own size beside them.
     - Row limit_onset_mc, 40 samples at slow_cold on the extracted regulator: at least 14.3 mA, 1.0 mA sigma, in a ``signoff sim`` run of bench limit.
   * - Review of the current limit: with a gain of 4 the settled 1 Ohm short draws 37.9 mA at ff, 1.98 V, -40 C, a crossing that CI does not run, and a threshold raised for the onset would pass 40 mA.
     - medium
     - The pull-up has 32 copies, a gain of 8. At 16 the short drew 37.6 mA at fast on the schematic.
     - Row short_current at the four corners, at most 33.2 mA (fast). Bench short at the crossings in doc/crossings.rst, ff_cold_high_supply among them, without mismatch.
   * - Review of the current limit: the mismatch run sits at slow_cold only, and trim code 31 lowers the onset by 0.65 to 0.76 mA.
     - medium
     - The onset is also held at code 31. The mismatch run stays at slow_cold, where the plan sets it.
     - Row limit_onset_trim at code 31, at least 14.9 mA (fast). Row limit_onset at code 16, at least 15.3 mA.
   * - Review of the current limit: the sense finger's drain sits at 0.7 to 0.8 V, not 0.6 V, so at slow_cold the amplifier's sink has little headroom with GATE near 0.3 V in a short.
     - low
     - The comment beside the sense current in nagel_ea now gives 0.7 to 0.8 V. The limit's clamp is judged with the real amplifier.
     - Rows short_current and overload_deep at slow_cold: 29.1 mA and no ripple.
   * - Review of the current limit: 80 Ohm, about 15 mA, stays under the onset at slow_cold, so the overload row hardly exercises the clamp.
     - low
     - Bench short also holds 40 Ohm, about 30 mA, above the onset at every corner.
     - Row overload_deep, no ripple over the last 10 us at any corner. Row overload, no ripple.
   * - Review of the feedback clamp: at ss and -40 C the nfet_01v8 clamp holds FB only below about 0.26 V of VOUT, so a fault that holds VOUT at 0.5 V leaves FB 90 mV under its tap.
     - medium
     - Bench short holds 18 Ohm, VOUT near 0.46 V, and releases it. An nfet_01v8_lvt clamp was tried on the schematic and left the return peaks within 1 mV at slow_cold and typical, so the clamp stays nfet_01v8.
     - Row overload_return, the later of the 40 Ohm and 18 Ohm releases: at most 2.06 us (slow_hot). The 18 Ohm release peaks at the regulation level at every corner.
   * - Review of the feedback clamp: the clamp works only while VREF is present. At VREF 0.6 V its time constant is 34 us at slow_cold.
     - low
     - None in the circuit. The regulator needs VREF settled before EN rises, as the datasheet states.
     - Rows startup_peak with the reference ramping with VIN, at most 1.203 V. A power-down with VREF absent was not run.
   * - Review of the current limit: the clamp loop through GATE, the array, the sense finger and LD had about 35 degrees of phase margin in a short, since LD carried the gates of 33 w=2 l=0.5 fingers.
     - medium
     - The diode and its 32 copies are w=1 l=0.35. A 10 uA step into GATE in a short overshot by 71 % at fast with w=2 l=0.5, by 45 % with w=1 l=0.35, and by 40 % with w=1 l=0.18, which leaked 1.4 mV of VOUT at fast.
     - The step trials on the schematic, run once outside CI and recorded in doc/design_notes.rst. Rows overload and overload_deep, no ripple at any corner. No row holds this loop's margin.
   * - Review of the current limit: the settled short at ff, 1.98 V, -40 C has little margin under mismatch, since a 20 mV offset of the sense finger would reach 40 mA.
     - low
     - None. CI runs the four locked corners, and the mismatch run of the limit sits at slow_cold.
     - Bench short at crossing ff_cold_high_supply in doc/crossings.rst, without mismatch. No mismatch run at that crossing.
   * - Review of the feedback clamp: the return from an overload is not tested. Into 40 Ohm GATE sits where it does in a short, and on release FB reaches REF at about 1.14 V.
     - medium
     - Bench short releases 40 Ohm and 18 Ohm before the short. The 40 Ohm release overshoots, and the reason is in doc/design_notes.rst.
     - Rows overload_return, at most 2.06 us, and overload_return_peak, missed at 1.361 V (slow_hot) against 1.32 V and listed in signoff/pending.
   * - Review of the feedback clamp: the plan put Cf at the top of the trim string in one place and at FB in another.
     - low
     - The plan's text was wrong in one place. Cf runs from VSENSE to FB in the design.
     - The core's LVS, with Cf's array between VSENSE and FB.
   * - EN left open settled inside the Schmitt trigger's hysteresis, on at fast and off at typical, drawing 52 to 61 uA. From 1.2 V logic the regulator drew 99.3 uA at typical, and at VIN 1.98 V 1.2 V lay inside the spread of the rising threshold.
     - medium
     - EN is compared with VREF on a quarter-unit tail with about 50 mV of hysteresis, and a quarter-unit pull-down holds an open EN low. EN reaches only gates and the pull-down.
     - Row en_high_volts, 0.908 to 0.920 V at VIN 1.5 V and 1.98 V, on the schematic of nagel_enable. Row iq_en_logic, 0.47 to 0.48 uA less with EN at 1.2 V than at VIN. Row en_open_current, 0.46 uA at typical. Row en_open is missed and listed in signoff/pending, since a fast power-up lifts VOUT with EN open or low alike (doc/design_notes.rst).
   * - A bias fading to a third of 2 uA stopped the regulator at fast while the lockout still reported the bias good, and nothing outside the block could tell.
     - medium
     - PG reports VOUT itself. The start-up hold's reset pull-up is twelve pfet_01v8 w=0.42 l=8 in series, twice the lockout's leaker, so a fading bias asserts PD first. IBIAS may lie from 1.4 uA to 2.6 uA.
     - Row pg_bias_fade, at most 0.2 us with PG above 0.6 V while VOUT is more than 3 % off, and row pg_bias_fade_peak, at most 1.222 V (fast), IBIAS fading from 2 uA to 0 over 1 ms and back. Rows function_ibias and phase_margin_ibias at 1.4 uA and 2.6 uA.
   * - VOUT held above a collapsed VIN back-feeds 103 to 158 mA through the pass array, and an open VIN is powered to 0.83 to 1.05 V.
     - low
     - None in the circuit. The datasheet's absolute maximum ratings give 0 V as the limit of VOUT above VIN and the discharge's 0.44 mA load on an external rail.
     - None in CI. The datasheet's table of absolute maximum ratings.
   * - Four records disagreed with the netlists: the discharge current, the cause of the transient-fallback operating point, the foot switch's share of R2 and XOP2's comment.
     - low
     - The discharge is given as 0.44 mA at 1.2 V at typical, the fallback's cause as the high-gain chain from the comparators to PD, the foot switch as 0.04 % of R2, and XOP2's comment says that PD still falls for 3 to 7 us on a 100 us ramp.
     - The records read against spice/nagel_bias.spice, spice/nagel_divider.spice and spice/nagel_enable.spice, and the final clean-clone CI run.
   * - Review of EN and power-good: an EN comparator built like the under-voltage one drew about 2 uA with EN low and broke the power-down rows.
     - high
     - The EN comparator and the power-good comparator each run on a quarter-unit tail, four unit fingers in series, about 0.45 uA. The lockout's leaker is not copied onto the EN comparator.
     - Row off_current_typical, 0.46 uA at typical with the EN comparator biased. Row quiescent_current, against the plan's budget of 96.5 uA, in the README.
   * - Review of EN and power-good: a power-good compared with VREF reads good at any VREF, so with VREF ramping with VIN it released the domain at a VOUT of 0.8 V.
     - high
     - The datasheet requires VREF to be settled before EN rises and allows EN tied to VIN only where VREF settles before VIN reaches the lockout's threshold. The PG rows run with VREF settled.
     - Row pg_startup, with VREF settled, on 1 us and 100 us ramps. The datasheet's section on sequencing.
   * - Review of EN and power-good: a filter on the falling edge only let PG follow VOUT up after every wake-up, and a pull-down powered from VOUT could not sink at 0 V.
     - high
     - The filter's empty capacitor means not good, so both edges wait for it, and power-down empties it. The pull-up is on VOUT and the pull-down is driven from VIN.
     - Rows pg_startup and pg_wake, PG at most 0.1 V until VOUT passes 1.110 V. Row pg_step, PG through the load step. Rows pg_filter_low and pg_filter_hold on the block. Row pg_off, at most 40 mV sinking 10 uA.
   * - Review of EN and power-good: fixed PG thresholds break when the trim removes a reference error.
     - medium
     - The thresholds are fractions of 4/3 VREF at code 16, and the datasheet says that PG follows VREF and not the trim.
     - Rows pg_rising, pg_falling and pg_hysteresis, and pg_rising_mc and pg_falling_mc over 40 mismatch samples, printed as fractions of 4/3 VREF.
   * - Review of EN and power-good: two statements of the plan contradicted the rest, PG rising only within 3 % and the port table without nagel_divider.
     - low
     - The built PG rises once VOUT has passed its rising threshold and the filter's delay has run. nagel_divider's ports are VSENSE TOP BOT FB VOUT GATE VSS PDB, as the README's port table gives them.
     - None. The startup and wake benches print the delay from VOUT passing 1.110 V to PG's rise.
   * - Review of the built netlists: with its gate at 0 V the PG pull-up PMOS let PG fall only to its threshold when VOUT collapsed, so PG sat at 0.79 to 1.06 V for the filter's delay.
     - medium
     - An NMOS from VOUT to PG, gated from VIN by the inverse of BAD, takes PG down with VOUT.
     - Row pg_collapse, PG at most 0.13 mV above VOUT from 1 us after VOUT falls from 1.2 V to 0 V, on the schematic of nagel_pgood.
   * - Review of the built netlists: a reset pull-up copied from the lockout's leaker still reset the start-up hold before the lockout at fast, 0.316 uA of IBIAS against 0.233 uA, and PG went low 23.3 us after VOUT left regulation.
     - high
     - The reset pull-up is twelve l=8 devices, twice the leaker's length. The reviewer's run of twelve put PD, VOUT leaving regulation and PG low within 0.1 us of each other at fast, slow_cold and slow_hot.
     - Row pg_bias_fade at every corner, at most 0.2 us. Row restart_peak for the power cycle.
   * - Review of the built netlists: PG sank 10 uA at 0.103 V at VIN 0.9 V at slow_hot.
     - low
     - The pull-down is nfet_01v8_lvt w=2.
     - Row pg_sink on the block, at most 40 mV, and row pg_off on the regulator, at most 40 mV.
   * - Review of the datasheet: the 10 mA rating at IBIAS 1.4 uA, the start-up rows' reference ramp and VIN's 1.98 V limit held under fewer conditions than stated.
     - low
     - The datasheet states each condition.
     - None. No row is missed.
