* Regulator stand-in with a port missing

* nagel_ldo lacks IBIAS, so the deck's six-port call must stop with an error.
.subckt nagel_ldo VIN VSS VREF EN VOUT
VSOURCE VOUT VSS 1.2
.ends nagel_ldo
