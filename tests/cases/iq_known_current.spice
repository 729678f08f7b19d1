* Quiescent current stand-in

* VIN draws 57.3 uA and VIN / 180 kOhm. VOUT is 4/3 of VREF, driven from VSS,
* with a ring of amplitude ring_amplitude at 1 MHz set by .param.
.subckt nagel_ldo VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT PG
ISUPPLY VIN VSS 57.3u
RSUPPLY VIN VSS 180k
EOUT VOUT RING VREF VSS {4/3}
VRING RING VSS sin(0 {ring_amplitude} 1meg)
RIBIAS IBIAS VSS 300k
RPG PG VSS 1meg
.ends nagel_ldo
