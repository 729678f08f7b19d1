Design notes
============

Each note is a design failure met while building the first circuit, with its cause and its fix. Figures are from ``signoff sim`` on the schematic.

Pass device short at the cold slow corner
   The first array of 220 fingers was sized from a plain ngspice run and gave 9.7 mA at ss, -40 C and VIN 1.49 V under signoff, not 11 mA. signoff runs ngspice with HSPICE compatibility, as the kit's own ngspice start-up file does, and there the kit's pfet_01v8 carries 44 uA a finger instead of 50 uA. Every size since comes from signoff runs. The array is now 250 fingers and gives 10.9 mA.

PMOS cascode gate far too low at slow_cold
   A long diode for BPC sat in deep strong inversion and put BPC at 0.05 V with VIN at 1.5 V. The folding sources then had 0.3 V to 0.4 V and the cascodes were crushed at fast. BPC now comes from a self-biased stack whose top device runs in triode, and the sources have 0.17 V to 0.24 V.

Release pull-up overshot the gate
   A bare switch from VIN onto GATE lifted it 0.4 V past its rest level after the falling edge. The pass turned off and VOUT fell to 0.98 V. The pull-up now follows the detector's excess current.

Release detector dead at slow_cold
   The first detector loaded its FB side with a PMOS diode, whose drain sat at 0.3 V, below the pair's common source. It never tripped at slow_cold. The FB side now works against a current source, and its drain sits near VIN at rest.

Release chattered against the sink
   A comparator with no hysteresis and a strong sink formed a relaxation loop. VOUT bounced between 1.18 V and 1.26 V every 0.2 us and recovery_fall reached 2.3 to 3.3 us. The release is now proportional to the detector's excess current, with no comparator delay.

Overshoot sink let go too late
   The first proportional sink, 100 um by 0.5 um, loaded REL with about 0.4 pF, which the 0.25 uA pull-down discharged in about 1 us. The sink stayed on after the overshoot and VOUT dipped, so recovery_fall at fast came to 2.0 us. A 42 um sink at minimum length fixed it at the time. It was replaced later by unit fingers fed from a larger detector current, as the limit-cycle note below explains.

Undershoot at the limit
   With a 40 uA bleed and no boost, the rising edge undershot 255 mV at slow_hot and 251 mV at fast. Only Cc moved the gate in the first 150 ns, because the pair sinks no more than its tail. An undershoot boost on the REF side of the detector now pulls GATE down in proportion to the error, and the undershoot is 123 to 177 mV. A boost twice as strong cut it no further and bounced VOUT 70 mV above its start. The bleed went to 50 uA for a while and is back at 40 uA, since the boost carries the undershoot and the larger detector needs the current.

VOUT below ground at power-up in a bench
   The regulation bench drew its 10 uA load from the first time point, so the initial solution put VOUT at -0.45 V. The load now ramps in with VIN, as in the other benches.

Release and boost locked in a limit cycle under mismatch
   The first detector ran on a 4 uA tail, and its mirrors copied diodes of 0.06 um2 at 100, 40 and 20 times across model bins. Over 40 samples at typical the sink at 100 mV spread 21 times, 13 of 40 samples took longer than 2 us to recover, and two never settled. One oscillated at 1.7 MHz after power-up with no load step. The tail is now 12 uA, every mirror copies unit fingers with m inside one model bin, and the diodes are 1 um2 or more, with gains of 6 for the pull-up, 70 for the sink and 10 for the boost. Rows recovery_fall_mc and startup_mc now run 40 samples at every corner, and the worst recovery is 1.99 us.

Boost tripped at rest under mismatch
   With a trip at 62.5% of the detector tail, the sources stood only 25% above the standing current, and bias-mirror mismatch used that up. The boost fired at rest in 2 of 40 samples at slow_cold and FB rippled by 10 mV in the offset bench. The trip is now 70%.

