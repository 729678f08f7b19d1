* Output noise stand-in

* VOUT is vout_level / 0.9 times VREF plus the open-circuit noise of 1 MOhm.
* An ideal buffer drives the pin, so the bench's 200 pF sets no bandwidth.
.subckt nagel_ldo VIN VSS VREF IBIAS VOUT
EREF A VSS VREF VSS {vout_level/0.9}
RNOISE A B 1meg
EOUT VOUT VSS B VSS 1
RIBIAS IBIAS VSS 300k
.ends nagel_ldo
