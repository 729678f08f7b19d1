* EN-dependent supply current stand-in

* VIN draws 57.3 uA, and 3 uA more while EN sits 0.3 V or more under VIN.
* VOUT is 4/3 of VREF, driven from VSS.
.subckt nagel_ldo VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT PG
ISUPPLY VIN VSS 57.3u
BLOGIC VIN VSS I = 3u * u(V(VIN) - V(EN) - 0.3)
EOUT VOUT VSS VREF VSS {4/3}
RIBIAS IBIAS VSS 300k
RPG PG VSS 1meg
.ends nagel_ldo