Release detector short of headroom at sf and -40 C
   At sf, 1.5 V and -40 C, run once outside CI, recovery_fall came to 2.1 to 2.3 us and the sink and the pull-up fell below their rows. The FB side of the detector loads its drain with a PMOS diode, whose gate-source voltage near 1.05 V leaves the drain within 20 mV of the pair's common source, so the pair works in triode. A folded detector with the drains held near VIN fixed the headroom but gave 113 to 173 mV of overshoot and 2.2 to 3.2 us of recovery at the locked corners, so it was not kept. The miss stays on the pending list.

Release weakened when the mirrors were rebuilt from unit fingers
   The first cut's detector tail (w=24) and load (w=67.2) sat in other model bins than their w=4 and w=16 references. The tail ran at 7.3 units against 6, so the detector really tripped near 57% of its tail, not the 70% that its comment gave. Rebuilt from whole unit fingers at 10 of 14 uA (71%), the pull-up held off until 47 mV of error at FB at slow_hot, and recovery_fall came to 2.4 to 2.6 us with dips of 20 to 41 mV. The trip is now 8 of 14 uA (57%), the pull-up copies the detector diode 8 times and REL 4 times, and recovery_fall is 1.39 to 1.58 us.

Offset doubled when fingers were written with m
   With the folding sources, the tails and the injectors written as one instance with m=5, ea_offset rose from 4.8 mV to 8.1 mV over 40 samples. The kit's mismatch draw divides by the area of one finger, and copies made with m share that one draw, so each device saw the mismatch of a single finger. The fingers whose mismatch matters are now repeated instances, and ea_offset is 3.7 mV.

Pass gate lagged a fast supply ramp
   On a 1 us ramp at fast, VOUT reached 1.82 V. The NMOS bias gate BN carries about 2.5 pF of gates and was charged by the 2 uA of the bias leg while IBIAS itself ramped, so the amplifier tail stayed off for 1.5 us. GATE followed VIN only through the pass gate capacitance against Cc, and the pass conducted. A start-up hold in nagel_ea now keeps GATE at VIN until a 1.5 pF MIM node has charged from one PMOS unit, and the start-up peak is at most 1.25 V.

Low-threshold release mirror leaked at rest
   To give the detector headroom at sf, 1.5 V and -40 C, the PMOS diode of the release and its copies were first tried as pfet_01v8_lvt. At fast the diode conducted with 85 mV across it at rest, REL sat at 0.62 V and the sink drew 60 uA with no overshoot. The detector pair is now nfet_01v8 instead of the low-threshold device, so its common source sits lower and the pair keeps its drain-source voltage, and the mirror stays on pfet_01v8.

Stronger REL pull-down cut the sink short
   The REL pull-down was raised from a quarter unit to one NMOS unit (2 uA), so the sink lets go at once. With REL fed at twice the excess, the sink then stopped while VOUT was still 30 mV high at slow_hot, and only the bleed brought it down. REL is now fed at four times the excess, so it conducts from 0.5 uA of excess. The bleed went from 40 uA to 50 uA, which gave 0.05 to 0.3 us more margin on the falling edge and 2.8 degrees of phase margin at 10 uA, for 10 uA more quiescent current.

Start-up hold did not act again after a short power cycle
   With VIN off for 2 us, CT kept about 0.55 V, a PMOS threshold, because its only path down was into VIN. On the return the hold turned on only once VIN passed about 1.1 V, the amplifier had already pulled GATE low, and VOUT peaked at 1.40 V at typical and 1.54 V at ff, 1.98 V, -40 C. A reset that empties CT while BN is low gave 1.33 V, since BN keeps its charge through 2 us. A reset from IBIAS gave 1.49 V, since the bench's IBIAS returns with VIN. The hold device XCL is now a pfet_01v8_lvt, so it conducts from about 0.35 V below VIN, and the BN reset stays. The peak is at most 1.25 V, and row restart_peak holds it. The low-threshold hold is w=8 l=1. At w=8 l=0.5 it leaked enough at fast to move VOUT by 4.6 mV at 10 uA, and at w=2 l=1 it lost to the amplifier on the return, 1.324 V at typical on the extracted core.

