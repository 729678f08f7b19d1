* Bias loss stand-in

* IBIAS sinks through 300 kOhm, and STEP is high while IBIAS sits above 0.3 V,
* 1 uA. SLOW and FAST follow STEP with time constants of 2 us and 0.5 us. VOUT
* is bias_level x (1 - SLOW) + vout_final x SLOW + 1.5 V x (FAST - SLOW), so it
* rests at bias_level without bias and overshoots once bias returns. A
* triangle of height wobble, from 30 us to 50 us, rides on the level without
* bias, and a 200 mV kick at 5.5 us comes before that window. bias_level,
* wobble and vout_final are set by .param.
.subckt nagel_ldo VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT PG

* bias comparator
RIBIAS IBIAS VSS 300k
BSTEP STEP VSS V = u(V(IBIAS) - 0.3)

* two lags
BSLOW VSS SLOW I = (V(STEP) - V(SLOW)) / (V(STEP) > 0.5 ? 2e3 : 10e3)
CSLOW SLOW VSS 1n
BFAST VSS FAST I = (V(STEP) - V(FAST)) / (V(STEP) > 0.5 ? 500 : 10e3)
CFAST FAST VSS 1n

* output
VKICK KICK VSS pwl(0 0 5u 0 5.5u 0.2 6u 0)
VWOBBLE WOBBLE VSS pwl(0 0 30u 0 40u 1 50u 0)
BOUT VOUT VSS V = {bias_level} * (1 - V(SLOW)) + {vout_final} * V(SLOW) + 1.5 * (V(FAST) - V(SLOW))
+ + V(KICK) + {wobble} * V(WOBBLE)

* supply load
RSUPPLY VIN VSS 180k
RPG PG VSS 1meg
.ends nagel_ldo
