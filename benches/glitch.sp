* NAGEL enable glitch and power-down

.include spice/nagel_ldo.spice

* EN low for low_time from 40 us, and the load
* load_ohms 0 is a 10 uA load, any other value a resistor. signoff sets both
* after this deck's own lines, so they are used in the element lines themselves.
.param low_time = 1u
.param load_ohms = 0

* supply ramp, 10 us, through 1 Ohm
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vin 1

* bias current from VIN, ramping with it
ibias vin ibias pwl(0 0 10u 2u)
ribias vin ibias 100meg

* reference, 0.9 V through 10 kOhm
vref refsrc 0 pwl(0 0 10u 0.9)
rref refsrc ref 10k

* enable through 1 kOhm, 10 ns edges
ven ensrc 0 pwl(0 0 10u {vdd} 40u {vdd} 40.01u 0 {40u + low_time} 0 {40.01u + low_time} {vdd})
ren ensrc en 1k

* the domain's load and its 200 pF
iload out 0 pwl(0 0 10u {load_ohms > 0 ? 0 : 10u})
rload out 0 {load_ohms > 0 ? load_ohms : 1e12}
cload out 0 200p

* trim at code 16, TRIM4 high and the rest low, through 1 kOhm
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 vin trim4 1k

xdut vin 0 ref ibias en trim0 trim1 trim2 trim3 trim4 out pg nagel_ldo
cpg pg 0 1p

.tran 1n {70u + low_time} 0 10n

.control
save v(out) v(en) v(vin)
run

* output 20 us after EN falls, while EN is still low
let stop = length(time) - 1
let t_stop = time[stop]
meas tran vin_on find v(vin) at=39u
let half = vin_on / 2
meas tran t_fall when v(en)=$&half fall=1 from=39u
meas tran t_return when v(en)=$&half rise=1 from=40u
if t_return - t_fall ge 20u
  meas tran vout_off find v(out) at=60u
  let off_vout = vout_off * 1000
  echo "off_vout_mv = $&off_vout"
end

* settling after EN returns, and the peak after it first falls
let from_end = t_stop - 1u
meas tran final avg v(out) from=$&from_end to=$&t_stop
let vout = v(out)
let after = time ge t_return
let outside = (abs(vout - final) gt 0.012) * after
let settle = (vecmax(outside * time) - t_return) * 1e6
if settle lt 0
  let settle = 0
end
let peak = vecmax(vout * (time ge t_fall))
echo "vout_final_v = $&final"

* leave the figures out unless VOUT ends inside the 3% band
if abs(final - 1.2) le 0.036
  echo "glitch_settle_us = $&settle"
  echo "glitch_peak_v = $&peak"
else
  echo "glitch: VOUT ends at $&final V, outside the 3% band, so no figure is printed"
end
.endc
.end
