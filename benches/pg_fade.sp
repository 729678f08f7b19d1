* NAGEL PG on a fading bias

.include spice/nagel_ldo.spice

* supply ramp, 10 us, through 1 Ohm
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vin 1

* bias current, 2 uA from 10 us, fading to 0 over 1 ms from 100 us, absent
* for 100 us, then back to 2 uA over 1 ms
ibias vin ibias pwl(0 0 10u 2u 100u 2u 1.1m 0 1.2m 0 2.2m 2u 2.4m 2u)
ribias vin ibias 100meg

* reference settled, 0.9 V through 10 kOhm
vref refsrc 0 0.9
rref refsrc ref 10k

* 120 kOhm load, 10 uA at 1.2 V, and the domain's 200 pF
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
save v(out) v(pg)
tran 200n 2.4m 0 200n

* peak VOUT once up, and the longest stretch with PG above 0.6 V while VOUT
* is more than 3 % from 1.2 V, on a uniform 0.2 us grid
meas tran peak_fade max v(out) from=20u to=2.4m
echo "fade_peak_v = $&peak_fade"
linearize v(out) v(pg)
let wrong = (v(pg) gt 0.6) * (abs(v(out) - 1.2) gt 0.036) * (time gt 20u)
let n = length(wrong)
let run = 0
let longest = 0
let k = 0
while k lt n
  if wrong[k] gt 0
    let run = run + 1
    if run gt longest
      let longest = run
    end
  else
    let run = 0
  end
  let k = k + 1
end
let step_us = (time[1] - time[0]) * 1e6
let pg_wrong_us = longest * step_us
echo "pg_fade_wrong_us = $&pg_wrong_us"

* lowest IBIAS-time VOUT, for the record
meas tran fade_vout_min min v(out) from=20u to=2.4m
echo "fade_vout_min_v = $&fade_vout_min"
.endc
.end
