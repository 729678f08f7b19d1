* Output accuracy stand-in

* VOUT = 1.2 V - 1.5 Ohm x load, with a ring of amplitude ring_amplitude at 1 MHz set by .param
.subckt nagel_ldo VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT PG
VSOURCE SOURCE RING 1.2
VRING RING VSS sin(0 {ring_amplitude} 1meg)
ROUT SOURCE VOUT 1.5
RIBIAS IBIAS VSS 300k
RPG PG VSS 1meg
.ends nagel_ldo
