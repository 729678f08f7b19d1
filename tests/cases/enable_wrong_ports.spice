* Enable block stand-in with a port missing

* nagel_enable lacks IBIAS, so the deck's seven-port calls must stop with an error.
.subckt nagel_enable VIN VSS EN VREF PD PDB
RPD PD VSS 1meg
RPDB PDB VSS 1meg
.ends nagel_enable
