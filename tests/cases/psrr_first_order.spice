* Supply rejection stand-in

* VOUT = vout_level + H(s) VIN, where H = 1e-3 (1 + s/wz) / (1 + s/wp)
* with the zero at 10 kHz and the pole at 10 MHz, behind 1 Ohm
.subckt nagel_ldo VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT PG
EIN A VSS VIN VSS 1
RTOP A B 999k
CTOP A B {1/(6.283185307179586*999e3*10e3)}
RBOTTOM B VSS 1k
EOUT C LEVEL B VSS 1
ROUT C VOUT 1
VLEVEL LEVEL VSS {vout_level}
RIBIAS IBIAS VSS 300k

* AC load on VIN
* With the bench's 1 Ohm source it halves the ripple at the pin, so a figure
* taken against the source instead of the pin reads 6 dB high.
RDECOUPLE VIN DECOUPLE 1
CDECOUPLE DECOUPLE VSS 1m
RPG PG VSS 1meg
.ends nagel_ldo