Start-up bench ignored its own parameters
   signoff sets a swept parameter after the deck's own lines, and ngspice evaluates a .param that uses another one where it stands. The first start-up bench derived the reference start from ref_ramp through a second .param, so every run had the reference present. The bench now uses ramp, ref_ramp and restart only inside element and analysis lines.

Benches on the extraction took most of CI
   Magic's extraction lists each of the 251 pass fingers and each of the core's 218 fingers as its own device, so one step run took 35 s and CI 28 to 32 minutes. The netlists that signoff/nagel.toml simulates now merge fingers on the same four nets and of the same size into one device with m (scripts/merge_parallel.py). The extraction is capacitance only, so the fingers share their nodes and the merge changes no node. The kit scales mismatch by 1/sqrt(w l mult), so one draw of a merged device has the spread of the sum of its fingers. The step bench at typical (`signoff sim signoff/nagel.toml step`, its deck rerun by ngspice on the merged copy of its netlist) gave the same figures to four digits, undershoot 155.15 against 155.15 mV and recovery 1.0275 and 1.4425 us both ways, in 6 s instead of 35 s.

Model sweep stalled under the kit's compatibility mode
   The first model bench swept VSENSE with .dc over 6000 points. Under ngbehavior=hsa, which signoff sets for the kit, each point took 0.1 s instead of 1 ms, and one corner took 9 minutes. The bench now finds each operating point by bisection on single operating points, 16 to 19 of them a search.

Model search found a fold instead of the load at fast
   With VOUT held and GATE free, the sense current feeds the amplifier's tail, and at fast the output current folds over. A search on VSENSE jumped from 65 mA to zero within 5 uV and returned the same point for every load, 0.4 to 1.1 mV from the regulator. A bracket of 4 mV around the previous load also failed at typical, where one mismatch sample moved its offset by 7 mV between 10 uA and 10 mA. The bench now holds GATE where the pass array delivers the load and searches VSENSE for zero amplifier output current, over the whole 20 mV span at every load. The model then agrees with the extracted regulator within 6 uV at every corner and load.

Merged fingers took the mismatch of one finger
   The first merge wrote each group as one device with m alone. The kit's mismatch divides by sqrt(w l mult), and mult is a parameter of its own that m leaves at 1, so each merged device drew the mismatch of a single finger. In `signoff run signoff/nagel.toml` row output_error_mc rose from 0.71 % to 1.24 % and recovery_fall_mc from 1.72 to 1.85 us. Each merged device now carries mult as well as m, and output_error_mc is 0.72 % in the same run.

Enable trigger fell too low at slow_cold
   The first Schmitt trigger on EN used pfet_01v8, whose threshold is about 1.2 V at 1 uA at ss and -40 C. With VIN at 1.5 V its falling threshold came to 0.21 VIN, so a driver that only pulls EN to 0.3 V would not have turned the regulator off. Its PMOS are now pfet_01v8_lvt, and EN rises at 0.57 to 0.63 VIN and falls at 0.38 to 0.46 VIN over the corners (block bench enable, schematic).

Under-voltage comparator load left no drain voltage
   The comparator's PMOS mirror was first built from the project's PMOS unit, w=8 l=2.5, which needs 1.21 V at 1 uA at slow_cold. At the 1.31 V falling threshold the pair then had no drain voltage left. The load is now pfet_01v8_lvt w=8 l=1, which needs 0.69 V there.

Second-stage pull-down cost too much current
   An always-on pull-down on O2 with its gate at VIN carries 7 uA a device at typical even at w=0.42 l=8, so a 0.1 uA leaker would have taken some 40 devices in series. The pull-down is now two such devices gated by O1. They carry 3.5 uA only while O1 sits at VIN, which is the fault state, and nanoamperes in regulation.

