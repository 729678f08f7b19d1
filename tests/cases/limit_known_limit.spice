* Current limit stand-in

* VOUT is a source of vout_target behind source_ohm, so it falls with the
* load, until the current reaches current_limit. From there a further
* limit_ohm in series holds the current near the limit as VOUT falls. VIN
* draws that output current and 1 mA more at 1.8 V. All these are set by .param.
.subckt nagel_ldo VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT PG

* output current through a 1 us lag
* A resistance that acts at once would make a pole of under 1 ns at the
* 200 pF, which rings in the trapezoidal steps of 200 ns. The lag only delays
* the drop, and the load ramps over 200 us.
BLAG VSS LAG I = (I(VSENSE) - V(LAG)) / 1e3
CLAG LAG VSS 1n

* source, its resistance and the clamp
BDRIVE DRIVE VSS V = min(V(VIN), {vout_target}) - {source_ohm} * V(LAG)
+ - {limit_ohm} * max(I(VSENSE) - {current_limit}, 0)
VSENSE DRIVE VOUT 0

* supply and bias loads
BSUPPLY VIN VSS I = I(VSENSE)
RSUPPLY VIN VSS 1.8k
RIBIAS IBIAS VSS 300k
RPG PG VSS 1meg
.ends nagel_ldo
