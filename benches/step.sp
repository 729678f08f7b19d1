* NAGEL load step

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

* load, 10 uA to step_high at 40 us and back at 60 us, 1 us edges
* The 10 uA ramps in with VIN, so VOUT is not pulled below ground at power-up.
.param step_high = 10m
iload out 0 pwl(0 0 10u 10u 40u 10u 41u {step_high} 60u {step_high} 61u 10u 80u 10u)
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

* fine steps, so the 12 mV band and the peaks are resolved
* On the drawn cells a 5 ns limit reads the peaks within 0.5 mV and the recovery
* within 5 ns of a 2 ns limit, in 40% of the time. The schematic's first cut read
* the falling-edge peak 1.5 mV low at 5 ns against 1 ns.
tran 0.5n 80u 0 5n
wrdata step_vout.txt v(out) v(pg)

* output before each edge and at the end of each window
meas tran before_rise find v(out) at=40u
meas tran before_fall find v(out) at=60u
meas tran end_rise find v(out) at=41u
meas tran end_fall find v(out) at=61u
meas tran final_rise avg v(out) from=59.5u to=60u
meas tran final_fall avg v(out) from=79.5u to=80u

* peaks from the waveform, each inside its own window
let vout = v(out)
let in_rise = (time ge 40u) * (time lt 60u)
let in_fall = (time ge 60u) * (time le 80u)
let undershoot = abs(vecmax((before_rise - vout) * in_rise)) * 1000
let overshoot = abs(vecmax((vout - before_fall) * in_fall)) * 1000

* swing the other way, after each edge
let rebound_rise = abs(vecmax((vout - before_rise) * in_rise)) * 1000
let dip_fall = abs(vecmax((before_fall - vout) * in_fall)) * 1000

* recovery, last sample more than 12 mV from the final value
* A window that never leaves the band gives 0, as the definition asks.
let out_rise = (abs(vout - final_rise) gt 0.012) * in_rise
let out_fall = (abs(vout - final_fall) gt 0.012) * in_fall
let last_rise = vecmax(out_rise * time)
let last_fall = vecmax(out_fall * time)
let recovery_rise = 0
let recovery_fall = 0
if last_rise > 0
  let recovery_rise = (last_rise - 40u) * 1e6
end
if last_fall > 0
  let recovery_fall = (last_fall - 60u) * 1e6
end

echo "recovery_rise_us = $&recovery_rise"
echo "recovery_fall_us = $&recovery_fall"
echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
echo "rebound_rise_mv = $&rebound_rise"
echo "dip_fall_mv = $&dip_fall"
echo "vout_end_rise_v = $&end_rise"
echo "vout_end_fall_v = $&end_fall"
echo "vout_before_rise_v = $&before_rise"
echo "vout_final_rise_v = $&final_rise"
echo "vout_before_fall_v = $&before_fall"
echo "vout_final_fall_v = $&final_fall"

* lowest PG through both edges, once PG has risen after the power-up
meas tran pg_before find v(pg) at=40u
echo "pg_before_step_v = $&pg_before"
if pg_before gt 0.9
  meas tran pg_low min v(pg) from=40u to=80u
  echo "pg_step_min_v = $&pg_low"
else
  echo "step: PG is not high before the step, so pg_step_min_v is not printed"
end
.endc
.end