PD released early on a fast power-up
   On a 1 us VIN ramp at slow_cold, PD fell to 0.3 V while VIN passed 0.9 V, since the inverter's pfet_01v8 pull-up was still below its threshold. A low-threshold PMOS beside it, XOP2, now holds PD at VIN. It leaks 0.03 uA at fast with EN high.

Under-voltage divider could latch with a foot switch
   The under-voltage divider was first opened at its foot in power-down, so TAP rested at VIN. An EN edge while VIN sat inside the hysteresis window then found the comparator already past its threshold, and the hysteresis switch held the divider there. The switch is now at the top, XTOP, so TAP rests at VSS and always approaches the threshold from below.

Release mirror lagged on partial steps
   With the release mirror drawn from w=8 l=0.5 fingers, RD followed the error slowly. After a 0.2 mA step the pull-up went on lifting GATE after the overshoot had passed, VOUT dipped 14 mV under its final value, and recovery_fall was 1.93 us at typical. The mirror unit is now w=2 l=0.5, 1 um2 a finger, and recovery_fall_partial is at most 1.59 us on the schematic at every corner.

A length of exactly 1 um fell into the shorter bin
   With the model check on, the core at ss failed on the adaptive-bias fingers and the detector pair, which are 1 um long. ngspice places an exact 1 um in the bin below, whose Eta0 is negative at ss. These devices are now 1.01 um long.

Hold-reset pull-up outside its model at ss
   The hold-reset pull-up XUP, w=0.42 l=20, sits in the 8 to 20 um length bin, whose Pclm is negative at ss, so its output conductance was not trustworthy at the two slow corners. It is now four l=5 devices in series, and ``make model-check`` passes at ss at -40 C and 125 C with no parameter report.

Device names clashed in the core layout
   The core script names each group of fingers after its schematic devices, and a name may appear only once. XDN was taken by the amplifier's hold reset and XNB by the bias block, so the enable block's XDN1 and XDN2 are drawn as XDNS and its XNA and XNB as XNORA and XNORB. LVS matches devices by their nets, not their names.

Model bench slowed by the enable block's logic
   After the enable block was added, every operating point of the extracted core needed ngspice's true gmin stepping, about 0.5 s a point, so one mismatch sample took about 60 s. In ``signoff run signoff/nagel.toml`` the model bench ran out of time at typical, fast and slow_hot. The bench now stores an operating point of the core at each supply and passes it as a nodeset to every sweep, and each sample searches GATE only within 50 mV of the nominal sample's value. A full nodeset cut a sample to 23 s with the same figures within 1e-12 V.

Planted divider fault lost its header
   The patch of the divider_unit fault lost its first two lines, which say that it is a deliberate test bug, when it was rebased onto the new core, and the fault check failed on it. The two lines are back.

Three power-down benches misread a quiet output
   The stand-in tests of the new benches found three measurement faults. The wake-up and brown-out settling times had no floor, so a VOUT that never left its 12 mV band printed minus the edge time, -110 us on the wake-up bench. The bias-loss bench kept the signed maximum when VOUT sat at a steady negative level, so -40 mV printed as -40 rather than 40. Both settling times now floor at zero, as the glitch bench did, and the bias-loss figure is the larger magnitude. No figure of the regulator moved, since its VOUT leaves the band on every wake-up and is not flat in bias loss.

First trim tree would not conduct at slow_cold
   The plan's tree of pfet_01v8 switches with their wells at VIN would have seen its tap at 0.9 V with VIN at 1.5 V, below threshold at -40 C, and a tree of NMOS switches had 0.6 V of gate drive there. Five pfet_01v8_lvt of w=2 in series still measured about 43 kOhm at ss and -40 C in a DC run. The switches are now pfet_01v8_lvt of w=4 l=0.35 with their n-well on TOP, about 4 kOhm each there.

