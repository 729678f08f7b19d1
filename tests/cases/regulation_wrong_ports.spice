* Regulator stand-in with a port missing

* nagel_ldo lacks IBIAS, so the deck's five-port call must stop with an error.
.subckt nagel_ldo VIN VSS VREF VOUT
VSOURCE VOUT VSS 1.2
.ends nagel_ldo
