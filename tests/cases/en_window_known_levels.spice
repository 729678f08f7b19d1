* Enable window stand-in

* PD inside XCORE sits at VIN while VIN is under the lockout or EN is under
* VIN/2, and at 0 V otherwise. The lockout releases when VIN rises past
* uvlo_rise and asserts when it falls under uvlo_fall, both set by .param.
* SLOW and FAST follow PD's release with time constants of 2 us and 0.5 us.
* VOUT is -15 mV x (1 - SLOW) + vout_final x SLOW + 1.5 V x (FAST - SLOW),
* with a 100 mV kick at 5.5 us, before EN rises.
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

* power-down, the flag or EN low
* The 1 mV offset keeps EN low at time zero, where EN and VIN both sit at 0 V.
BDOWN DOWN VSS V = max(u(V(FLAG) - 0.5), u(V(VIN) / 2 + 1m - V(EN)))
BPD PD VSS V = V(VIN) * V(DOWN)

* two lags
BSLOW VSS SLOW I = (1 - V(DOWN) - V(SLOW)) / (V(DOWN) < 0.5 ? 2e3 : 10e3)
CSLOW SLOW VSS 1n
BFAST VSS FAST I = (1 - V(DOWN) - V(FAST)) / (V(DOWN) < 0.5 ? 500 : 10e3)
CFAST FAST VSS 1n

* output
VKICK KICK VSS pwl(0 0 5u 0 5.5u 0.1 6u 0)
BOUT VOUT VSS V = -0.015 * (1 - V(SLOW)) + {vout_final} * V(SLOW) + 1.5 * (V(FAST) - V(SLOW)) + V(KICK)

* loads on the other ports
RGATE GATE VSS 1meg
RADPT ADPT VSS 1meg
RIBIAS IBIAS VSS 300k
RPG PG VSS 1meg
.ends nagel_core