Benches held the untrimmed output at the end codes
   The release bench holds VOUT at 1.17, 1.2, 1.23 and 1.3 V, and the loop bench accepts its operating point only within a few mV of 1.2 V. At codes 0 and 31 the regulator sits 39 mV away, so the loop bench would print no margin and the release bench would judge its rest current 39 mV off the regulation point. Both benches now scale these levels by the code's nominal output, (6 + 48 x) / (6 + (64 - code) x) with x the segment over the divider unit, 0.01401.

Trimmed budget missed with 16 um2 injectors
   A trim at 1 mA leaves the mismatch of the adaptive-bias injectors XMA3 and XMA4, which carry about 12.5 uA a side at 10 mA. With four w=8 l=0.5 fingers a side, the model's worst load-dependent offset over 40 samples was 5.2 mV at VOUT at slow_cold, and its trimmed bound 0.491 % to 0.563 % against 0.5 %. The injectors and their diode XMAP are now eight w=8 l=1 fingers a side, four times the area at the same W/L of 64, so they stay saturated with 0.2 V across them. The load-dependent offset fell to 3.0 mV and the bound to 0.33 % to 0.37 % on the schematic at every corner. headroom_10m fell by 4.7 mV at slow_cold, and the other locked rows moved by less than 1 %.

Trim string and tree halved Cf's lead at FB
   With Cf from VSENSE to TOP, as first planned, FB reached Cf only through 16 segments of the string and five switches. The release after a 10 mA to 10 uA step then over-corrected into a dip of 10.3 mV on the schematic at typical, against 6.4 mV before the trim, and 12.4 mV after a 0.2 mA step, so VOUT left the 12 mV band a second time. On the extracted regulator 25 of 160 samples of recovery_fall_mc took longer than 2 us, worst 2.18 us at fast. Switch widths of 1, 2, 8 and 16 um gave dips of 17.9, 13.8, 13.1 and 16.0 mV after the 0.2 mA step against 12.4 mV at 4 um. Bypassing the tree with 1 Ohm still left 9.4 mV after the full step, and a 1.47 pF unit from TOP to FB 11.5 mV after the 0.2 mA step. Cf now runs from VSENSE to FB, so FB follows a fast edge without the tree. The dip is 7.7 mV at typical and 5.6 mV at slow_cold on the schematic. In ``signoff run signoff/nagel.toml`` on the extracted regulator, recovery_fall_mc is at most 1.75 us (slow_hot) and dip_fall at most 8.6 mV (fast).

Limit's threshold units took the leaker's name
   The current limit's 20 threshold units were first drawn as XLK, the name of the enable block's leaker. The core script kept the second entry under that name and drew it alone, so LVS found VIN on 16 PMOS gates and the enable block's O1 unmatched, and DRC found metal1 spacing faults at both ends of the new device. The units are now XLT, and the script stops with an error when a device name is listed twice.

Limit's gain of 4 left the short near 40 mA
   With 16 pull-up copies of the limit's diode, four times the sense current's excess over 80 uA, a 1 Ohm short drew 37.6 mA at fast on the schematic, since about 25 uA of excess was needed to outweigh the boost and the amplifier. With 32 copies it draws 33.2 mA there and 28.3 to 30.8 mA at the other corners, and the clamp stays settled with no ripple into the short and into 40 Ohm.

Return from a short overshot
   On the first drawn limit, VOUT peaked at 1.340 V at typical and 1.322 V at slow_hot after a 1 Ohm short was removed, against 1.32 V, and 1.201 V at fast. During the short Cf dragged FB to about -0.2 V, where it floated, since the trim tree's switches cannot conduct with their well on TOP near 0 V. Only at 125 C on ff did leakage bring FB back to its tap. After the release FB lagged VOUT, so the boost held GATE down until VOUT was past 1.2 V. With the boost removed in a trial the peak was 1.200 V, and with 2 MOhm from FB to TOP 1.1996 V, so the lag was the cause. The trim block now has a clamp, one nfet_01v8 from FB to TOP with its gate on VREF, which holds FB at TOP whenever VOUT is below about 0.5 V and has no drive in regulation. The peak is now at most 1.204 V on the extracted regulator at code 16, and the return takes 1.5 to 2.4 us.

