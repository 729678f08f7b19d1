* NAGEL short and overload

.include spice/nagel_ldo.spice

* trim code
* signoff sets it after this deck's own lines, so it is used in the element
* lines themselves.
.param code = 16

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

* enable, tied to VIN through 1 kOhm
ren vin en 1k

* the domain's load and its 200 pF
iload out 0 pwl(0 0 10u 10u)
cload out 0 200p

* faults, each through a switch that closes and opens in 10 ns
* 80 Ohm from 25 us to 75 us, 40 Ohm from 85 us to 135 us, 18 Ohm from 160 us
* to 210 us, then the 1 Ohm short from 235 us to 285 us. Each switch's
* conductance rises linearly to that of its resistor, so the fault is a real
* resistance from the first instant. 80 Ohm is about 15 mA, under the limit's
* onset at some corners, 40 Ohm about 30 mA, above it at every corner, and
* 18 Ohm holds VOUT near 0.5 V, where the trim tree stops conducting.
vswitch80 switch80 0 pwl(0 0 25u 0 25.01u 1 75u 1 75.01u 0)
vswitch40 switch40 0 pwl(0 0 85u 0 85.01u 1 135u 1 135.01u 0)
vswitch18 switch18 0 pwl(0 0 160u 0 160.01u 1 210u 1 210.01u 0)
vswitch1 switch1 0 pwl(0 0 235u 0 235.01u 1 285u 1 285.01u 0)
bfault out 0 i = v(out) * (v(switch80) / 80 + v(switch40) / 40 + v(switch18) / 18 + v(switch1))

* trim code, each TRIM pin at VIN or 0 through 1 kOhm
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
etrim0 trim0_drive 0 vin_pin 0 {bit0}
etrim1 trim1_drive 0 vin_pin 0 {bit1}
etrim2 trim2_drive 0 vin_pin 0 {bit2}
etrim3 trim3_drive 0 vin_pin 0 {bit3}
etrim4 trim4_drive 0 vin_pin 0 {bit4}
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k
rtrim4 trim4_drive trim4 1k

xdut vin_pin 0 ref ibias en trim0 trim1 trim2 trim3 trim4 out pg nagel_ldo
cpg pg 0 1p

.control
save v(out) i(vpin)
tran 1n 310u 0 50n

* output before the faults
meas tran vout_before avg v(out) from=20u to=25u
echo "vout_before_v = $&vout_before"

* ripple over the last 10 us of each overload
meas tran high_80 max v(out) from=65u to=75u
meas tran low_80 min v(out) from=65u to=75u
meas tran high_40 max v(out) from=125u to=135u
meas tran low_40 min v(out) from=125u to=135u
meas tran vout_80 avg v(out) from=65u to=75u
meas tran vout_40 avg v(out) from=125u to=135u
meas tran vout_18 avg v(out) from=200u to=210u
let ripple_80 = (high_80 - low_80) * 1000
let ripple_40 = (high_40 - low_40) * 1000
echo "overload_80_vout_v = $&vout_80"
echo "overload_40_vout_v = $&vout_40"
echo "overload_18_vout_v = $&vout_18"
echo "overload_80_ripple_mv = $&ripple_80"
echo "overload_40_ripple_mv = $&ripple_40"

* supply current over the last 10 us of the short
* Settled means the two 5 us halves agree within 0.5 mA.
let supply = i(vpin)
meas tran short_supply avg supply from=280u to=285u
meas tran supply_early avg supply from=275u to=280u
meas tran short_vout avg v(out) from=280u to=285u
let short_ma = short_supply * 1000
let drift_ma = abs(short_supply - supply_early) * 1000
echo "short_vout_v = $&short_vout"
echo "short_drift_ma = $&drift_ma"
if drift_ma le 0.5
  echo "short_current_ma = $&short_ma"
else
  echo "short: supply current still moves by $&drift_ma mA over the short's last 10 us, so it is not settled and no figure is printed"
end

* returns after the 40 Ohm and 18 Ohm overloads, against VOUT before the faults
* Each window runs 25 us from the release to the next fault, so a return that
* takes longer than that prints 25 us.
let vout = v(out)
let outside = abs(vout - vout_before) gt 0.012
let window_40 = (time ge 135u) * (time lt 160u)
let window_18 = (time ge 210u) * (time lt 235u)
let return_40 = (vecmax(outside * window_40 * time) - 135u) * 1e6
let return_18 = (vecmax(outside * window_18 * time) - 210u) * 1e6
if return_40 lt 0
  let return_40 = 0
end
if return_18 lt 0
  let return_18 = 0
end
let peak_40 = vecmax(vout * window_40)
let peak_18 = vecmax(vout * window_18)
echo "overload_40_return_us = $&return_40"
echo "overload_18_return_us = $&return_18"
let overload_return = return_40
if return_18 gt overload_return
  let overload_return = return_18
end
let overload_peak = peak_40
if peak_18 gt overload_peak
  let overload_peak = peak_18
end
echo "overload_return_us = $&overload_return"
echo "overload_return_peak_v = $&overload_peak"
echo "overload_40_peak_v = $&peak_40"
echo "overload_18_peak_v = $&peak_18"

* return after the short opens at 285 us
let stop = length(time) - 1
let t_stop = time[stop]
let from_end = t_stop - 1u
meas tran final avg v(out) from=$&from_end to=$&t_stop
let after = time ge 285u
let outside_final = (abs(vout - final) gt 0.012) * after
let settle = (vecmax(outside_final * time) - 285u) * 1e6
if settle lt 0
  let settle = 0
end
let peak = vecmax(vout * after)
echo "vout_final_v = $&final"
if abs(final - vout_before) le 0.012
  echo "short_return_us = $&settle"
  echo "short_return_peak_v = $&peak"
else
  echo "short: VOUT ends at $&final V against $&vout_before V before the faults, so no return figure is printed"
end
.endc
.end
