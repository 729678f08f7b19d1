* NAGEL brown-out

.include spice/nagel_ldo.spice

* VIN dips to dip_v for 10 us from 40 us, with 1 us edges
* load_ohms 0 is a 10 uA load, any other value a resistor. signoff sets both
* after this deck's own lines, so they are used in the element lines themselves.
.param dip_v = 0.8
.param load_ohms = 0

* supply through 1 Ohm
vsup sup 0 pwl(0 0 10u {vdd} 40u {vdd} 41u {dip_v} 51u {dip_v} 52u {vdd})
rsup sup vin 1

* bias current from VIN, ramping with it
ibias vin ibias pwl(0 0 10u 2u)
ribias vin ibias 100meg

* reference, 0.9 V through 10 kOhm
vref refsrc 0 pwl(0 0 10u 0.9)
rref refsrc ref 10k

* the domain's load and its 200 pF
iload out 0 pwl(0 0 10u {load_ohms > 0 ? 0 : 10u})
rload out 0 {load_ohms > 0 ? load_ohms : 1e12}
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
tran 1n 90u 0 10n

* peak from the start of the dip, and the output at the end
meas tran peak max v(out) from=40u to=90u
meas tran final avg v(out) from=89u to=90u
let vout = v(out)
let outside = (abs(vout - final) gt 0.012) * (time ge 52u)
let settle = (vecmax(outside * time) - 52u) * 1e6
if settle lt 0
  let settle = 0
end
echo "vout_final_v = $&final"
echo "return_settle_us = $&settle"

* leave the peak out unless VOUT ends inside the 3% band
if abs(final - 1.2) le 0.036
  echo "brownout_peak_v = $&peak"
else
  echo "brownout: VOUT ends at $&final V, outside the 3% band, so no figure is printed"
end
.endc
.end
