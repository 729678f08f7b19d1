* NAGEL wire estimates

.subckt nagel_wires VIN_PIN VIN VOUT_PIN VOUT GATE_TAP GATE SENSE ADPT VSENSE_TAP VSENSE VSS

* Estimates of the wiring between the drawn core and the drawn pass array, with
* the resistance of the pass array's straps and gate buses, which the
* capacitance-only extraction leaves out. The cells' own capacitance is in
* their extraction.

* supply strap, 0.41 Ohm end to end with the load spread along it
RVIN VIN_PIN VIN 0.2
CVIN VIN VSS 50f

* output strap from the pass drains to the pin, the same
ROUT VOUT VOUT_PIN 0.2
COUT VOUT VSS 50f

* gate route, 15 Ohm of met1 bus in the array and 10 um between the cells
RGATE GATE_TAP GATE 20
CGATE GATE VSS 20f

* sense route into the adaptive bias
RSENSE SENSE ADPT 5
CSENSE ADPT VSS 10f

* divider top, 150 um of thin met2 back from the output pin
RVSENSE VSENSE_TAP VSENSE 60
CVSENSE VSENSE VSS 30f

.ends nagel_wires
