* NAGEL current limit onset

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

* load, 10 uA, then 120 Ohm from 40 us, then a slow ramp to 30 Ohm
* The 10 uA ramps in with VIN. The conductance of 1/120 to 1/30 S over 200 us
* from 60 us is 10 mA to 40 mA at 1.2 V, so the limit's onset lies on the ramp
* and VOUT falls gradually once the limit holds the current.
iload out 0 pwl(0 0 10u 10u)
vconductance conductance 0 pwl(0 0 40u 0 41u {1/120} 60u {1/120} 260u {1/30})
bload out 0 i = v(out) * v(conductance)
cload out 0 200p

* enable, tied to VIN through 1 kOhm
ren vin en 1k

* trim code, each TRIM pin at VIN or 0 through 1 kOhm
* signoff sets code after this deck's own lines, so it is used in the element
* lines themselves.
.param code = 16
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
etrim0 trim0_drive 0 vin 0 {bit0}
etrim1 trim1_drive 0 vin 0 {bit1}
etrim2 trim2_drive 0 vin 0 {bit2}
etrim3 trim3_drive 0 vin 0 {bit3}
etrim4 trim4_drive 0 vin 0 {bit4}
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k
rtrim4 trim4_drive trim4 1k

* nominal output at this code over 1.2 V, as in the loop bench
.param segment_ratio = 0.01401
.csparam code_scale = {(6 + 48*segment_ratio) / (6 + (64 - code)*segment_ratio)}

xdut vin 0 ref ibias en trim0 trim1 trim2 trim3 trim4 out pg nagel_ldo
cpg pg 0 1p

.control
save v(out) v(conductance)
tran 20n 260u 0 200n

* output at 10 uA and at 10 mA
meas tran vout_10u avg v(out) from=35u to=40u
meas tran vout_10m avg v(out) from=55u to=60u
let quiet = abs(vout_10m - vout_10u) / vout_10u * 100
echo "vout_10u_v = $&vout_10u"
echo "vout_10m_v = $&vout_10m"
if abs(vout_10u - 1.2 * code_scale) le 0.036
  echo "limit_quiet_pct = $&quiet"
else
  echo "limit: VOUT at 10 uA is $&vout_10u V, outside the 3% band, so no figure is printed"
end

* onset, the load where VOUT first falls 1% under its 10 uA value
* A failed meas keeps no value here, so the crossing is looked for first.
let level = 0.99 * vout_10u
let below = (v(out) lt level) * (time gt 60u)
if vecmax(below) gt 0
  meas tran t_onset when v(out)=$&level fall=1 from=60u
  let load = v(out) * v(conductance) + 10u
  meas tran onset_load find load at=$&t_onset
  let onset = onset_load * 1000
  echo "limit_onset_ma = $&onset"
else
  echo "limit: VOUT never falls 1% under its 10 uA value on the ramp, so no onset figure is printed"
end
.endc
.end
