* NAGEL regulation

.include spice/nagel_ldo.spice

* supply ramp, 10 us, through 1 Ohm
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vin 1

* bias current from VIN, ramping with it, 2 uA unless a row sets bias_current
* signoff sets bias_current after this deck's own lines, so it is used in the element
* line itself.
.param bias_current = 2u
ibias vin ibias pwl(0 0 10u {bias_current})
ribias vin ibias 100meg

* reference, 0.9 V through 10 kOhm
vref refsrc 0 pwl(0 0 10u 0.9)
rref refsrc ref 10k

* load, 10 uA, none, 1 mA, then 10 mA, with 1 us edges
* the 10 uA ramps in with VIN, so VOUT is not pulled below ground at power-up
iload out 0 pwl(0 0 10u 10u 40u 10u 41u 0 60u 0 61u 1m 80u 1m 81u 10m 100u 10m)
cload out 0 200p

* enable, tied to VIN through 1 kOhm
ren vin en 1k

* trim at code 16, TRIM4 high and the rest low, through 1 kOhm
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 vin trim4 1k

xdut vin 0 ref ibias en trim0 trim1 trim2 trim3 trim4 out pg nagel_ldo
cpg pg 0 1p

.control
save v(out) v(vin) v(xdut.gate)
tran 20n 100u

* output at the end of each load
meas tran vout_10u avg v(out) from=36u to=40u
meas tran vout_0 avg v(out) from=56u to=60u
meas tran vout_1m avg v(out) from=76u to=80u
meas tran vout_10m avg v(out) from=96u to=100u
let error_10u = abs(vout_10u - 1.2) / 1.2 * 100
let error_1m = abs(vout_1m - 1.2) / 1.2 * 100
let error_10m = abs(vout_10m - 1.2) / 1.2 * 100
let worst = vecmax(error_10u)
if error_1m > worst
  let worst = error_1m
end
if error_10m > worst
  let worst = error_10m
end

* start-up, last time outside 3% before the first load edge
let outside = (abs(v(out) - 1.2) gt 0.036) * (time lt 40u)
let startup = vecmax(outside * time) * 1e6

* gate headroom
meas tran vin_10u avg v(vin) from=36u to=40u
meas tran vin_0 avg v(vin) from=56u to=60u
meas tran vin_1m avg v(vin) from=76u to=80u
meas tran vin_10m avg v(vin) from=96u to=100u
meas tran gate_10u avg v(xdut.gate) from=36u to=40u
meas tran gate_0 avg v(xdut.gate) from=56u to=60u
meas tran gate_1m avg v(xdut.gate) from=76u to=80u
meas tran gate_10m avg v(xdut.gate) from=96u to=100u
let headroom_10u = vin_10u - gate_10u
let headroom_0 = vin_0 - gate_0
let headroom_1m = vin_1m - gate_1m
let headroom_10m = vin_10m - gate_10m

echo "vout_10u_v = $&vout_10u"
echo "vout_1m_v = $&vout_1m"
echo "vout_10m_v = $&vout_10m"
echo "vout_error_pct = $&worst"
echo "startup_us = $&startup"
echo "vin_gate_0_v = $&headroom_0"
echo "vin_gate_10u_v = $&headroom_10u"
echo "vin_gate_1m_v = $&headroom_1m"
echo "vin_gate_10m_v = $&headroom_10m"
.endc
.end
