* Output noise stand-in

* VOUT is vout_level / 0.9 times VREF plus the open-circuit noise of 1 MOhm,
* behind 1 Ohm. The output pole with the bench's 200 pF is at 0.8 GHz.
.subckt nagel_ldo VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT PG
EREF A VSS VREF VSS {vout_level/0.9}
RNOISE A B 1meg
EOUT C VSS B VSS 1
ROUT C VOUT 1
RIBIAS IBIAS VSS 300k
RPG PG VSS 1meg
.ends nagel_ldo
