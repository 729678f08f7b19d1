* Core for the wires test
.subckt nagel_core VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 GATE VOUT VSENSE ADPT PG
Cw0 GATE VSS 1e-15
Cw1 VIN VOUT 6e-16
Cw2 ADPT VIN 1e-15
Cw3 VSENSE VSS 2e-15
Cw4 VOUT VSENSE 9e-15
Cw5 fb VSS 1e-15
.ends nagel_core
