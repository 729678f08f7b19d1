* NAGEL quiescent current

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

* no load, the domain's own 200 pF only
iload out 0 0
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
save i(vsup) v(out)

* transient, because a failed op silently becomes one and can leave the bias in a wrong state
tran 20n 40u

* supply current over the last 5 us, bias input included
meas tran supply_current avg i(vsup) from=35u to=40u
meas tran vout_idle avg v(out) from=35u to=40u
meas tran ripple pp v(out) from=35u to=40u
let iq = -supply_current * 1e6
let ripple_mv = ripple * 1000

* leave the figure out unless VOUT has settled, so a ringing loop fails
echo "vout_idle_v = $&vout_idle"
if ripple_mv < 1
  echo "iq_ua = $&iq"
else
  echo "VOUT moves $&ripple_mv mV in the window, so iq_ua is left out"
end
.endc
.end
