* NAGEL wire estimates

.subckt nagel_wires VIN_PIN VIN VOUT_PIN VOUT GATE_TAP GATE SENSE ADPT VSENSE_TAP VSENSE VSS

* supply strap, 10 mA over about 300 um of wide metal
RVIN VIN_PIN VIN 0.2
CVIN VIN VSS 0.5p

* output strap from the pass drains to the pin
ROUT VOUT VOUT_PIN 0.1
COUT VOUT VSS 0.3p

* gate route along 2.5 mm of pass fingers
RGATE GATE_TAP GATE 20
CGATE GATE VSS 0.2p

* sense route into the adaptive bias
RSENSE SENSE ADPT 5
CSENSE ADPT VSS 20f

* divider top, a thin wire back from the output pin
RVSENSE VSENSE_TAP VSENSE 10
CVSENSE VSENSE VSS 30f

.ends nagel_wires
