* Release path stand-in

* VOUT sinks a 40 uA bleed and a release current set by V(VSENSE).
* GATE takes a pull-up current from VIN, also set by V(VSENSE).
* VSENSE carries a 5 uA divider of its own.
.subckt nagel_core VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 GATE VOUT VSENSE ADPT PG
IBLEED VOUT VSS 40u
BSINK VOUT VSS I = pwl(V(VSENSE), 1.0, 0, 1.19, 0, 1.2, 1.5e-6, 1.23, 0.3e-3, 1.3, 1.2e-3, 1.6, 5e-3)
BPULL VIN GATE I = pwl(V(VSENSE), 1.0, 0, 1.2, 0.2e-6, 1.23, 25e-6, 1.3, 60e-6, 1.6, 100e-6)
RDIVIDER VSENSE VSS 240k
RADPT ADPT VSS 1meg
RIBIAS IBIAS VSS 300k
RPG PG VSS 1meg
.ends nagel_core
