* NAGEL output against load, to a short

.include spice/nagel_ldo.spice

* supply ramp, 10 us, through 1 Ohm
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vin 1

* pin current, the bias input left outside
vpin vin vin_pin 0

* bias current from VIN, ramping with it
ibias vin ibias pwl(0 0 10u 2u)
ribias vin ibias 100meg

* reference, 0.9 V through 10 kOhm
vref refsrc 0 pwl(0 0 10u 0.9)
rref refsrc ref 10k

* load, 10 uA, then a conductance of 10 to the power v(grade) siemens
* grade rises from -5.08 (120 kOhm) to 0 (1 Ohm) over 400 us from 60 us, a
* decade every 79 us, slow enough for the loop and the limit to follow.
iload out 0 pwl(0 0 10u 10u)
vgrade grade 0 pwl(0 -9 40u -9 41u -5.08 60u -5.08 460u 0)
bload out 0 i = v(out) * pow(10, v(grade))
cload out 0 200p

* enable, tied to VIN through 1 kOhm
ren vin en 1k

* trim at code 16, TRIM4 high and the rest low, through 1 kOhm
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 vin_pin trim4 1k

xdut vin_pin 0 ref ibias en trim0 trim1 trim2 trim3 trim4 out pg nagel_ldo
cpg pg 0 1p

.control
save v(out) v(grade) i(vpin)
tran 20n 460u 0 200n

* load current and supply current along the ramp
let load = v(out) * 10^v(grade) + 10u
let supply = i(vpin)
wrdata limit_curve.txt v(out) load supply
meas tran vout_end find v(out) at=459u
meas tran supply_end find supply at=459u
let supply_ma = supply_end * 1000
echo "curve_short_vout_v = $&vout_end"
echo "curve_short_supply_ma = $&supply_ma"
.endc
.end
