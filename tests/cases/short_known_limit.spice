* Short and overload stand-in

* VOUT is a source of 1.2 V, its current clamped at current_limit less
* fold x HEAT. VIN draws that output current and a rest
* current of rest_current. SHORT goes high while VOUT sits under 0.3 V with VIN
* above 1.5 V, so it stays low through the start-up. HEAT follows SHORT with
* 100 us. FAST and SLOW rise with SHORT at 10 us and fall with 0.5 us and 2 us,
* so the source overshoots by bump x (SLOW - FAST) once the short opens. SEEN
* latches the first short and takes drop off the source for good. A 100 kHz
* ring of relative size ring scales both the source and the limit in the last
* 10 us of each overload. All these are set by .param.
.subckt nagel_ldo VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT PG

* short detector
* The 1 mV offset keeps SHORT low at time zero, where VOUT sits at 0 V.
BSHORT SHORT VSS V = u(0.3 - V(VOUT)) * u(V(VIN) - 1.5 - 1m)

* recovery lags
BFAST VSS FAST I = (V(SHORT) - V(FAST)) / (V(SHORT) > 0.5 ? 10e3 : 500)
CFAST FAST VSS 1n
BSLOW VSS SLOW I = (V(SHORT) - V(SLOW)) / (V(SHORT) > 0.5 ? 10e3 : 2e3)
CSLOW SLOW VSS 1n

* thermal foldback
BHEAT VSS HEAT I = (V(SHORT) - V(HEAT)) / 100e3
CHEAT HEAT VSS 1n

* latch of the first short
* The charge only ever rises, and 1 TOhm gives the node a DC path.
BSEEN VSS SEEN I = V(SHORT) * (1 - V(SEEN)) / 1e3
CSEEN SEEN VSS 1n
RSEEN SEEN VSS 1e12

* ring envelope
* It starts at four times its size on each overload and holds its size from
* 45 us and 105 us, twice as large on the 40 Ohm load.
VENVELOPE ENVELOPE VSS pwl(0 0 25u 0 25.01u 4 45u 1 75u 1 75.01u 0
+ 85u 0 85.01u 8 105u 2 135u 2 135.01u 0)
BRING RING VSS V = {ring} * V(ENVELOPE) * sin(6.283185307179586e5 * time)

* source and clamp
* VOUT is a voltage source with no resistance of its own, since a pole of
* under 1 ns at the 200 pF rings in the trapezoidal steps of 50 ns. Above the
* limit a further 1 MOhm holds the current within about 1.2 uA of it.
BSOURCE SOURCE VSS V = (min(V(VIN), 1.2) + {bump} * (V(SLOW) - V(FAST)) - {drop} * V(SEEN)) * (1 + V(RING))
BLIMIT LIMIT VSS V = ({current_limit} - {fold} * V(HEAT)) * (1 + V(RING))
BDRIVE DRIVE VSS V = V(SOURCE) - 1e6 * max(I(VSENSE) - V(LIMIT), 0)
VSENSE DRIVE VOUT 0

* supply and bias loads
BSUPPLY VIN VSS I = I(VSENSE) + {rest_current}
RIBIAS IBIAS VSS 300k
RPG PG VSS 1meg
.ends nagel_ldo
