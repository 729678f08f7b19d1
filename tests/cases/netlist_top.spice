* Top for the wires test
.subckt nagel_ldo VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT PG
Cw0 gate VSS 5e-15
Cw1 VIN VOUT 1e-15
Cw2 adpt VIN 3e-15
Cw3 VOUT VSS 2e-14
Cw4 adpt gate 5e-16
Cw5 xcore_fb VSS 1e-15
Cw6 VREF VSS 4e-15
.ends nagel_ldo
