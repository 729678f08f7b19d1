* First-order regulator stand-in

* VOUT = 1.2 V - 10 Ohm x load, through one pole of 10 Ohm x (49.8 nF + the bench's 200 pF) = 0.5 us
.subckt nagel_ldo VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT PG
VSOURCE SOURCE VSS 1.2
ROUT SOURCE VOUT 10
COUT VOUT VSS 49.8n
RIBIAS IBIAS VSS 300k
RPG PG VSS 1meg
.ends nagel_ldo
