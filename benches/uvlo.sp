* NAGEL under-voltage lockout

.include spice/nagel_ldo.spice

* supply through 1 Ohm
* Up to 1.1 V in 10 us, a 100 us ramp to 1.5 V from 20 us, then to the corner's
* supply and back, and a 100 us ramp down to 1.1 V from 135 us.
vsup sup 0 pwl(0 0 10u 1.1 20u 1.1 120u 1.5 125u {vdd} 130u {vdd} 135u 1.5 235u 1.1 240u 1.1)
rsup sup vin 1

* bias current from VIN, ramping with it
ibias vin ibias pwl(0 0 10u 2u)
ribias vin ibias 100meg

* reference, 0.9 V through 10 kOhm
vref refsrc 0 pwl(0 0 10u 0.9)
rref refsrc ref 10k

* load, 10 uA, and the domain's 200 pF
iload out 0 pwl(0 0 10u 10u)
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
save v(vin) v(xdut.xcore.pd)
tran 10n 240u 0 50n

* PD against half of VIN
let pd_above = v(xdut.xcore.pd) - v(vin) / 2
meas tran t_release when pd_above=0 fall=1 from=20u to=130u
meas tran t_assert when pd_above=0 rise=1 from=130u to=240u
meas tran uvlo_rising find v(vin) at=t_release
meas tran uvlo_falling find v(vin) at=t_assert
echo "uvlo_rising_v = $&uvlo_rising"
echo "uvlo_falling_v = $&uvlo_falling"
.endc
.end
