* NAGEL regulator

.subckt nagel_ldo VIN VSS VREF IBIAS EN VOUT

* the divider senses VOUT at the pin, on its own wire
XCORE VIN VSS VREF IBIAS EN GATE VOUT VOUT ADPT nagel_core
XPASS VIN GATE VOUT ADPT nagel_pass

.ends nagel_ldo
