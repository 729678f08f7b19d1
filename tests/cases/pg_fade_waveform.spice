* Bias fade stand-in

* VOUT and PG are ideal sources with known waveforms. VOUT falls from 1.2 V to
* 1.0 V between 500 and 510 us and returns between 1500 and 1510 us, then
* peaks at 1.3 V at 2 ms. PG falls from 1.2 V to 0 V between 519 and 521 us
* and rises again between 1504 and 1506 us.
.subckt nagel_ldo VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT PG
VOUT VOUT VSS pwl(0 0 10u 1.2 500u 1.2 510u 1.0 1500u 1.0 1510u 1.2 1990u 1.2 2000u 1.3 2010u 1.2 2400u 1.2)
VPG PG VSS pwl(0 0 10u 0 11u 1.2 519u 1.2 521u 0 1504u 0 1506u 1.2 2400u 1.2)
RIBIAS IBIAS VSS 300k
.ends nagel_ldo
