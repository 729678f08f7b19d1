* Brown-out stand-in

* STEP is high while VIN is above 1 V. SLOW and FAST follow it with time
* constants of 2 us and 0.5 us going up and 10 us both going down. VOUT is
* vout_final x SLOW + bump x (FAST - SLOW), so with bump 1.5 it sags while
* VIN dips under 1 V and overshoots once it returns. The first rise, during
* the supply ramp, peaks at 1.283 V and tops the peak after the dip.
* vout_final and bump are set by .param.
.subckt nagel_ldo VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT PG

* supply comparator
BSTEP STEP VSS V = u(V(VIN) - 1)

* two lags
BSLOW VSS SLOW I = (V(STEP) - V(SLOW)) / (V(STEP) > 0.5 ? 2e3 : 10e3)
CSLOW SLOW VSS 1n
BFAST VSS FAST I = (V(STEP) - V(FAST)) / (V(STEP) > 0.5 ? 500 : 10e3)
CFAST FAST VSS 1n

* output
BOUT VOUT VSS V = {vout_final} * V(SLOW) + {bump} * (V(FAST) - V(SLOW))

* supply and bias loads
RSUPPLY VIN VSS 180k
RIBIAS IBIAS VSS 300k
RPG PG VSS 1meg
.ends nagel_ldo
