* PG pull-down stand-in

* PG sinks through 4 kOhm while EN is under VIN/2, else through 8 kOhm while
* IBIAS is under 0.1 V, else through 6 kOhm while VIN is under 1.3 V, else
* through 1 MOhm. VOUT is held at 0 V through 1 kOhm.
.subckt nagel_ldo VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT PG
BPG PG VSS I = V(PG) / (V(EN) < V(VIN) / 2 ? 4k : V(IBIAS) < 0.1 ? 8k : V(VIN) < 1.3 ? 6k : 1meg)
RVOUT VOUT VSS 1k
RIBIAS IBIAS VSS 300k
.ends nagel_ldo
