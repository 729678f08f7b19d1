Design notes
============

Each note is a design failure met while building the first circuit, with its cause and its fix. Figures are from ``signoff sim`` on the schematic.

Pass device short at the cold slow corner
   The first array of 220 fingers gave 9.7 mA at ss, -40 C and VIN 1.49 V, not the 11 mA that plain ngspice gave. signoff runs ngspice with HSPICE compatibility, and there the kit's pfet_01v8 carries 44 uA a finger instead of 50 uA. The array is now 250 fingers and gives 10.9 mA.

PMOS cascode gate far too low at slow_cold
   A long diode for BPC sat in deep strong inversion and put BPC at 0.05 V with VIN at 1.5 V. The folding sources then had 0.3 V to 0.4 V and the cascodes were crushed at fast. BPC now comes from a self-biased stack whose top device runs in triode, and the sources have 0.17 V to 0.24 V.

Release pull-up overshot the gate
   A bare switch from VIN onto GATE lifted it 0.4 V past its rest level after the falling edge. The pass turned off and VOUT fell to 0.98 V. The pull-up now follows the detector's excess current.

Release detector dead at slow_cold
   The first detector loaded its FB side with a PMOS diode, whose drain sat at 0.3 V, below the pair's common source. It never tripped at slow_cold. The FB side now works against a current source, and its drain sits near VIN at rest.

Release chattered against the sink
   A comparator with no hysteresis and a strong sink formed a relaxation loop. VOUT bounced between 1.18 V and 1.26 V every 0.2 us and recovery_fall reached 2.3 to 3.3 us. The release is now proportional to the detector's excess current, with no comparator delay.

Overshoot sink let go too late
   The first proportional sink, 100 um by 0.5 um, loaded REL with about 0.4 pF, which the 0.25 uA pull-down discharged in about 1 us. The sink stayed on after the overshoot and VOUT dipped, so recovery_fall at fast came to 2.0 us. The sink is now 42 um at minimum length, and recovery_fall is 1.36 to 1.53 us.

Undershoot at the limit
   With a 40 uA bleed the rising edge undershot 255 mV at slow_hot and 251 mV at fast. Only Cc moved the gate in the first 150 ns, because the pair sinks no more than its tail. The bleed went to 50 uA, and an undershoot boost on the REF side of the detector pulls GATE down at 20 times its excess. The undershoot is now 100 to 137 mV. A boost of 40 times cut it no further and bounced VOUT 70 mV above its start.

VOUT below ground at power-up in a bench
   The regulation bench drew its 10 uA load from the first time point, so the initial solution put VOUT at -0.45 V. The load now ramps in with VIN, as in the other benches.

Release detector short of headroom at sf and -40 C
   At sf, 1.5 V and -40 C, run once outside CI, recovery_fall came to 2.075 us and the overshoot sink gave only 8 uA with VOUT held 100 mV high. The FB side of the detector loads its drain with a PMOS diode, whose gate-source voltage near 1.05 V leaves the drain within 20 mV of the pair's common source, so the pair works in triode. A folded detector with the drains held near VIN fixed the headroom but gave 113 to 173 mV of overshoot and 2.2 to 3.2 us of recovery at the locked corners, and unit-finger mirrors alone made the fall recovery worse, so neither was kept. The miss stays on the pending list.
