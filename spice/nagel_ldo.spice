* NAGEL regulator

.subckt nagel_ldo VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT PG

* the divider senses VOUT at the pin, on its own wire
XCORE VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 GATE VOUT VOUT ADPT PG nagel_core
XPASS VIN GATE VOUT ADPT nagel_pass

.ends nagel_ldo
