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
