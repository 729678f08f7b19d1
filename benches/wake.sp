* NAGEL power-down current and wake-up

.include spice/nagel_ldo.spice

* load, 10 uA with load_ohms 0, or a resistor of load_ohms
* signoff sets load_ohms after this deck's own lines, so it is used in the
* element lines themselves.
.param load_ohms = 0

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

* enable, low until 110 us, then high with a 10 ns edge through 1 kOhm
ven ensrc 0 pwl(0 0 110u 0 110.01u {vdd})
ren ensrc en 1k

* the domain's load and its 200 pF
iload out 0 pwl(0 0 10u {load_ohms > 0 ? 0 : 10u})
rload out 0 {load_ohms > 0 ? load_ohms : 1e12}
cload out 0 200p

* trim code, each TRIM pin at VIN or 0 through 1 kOhm
.param code=16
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

* nominal output at this code over 1.2 V, as in the loop bench
.param segment_ratio = 0.01401
.csparam code_scale = {(6 + 48*segment_ratio) / (6 + (64 - code)*segment_ratio)}

xdut vin_pin 0 ref ibias en trim0 trim1 trim2 trim3 trim4 out pg nagel_ldo
cpg pg 0 1p

.control
save v(out) v(en) v(vin) i(vpin) v(pg)
tran 1n 140u 0 10n
wrdata wake.txt v(out) v(en) i(vpin) v(pg)

* current into the VIN pin with EN low, after 100 us
meas tran pin_current avg i(vpin) from=100u to=105u
meas tran vout_off avg v(out) from=100u to=105u
let off_current = pin_current * 1e6
echo "off_current_ua = $&off_current"
echo "vout_off_v = $&vout_off"

* EN crossing half of VIN
meas tran vin_on find v(vin) at=109u
let half = vin_on / 2
meas tran t_en when v(en)=$&half rise=1 from=105u

* settling to within 12 mV of the final value, and the peak
meas tran final avg v(out) from=139u to=140u
let vout = v(out)
let after = time ge t_en
let outside = (abs(vout - final) gt 0.012) * after
let wake_up = (vecmax(outside * time) - t_en) * 1e6
if wake_up lt 0
  let wake_up = 0
end
let peak = vecmax(vout * after)
echo "vout_final_v = $&final"

* leave the figures out unless VOUT ends inside the 3% band
if abs(final - 1.2 * code_scale) le 0.036
  echo "wake_up_us = $&wake_up"
  echo "wake_peak_v = $&peak"
else
  echo "wake: VOUT ends at $&final V, outside the 3% band, so no figure is printed"
end

* PG from EN's rise until VOUT first passes 1.110 V, the lowest rising
* threshold that row pg_rising allows, and its delay after that crossing
let pg_rel = v(pg) - 0.5*v(out)
let above = (v(out) ge 1.11) * after
let rose = (pg_rel gt 0) * above
meas tran vout_at_en find v(out) at=t_en
let early = vout_at_en ge 1.11
if early
  echo "wake: VOUT is already above 1.110 V when EN rises, so no PG figure is printed"
end
let ready = (vecmax(above) gt 0) * (vecmax(rose) gt 0) * (1 - early)
if ready
  meas tran t_pass when v(out)=1.11 rise=1 from=t_en
  meas tran pg_high max v(pg) from=t_en to=t_pass
  echo "pg_early_v = $&pg_high"
  meas tran pg_at_pass find pg_rel at=t_pass
  if pg_at_pass lt 0
    meas tran t_pg when pg_rel=0 rise=1 from=t_pass
    let pg_delay_us = (t_pg - t_pass) * 1e6
    echo "pg_delay_us = $&pg_delay_us"
  else
    echo "wake: PG is already up when VOUT passes 1.110 V, so pg_delay_us is not printed"
  end
end
if (1 - early) * (1 - ready)
  echo "wake: VOUT never passes 1.110 V with PG rising after it, so no PG figure is printed"
end
.endc
.end
