* NAGEL open EN

.include spice/nagel_ldo.spice

* VIN ramp time
* signoff sets ramp after this deck's own lines, so it is used in the element
* lines themselves.
.param ramp = 1u

* supply ramp through 1 Ohm
vsup sup 0 pwl(0 0 {ramp} {vdd})
rsup sup vin 1

* pin current, the bias input left outside
vpin vin vin_pin 0

* bias current from VIN, following it
ibias vin ibias pwl(0 0 {ramp} 2u)
ribias vin ibias 100meg

* reference settled, 0.9 V through 10 kOhm
vref refsrc 0 0.9
rref refsrc ref 10k

* EN open, its pin carrying only 1 pF of board
cen en 0 1p

* 120 kOhm load, 10 uA at 1.2 V, and the domain's 200 pF
rload out 0 120k
cload out 0 200p

* trim at code 16, TRIM4 high and the rest low, through 1 kOhm
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 vin_pin trim4 1k

xdut vin_pin 0 ref ibias en trim0 trim1 trim2 trim3 trim4 out pg nagel_ldo
cpg pg 0 1p

.tran {min(ramp / 200, 20n)} {ramp + 100u} 0 {min(ramp / 200, 20n)}

.control
save v(out) v(en) i(vpin)
run

* largest VOUT magnitude over the run, EN's level and the pin current at the end
let vout_mv = vecmax(abs(v(out))) * 1000
let last = length(time) - 1
let en_end = v(en)[last]
let t_end = time[last]
let t_from = t_end - 5u
meas tran pin_current avg i(vpin) from=$&t_from to=$&t_end
let open_current_ua = pin_current * 1e6
echo "en_open_vout_mv = $&vout_mv"
echo "en_open_en_v = $&en_end"
echo "en_open_current_ua = $&open_current_ua"
.endc
.end
