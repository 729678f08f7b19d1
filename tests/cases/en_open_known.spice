* Open EN stand-in

* EN is pulled to open_level x VIN through 10 MOhm, set by .param. VOUT is
* 1.2 V while EN is above VIN/2, with a 30 mV pulse at 5 us on top. VIN draws
* VIN / 3.6 MOhm.
.subckt nagel_ldo VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT PG
BPULL PULL VSS V = {open_level} * V(VIN)
RPULL PULL EN 10meg
VKICK KICK VSS pwl(0 0 4u 0 5u 30m 6u 0)
BOUT VOUT VSS V = 1.2 * u(V(EN) - V(VIN) / 2 - 1m) + V(KICK)
RSUPPLY VIN VSS 3.6meg
RIBIAS IBIAS VSS 300k
RPG PG VSS 1meg
.ends nagel_ldo