Limit bench's operating points needed gmin stepping
   The first limit bench took its 10 uA and 10 mA points from operating points and the onset from a DC sweep of the load conductance. The 10 uA point fell back to a transient operating point, and every point of the sweep needed true gmin stepping, so one run at slow_cold did not finish in 10 minutes. The bench now starts up in a transient and ramps the load conductance from 1/120 S to 1/30 S over 200 us, which takes about 10 s a run on the extracted regulator.

Limit's clamp loop rang in a short
   The clamp loop runs through GATE, the array, the sense finger, ADPT and the limit's diode node LD. With the diode and its 32 copies at w=2 l=0.5, LD carried about 0.35 pF, and its pole fell inside the loop's crossover of 20 to 35 MHz. The design review put the phase margin near 35 degrees. A 10 uA step into GATE during a 1 Ohm short overshot by 71 % at fast and 67 % at typical on the schematic, and rang for about 50 ns. At w=1 l=0.18 the overshoot fell to 40 %, but the 32 copies leaked enough at fast to pull VOUT 1.4 mV low at 10 uA. At w=1 l=0.35 it is 45 % at fast with VOUT unmoved, and that size stays. The short draws 33.2 mA at fast, and the 40 Ohm overload shows no ripple at any corner. No row holds this loop's margin.

Load regulation under mismatch misses limit_quiet_mc
   Row limit_quiet_mc holds VOUT at 10 mA within 0.1 % of VOUT at 10 uA in each of 40 samples at slow_cold. It is missed, up to 0.38 % on the extracted regulator, but not by the limit. On the schematic the same 40 samples gave 0.302 % with the limit and 0.299 % with its devices removed, sample by sample within 0.008 %. The spread is the load-dependent offset of the adaptive bias's injectors (design-review finding 26), about 3 mV at VOUT at worst between the two loads. The limit's pull-up is off at 10 mA in every sample, since limit_onset_mc is at least 14.3 mA. The row stays in signoff/pending.

Release of a 40 Ohm overload overshoots
   The review asked for the return from an overload, so bench short also releases 40 Ohm and 18 Ohm before the short. The 18 Ohm release peaks at the regulation level, but the 40 Ohm release peaks at 1.361 V at slow_hot and 1.357 V at fast on the extracted regulator, against 1.32 V. VOUT sits near 0.88 V with the array at the limit, about 22 mA, and the release is a 22 mA load step in 10 ns, so VOUT crosses 1.2 V within a few ns, before the amplifier can lift GATE. The feedback clamp on nfet_01v8_lvt and the smaller limit diode changed the peak by under 10 mV. The release path and Cc set it, as they set the overshoot after the specification's 10 mA load step, at most 76 mV with its 1 us edges. Row overload_return_peak stays in signoff/pending.

EN left open settled inside the Schmitt trigger
   EN was first a Schmitt trigger referred to VIN. Left open it settled at 0.47 to 0.58 VIN, inside the hysteresis, so the regulator came up on at fast and off at typical while the trigger drew 52 to 61 uA, and from 1.2 V logic it drew crowbar current and sat inside the corner spread of its rising threshold. EN is now compared with VREF on a quarter-unit tail, four NMOS unit fingers in series on the IBIAS diode's gate, with two more EN devices switched onto the output for about 50 mV of hysteresis, and a quarter-unit pull-down holds an open EN low. EN reaches only gates and the pull-down. The rising threshold is 0.908 to 0.920 V at VIN 1.5 V and 1.98 V at every corner on the schematic of the enable block (bench en_level of ``signoff run signoff/nagel.toml``), and the supply current with EN at 1.2 V is 0.48 uA lower than with EN at VIN at typical on the extracted regulator (bench iq_logic), since the pull-down then draws from the logic level.

