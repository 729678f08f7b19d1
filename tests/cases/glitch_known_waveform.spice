* Enable glitch stand-in

* STEP follows EN against VIN/2. SLOW and FAST follow STEP with time constants
* of 2 us and 0.5 us going up and 10 us both going down, so VOUT, vout_final x
* SLOW + 1.5 V x (FAST - SLOW), decays with 10 us after EN falls and
* overshoots after EN returns. The first rise, during the supply ramp, peaks
* at 1.283 V and tops the peak after a short glitch. vout_final is set by .param.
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
BOUT VOUT VSS V = {vout_final} * V(SLOW) + 1.5 * (V(FAST) - V(SLOW))

* supply and bias loads
RSUPPLY VIN VSS 180k
RIBIAS IBIAS VSS 300k
RPG PG VSS 1meg
.ends nagel_ldo
