* Start-up waveform stand-in

* VOUT is an ideal source. It rises to 1.1 V over the ramp, peaks at 1.29 V
* 2 us after it, dips to 1.14 V at 9 us and last leaves the 36 mV band at
* 10.2 us on the way back, then rests at vout_final, all set by .param.
* A kick of 0.8 V x VREF / 0.9 V on top peaks at 1.35 V halfway up the ramp
* only with the reference present from the start. With the reference ramping
* it stays under 1.15 V.
* PG sits at 50 mV until 6 us after the ramp, then follows VOUT.
.subckt nagel_ldo VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT PG
VWAVE WAVE VSS pwl(
+ 0 0 {ramp} 1.1 {ramp + 2u} 1.29 {ramp + 4u} 1.17 {ramp + 5u} 1.2
+ {ramp + 7u} 1.2 {ramp + 9u} 1.14 {ramp + 12u} {vout_final})
VKICK KICK VSS pwl(0 0 {ramp / 2} 1 {ramp} 0)
BOUT VOUT VSS V = V(WAVE) + 0.8 * V(KICK) * V(VREF) / 0.9
BPG PG VSS V = time < {ramp + 6u} ? 0.05 : V(VOUT)
RIBIAS IBIAS VSS 300k
.ends nagel_ldo
