* Under-voltage lockout stand-in

* PD inside XCORE sits at VIN until VIN rises past uvlo_rise, then at 0 V
* until VIN falls under uvlo_fall, both set by .param. A voltage-controlled
* switch with hysteresis makes the two thresholds. VOUT is 1.2 V while PD is low.
.subckt nagel_ldo VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT PG
XCORE VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 GATE VOUT VOUT ADPT PG nagel_core
RPG PG VSS 1meg
.ends nagel_ldo

.subckt nagel_core VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 GATE VOUT VSENSE ADPT PG

* under-voltage flag, 1 while VIN is low
VONE ONE VSS 1
RFLAG ONE FLAG 1k
SLOCK FLAG VSS VIN VSS lockout
.model lockout sw vt={(uvlo_rise + uvlo_fall) / 2} vh={(uvlo_rise - uvlo_fall) / 2} ron=1m roff=1e12

* PD and the output
BPD PD VSS V = V(VIN) * u(V(FLAG) - 0.5)
BOUT VOUT VSS V = 1.2 * u(0.5 - V(FLAG))

* loads on the other ports
RGATE GATE VSS 1meg
RADPT ADPT VSS 1meg
RIBIAS IBIAS VSS 300k
RPG PG VSS 1meg
.ends nagel_core
