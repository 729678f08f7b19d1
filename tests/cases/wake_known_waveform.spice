* Wake-up stand-in

* STEP goes high when EN crosses VIN/2. SLOW and FAST follow it with time
* constants of 2 us and 0.5 us going up, 10 us going down. VOUT is vout_off
* x (1 - SLOW) + vout_final x SLOW + bump x (FAST - SLOW), so with vout_off
* 20 mV and bump 1.5 it overshoots by 90 mV 2 us after EN. A 1.4 V kick at
* 5.5 us, during the supply ramp, tops every later peak. VIN draws 2.5 uA at
* 1.8 V, and 60 uA more while STEP is high. vout_off, vout_final and bump are
* set by .param. PG sits at 30 mV until 5 us after EN's edge, then follows VOUT.
.subckt nagel_ldo VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT PG

* enable comparator
* The 1 mV offset keeps STEP low at time zero, where EN and VIN both sit at 0 V.
BSTEP STEP VSS V = u(V(EN) - V(VIN) / 2 - 1m)

* two lags
BSLOW VSS SLOW I = (V(STEP) - V(SLOW)) / (V(STEP) > 0.5 ? 2e3 : 10e3)
CSLOW SLOW VSS 1n
BFAST VSS FAST I = (V(STEP) - V(FAST)) / (V(STEP) > 0.5 ? 500 : 10e3)
CFAST FAST VSS 1n

* output
VKICK KICK VSS pwl(0 0 5u 0 5.5u 1.4 6u 0)
BOUT VOUT VSS V = {vout_off} * (1 - V(SLOW)) + {vout_final} * V(SLOW) + {bump} * (V(FAST) - V(SLOW)) + V(KICK)

* supply current
ROFF VIN VSS 720k
BON VIN VSS I = 60u * V(STEP)
BPG PG VSS V = time < 115u ? 0.03 : V(VOUT)
RIBIAS IBIAS VSS 300k
.ends nagel_ldo
