* NAGEL pass device

.subckt nagel_pass VIN GATE VOUT SENSE

* main array, 250 fingers of 10 um at L 0.18 um
* ss at -40 C gives 44 uA a finger at VIN 1.49 V, GATE 0.35 V and VOUT 1.2 V,
* so 250 fingers carry 11 mA there, 10% over the 10.04 mA that is needed.
* L 0.18 um rather than 0.15 um keeps the leakage at ff and 125 C near 1 uA and
* the light-load gate 0.28 V below VIN.
XMP VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=0.18 m=250
+ ad=1.45 as=1.45 pd=10.29 ps=10.29

* sense finger, one finger of the array's own size, 1:250
* A narrower finger sits in another model bin and tracked the array from 1:256 to 1:692.
XMS SENSE GATE VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=0.18
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends nagel_pass
