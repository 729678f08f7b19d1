* NAGEL bias loss

.include spice/nagel_ldo.spice

* supply ramp, 10 us, through 1 Ohm
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vin 1

* bias current absent until 60 us, then back in 1 us
ibias vin ibias pwl(0 0 60u 0 61u 2u)
ribias vin ibias 100meg

* reference, 0.9 V through 10 kOhm
vref refsrc 0 pwl(0 0 10u 0.9)
rref refsrc ref 10k

* load, 120 kOhm, and the domain's 200 pF
rload out 0 120k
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
tran 1n 100u 0 10n

* output without bias, then the peak once it returns
meas tran lost_max max v(out) from=20u to=60u
meas tran lost_min min v(out) from=20u to=60u
meas tran peak max v(out) from=60u to=100u
meas tran final avg v(out) from=99u to=100u
let lost = abs(lost_max)
if abs(lost_min) gt abs(lost_max)
  let lost = abs(lost_min)
end
let bias_loss_vout = lost * 1000
echo "bias_loss_vout_mv = $&bias_loss_vout"
echo "vout_final_v = $&final"

* leave the peak out unless VOUT ends inside the 3% band
if abs(final - 1.2) le 0.036
  echo "bias_return_peak_v = $&peak"
else
  echo "bias loss: VOUT ends at $&final V, outside the 3% band, so no figure is printed"
end
.endc
.end
