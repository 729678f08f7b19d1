* Stand-in with the wires alone

* No other block is defined, so a deck that calls one must stop with an error.
.subckt nagel_wires VIN_PIN VIN VOUT_PIN VOUT GATE_TAP GATE SENSE ADPT VSENSE_TAP VSENSE VSS
VVIN VIN_PIN VIN 0
VVOUT VOUT VOUT_PIN 0
VGATE GATE_TAP GATE 0
VSENSE SENSE ADPT 0
VVSENSE VSENSE_TAP VSENSE 0
.ends nagel_wires
