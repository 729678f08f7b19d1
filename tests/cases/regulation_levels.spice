* Regulation stand-in with set levels

* VOUT plays a start-up ramp, one glitch out of the 3% band ending at 14.7 us,
* then the levels level_10u, level_none, level_1m and level_10m, which the deck
* sets with .param, one for each load window.
.subckt nagel_ldo VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT PG
XCORE VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 GATE VOUT VOUT ADPT PG nagel_core
RPG PG VSS 1meg
.ends nagel_ldo

* VIN - GATE is 0.31, 0.29, 0.45 and 1.1 V in the four windows
.subckt nagel_core VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 GATE VOUT VSENSE ADPT PG
VWAVE VOUT VSS pwl(
+ 0 0 10u 1.2 14u 1.2 14.5u 1.26 15u 1.2 20u {level_10u} 40u {level_10u}
+ 41u {level_none} 60u {level_none} 61u {level_1m} 80u {level_1m}
+ 81u {level_10m} 100u {level_10m})
VHEAD VIN GATE pwl(0 0 10u 0.31 40u 0.31 41u 0.29 60u 0.29 61u 0.45 80u 0.45 81u 1.1 100u 1.1)
RGATE GATE VSS 1meg
RIBIAS IBIAS VSS 300k
RPG PG VSS 1meg
.ends nagel_core
