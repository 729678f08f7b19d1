* Power-good stand-in with a port missing

* nagel_pgood lacks IBIAS, so the deck's seven-port calls must stop with an error.
.subckt nagel_pgood VIN VSS VOUT VREF PD PG
RPG PG VSS 1meg
.ends nagel_pgood
