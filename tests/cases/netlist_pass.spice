* Pass for the wires test
.subckt nagel_pass VIN GATE VOUT SENSE
Cw0 GATE untied_substrate 1.5e-15
Cw1 VIN VOUT 6e-16
Cw2 SENSE VIN 5e-16
Cw3 VOUT untied_substrate 3e-15
Rsubstrate untied_substrate 0 1m
.ends nagel_pass
