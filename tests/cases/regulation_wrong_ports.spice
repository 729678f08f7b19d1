* Regulator stand-in with a port missing

* nagel_ldo lacks IBIAS, so the deck's eleven-port call must stop with an error.
.subckt nagel_ldo VIN VSS VREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT PG
VSOURCE VOUT VSS 1.2
RPG PG VSS 1meg
.ends nagel_ldo
