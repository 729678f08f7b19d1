* NAGEL output accuracy

.include spice/nagel_ldo.spice

* supply ramp, 10 us, through 1 Ohm
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vin 1

* bias current from VIN, ramping with it
ibias vin ibias pwl(0 0 10u 2u)
ribias vin ibias 100meg

* reference, 0.9 V through 10 kOhm
vref refsrc 0 pwl(0 0 10u 0.9)
rref refsrc ref 10k

* load, 10 uA with the ramp, then a 1 us edge to 10 mA at 15 us
iload out 0 pwl(0 0 10u 10u 15u 10u 16u 10m 30u 10m)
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
save v(out)

* short transient rather than op, since a failed op silently turns into one
tran 20n 30u

* output over the last 4 us
meas tran vout_10m avg v(out) from=26u to=30u
meas tran ripple pp v(out) from=26u to=30u
let error = abs(vout_10m - 1.2) / 1.2 * 100
let ripple_mv = ripple * 1000

* leave the figure out unless VOUT has settled, so a ringing loop fails
echo "vout_10m_v = $&vout_10m"
if ripple_mv < 1
  echo "error_pct = $&error"
else
  echo "VOUT moves $&ripple_mv mV in the window, so error_pct is left out"
end
.endc
.end
