* Load-step waveform stand-in

* VOUT is an ideal source that ignores the load and plays a known waveform.
* PG rises to 1.2 V at 20 us and dips to 0.93 V at 61 us.
.subckt nagel_ldo VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT PG
VWAVE VOUT VSS pwl(
+ 0 0 10u 1.2 40u 1.2
+ 40.5u 1.12 42u 1.195 43u 1.215 44u 1.195 60u 1.195
+ 60.3u 1.315 61.3u 1.2 62u 1.185 62.5u 1.2 80u 1.2)
VPG PG VSS pwl(0 0 20u 0 21u 1.2 60.5u 1.2 61u 0.93 61.5u 1.2 80u 1.2)
RIBIAS IBIAS VSS 300k
.ends nagel_ldo
