* NAGEL supply rejection

.include spice/nagel_ldo.spice

* supply through 1 Ohm, the AC drive on the source
vsup sup 0 dc {vdd} ac 1
rsup sup vin 1

* bias current from VIN
ibias vin ibias dc 2u
ribias vin ibias 100meg

* reference, 0.9 V through 10 kOhm
vref refsrc 0 dc 0.9
rref refsrc ref 10k

* load, 1 mA
iload out 0 dc 1m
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

* PSRR is taken against the regulator's VIN pin, after the 1 Ohm,
* so the source resistance does not count as rejection.

.control
save v(out) v(vin)

* closed-loop operating point
op
let vout_op = v(out)
echo "vout_1m_v = $&vout_op"
set usable = 1
if abs(vout_op - 1.2) > 0.036
  set usable = 0
  echo "psrr: VOUT is not regulated at 1 mA load, no rejection printed"
end

* rejection from VIN pin to VOUT
ac dec 20 10 10meg
let gain_db = db(v(out) / v(vin))
wrdata psrr_gain.txt gain_db
let gain_1k = 1000
let gain_1m = 1000
meas ac gain_1k find gain_db at=1k
meas ac gain_1m find gain_db at=1meg
if (gain_1k < 1000) & (gain_1m < 1000) & ($usable = 1)
  let psrr_1k = -gain_1k
  let psrr_1m = -gain_1m
  echo "psrr_1k_db = $&psrr_1k"
  echo "psrr_1m_db = $&psrr_1m"
else
  echo "psrr: rejection not measured"
end
.endc
.end
