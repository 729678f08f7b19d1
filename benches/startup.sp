* NAGEL start-up on a supply ramp

.include spice/nagel_core.spice
.include spice/nagel_wires.spice
.include spice/nagel_ldo.spice

* ramp time, and the reference either present from the start or ramping with VIN
.param ramp = 1u
.param ref_ramp = 0
.param ref_ramping = {ref_ramp}
.param ref_start = {0.9 * (1 - ref_ramping)}

* supply ramp through 1 Ohm
vsup sup 0 pwl(0 0 {ramp} {vdd})
rsup sup vin 1

* bias current from VIN, ramping with it
ibias vin ibias pwl(0 0 {ramp} 2u)
ribias vin ibias 100meg

* reference, 0.9 V through 10 kOhm
vref refsrc 0 pwl(0 {ref_start} {ramp} 0.9)
rref refsrc ref 10k

* load, 10 uA ramping in with VIN, and the domain's 200 pF
iload out 0 pwl(0 0 {ramp} 10u)
cload out 0 200p

xdut vin 0 ref ibias out nagel_ldo

* time step, fine enough for the 1 us ramp
.param step_time = {min(ramp / 200, 20n)}

.tran {step_time} {ramp + 40u} 0 {step_time}

.control
save v(out)
run

* peak over the ramp and the 40 us after it, and the output at the end
let peak = vecmax(v(out))
let last = length(time) - 1
let vout_last = v(out)[last]
let peak_us = vecmax((v(out) ge peak) * time) * 1e6
let settle_us = vecmax((abs(v(out) - 1.2) gt 0.036) * time) * 1e6
echo "vout_last_v = $&vout_last"

* leave the figures out unless VOUT ends inside the 3% band
if abs(vout_last - 1.2) le 0.036
  echo "startup_peak_v = $&peak"
  echo "startup_peak_at_us = $&peak_us"
  echo "startup_settle_us = $&settle_us"
else
  echo "startup: VOUT ends at $&vout_last V, outside the 3% band, so no figure is printed"
end
.endc
.end