Power-good pull-up held PG up after VOUT collapsed
   The first PG output had only a PMOS from VOUT to PG with its gate at 0 V while good. In the review's runs on the schematic, when VOUT fell to 0 V the PMOS could pull PG down only to its own threshold, so PG sat at 0.79 to 1.06 V for the 3.5 to 5.2 us of the filter delay, and about 40 us with a fading bias at slow_cold. An NMOS from VOUT to PG, gated by the inverse of BAD from VIN, now takes PG down with VOUT. Row pg_collapse holds PG within 0.1 V of VOUT from 1 us after VOUT falls from 1.2 V to 0 V in 1 us, and reads at most 0.13 mV on the schematic of the block (bench pgood_filter of ``signoff run signoff/nagel.toml``).

Start-up hold reset before the lockout on a fading bias
   Four pfet_01v8 w=0.42 l=5 in series lifted the hold's reset node against one NMOS unit on BN, so the hold emptied its capacitor and turned the pass off at 0.75 uA of IBIAS at fast, while the lockout still reported the bias good down to 0.21 uA. In the review's runs on the schematic at fast, a copy of the lockout's leaker, six l=8 devices, still let the hold reset first, 0.316 uA against 0.233 uA, because the two leakers work at different drain voltages, and PG then went low 23.3 us after VOUT left regulation. The reset pull-up is now twelve l=8 devices, twice the leaker's length, so a fading bias asserts PD first, which resets the hold through XPR and empties the power-good filter.

Power-good sink at slow_hot
   With a w=1 pull-down PG sank 10 uA at 0.103 V at VIN 0.9 V at slow_hot, against 0.1 V. The pull-down is now nfet_01v8_lvt w=2, and row pg_sink reads at most 40 mV on the schematic of the block (bench pgood_filter).

VOUT rises during a fast power-up with the regulator powered down
   With EN open, or held low through 1 kOhm, a 1 us VIN ramp lifts VOUT to 84 mV at typical and 189 mV at slow_hot on the extracted regulator, with 120 kOhm and 200 pF on VOUT, and a 100 us ramp to 30 to 59 mV. Driven low through 1 kOhm instead of open, EN gives 180 mV and 52 mV at slow_hot, so the cause is the power-up and not the EN input. While VIN passes 0.5 to 0.9 V the enable block's gates are below their thresholds, PDB rises partway with VIN, and the start-up hold's XCL, whose gate sits at 0 V, cannot lift the pass gate as fast as VIN, so the pass array conducts into VOUT. Three changes were run on the schematic at typical on the 1 us ramp, against 71.5 mV: a pfet_01v8_lvt w=32 l=1 from VIN to GATE gated by PDB gave 73.6 mV, since PDB is not low during the ramp; a leaker on the EN comparator's output, twelve l=8 devices from VIN, gave 71.5 mV, since ENB was not the cause; and XCL at w=24 gave 58.9 mV, and 51.8 mV with the discharge at w=4. None reached 50 mV, so no change was kept, and row en_open stays in signoff/pending with its figures.

Power-good string pushed the inner spines over the trim's risers
   The power-good string's 31 units and a dummy sit at the end of the divider row, which made the row 37 um longer and moved the west inner spines east over the trim's risers, and the core script stopped where the TOP riser met the spine of UVTOP. Each west inner spine now steps past any riser that it would meet. The power-good filter's capacitor, the fourth array, then found no free height for its plate stacks beside it, since it faced the channels, so each array now slides down until two free heights lie beside it. The regulator's script reads the core's port heights from the file that the core's script writes, instead of a table copied by hand.
