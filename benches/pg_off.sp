* NAGEL PG while the regulator is off

.include spice/nagel_ldo.spice

* Three copies of the regulator, each with its own supply and a 120 kOhm load.
* A has EN low, B has VIN held at 1.2 V under the lockout, C has no IBIAS.
* Each PG sinks 10 uA from VIN, so a PG that lets go rises to VIN.

* reference, settled, 0.9 V through 10 kOhm each
vref refsrc 0 0.9

* A: EN low through 1 kOhm, VIN to the corner's value in 10 us
vsa supa 0 pwl(0 0 10u {vdd})
rsa supa vina 1
iba vina iba pwl(0 0 10u 2u)
rba vina iba 100meg
rra refsrc refa 10k
rena ena 0 1k
rta0 trima0 0 1k
rta1 trima1 0 1k
rta2 trima2 0 1k
rta3 trima3 0 1k
rta4 vina trima4 1k
rla outa 0 120k
cla outa 0 200p
xa vina 0 refa iba ena trima0 trima1 trima2 trima3 trima4 outa pga nagel_ldo
cpga pga 0 1p
ipga vina pga 10u

* B: VIN to 1.2 V in 10 us, EN tied to VIN through 1 kOhm
vsb supb 0 pwl(0 0 10u 1.2)
rsb supb vinb 1
ibb vinb ibb pwl(0 0 10u 2u)
rbb vinb ibb 100meg
rrb refsrc refb 10k
renb vinb enb 1k
rtb0 trimb0 0 1k
rtb1 trimb1 0 1k
rtb2 trimb2 0 1k
rtb3 trimb3 0 1k
rtb4 vinb trimb4 1k
rlb outb 0 120k
clb outb 0 200p
xb vinb 0 refb ibb enb trimb0 trimb1 trimb2 trimb3 trimb4 outb pgb nagel_ldo
cpgb pgb 0 1p
ipgb vinb pgb 10u

* C: IBIAS absent, 100 MOhm from VIN only, EN tied to VIN through 1 kOhm
vsc supc 0 pwl(0 0 10u {vdd})
rsc supc vinc 1
rbc vinc ibc 100meg
rrc refsrc refc 10k
renc vinc enc 1k
rtc0 trimc0 0 1k
rtc1 trimc1 0 1k
rtc2 trimc2 0 1k
rtc3 trimc3 0 1k
rtc4 vinc trimc4 1k
rlc outc 0 120k
clc outc 0 200p
xc vinc 0 refc ibc enc trimc0 trimc1 trimc2 trimc3 trimc4 outc pgc nagel_ldo
cpgc pgc 0 1p
ipgc vinc pgc 10u

.control
save v(vina) v(vinb) v(vinc) v(pga) v(pgb) v(pgc) v(outa) v(outb) v(outc)
tran 20n 100u

* highest PG from VIN 0.9 V up, each copy
meas tran ta when v(vina)=0.9 rise=1
meas tran tb when v(vinb)=0.9 rise=1
meas tran tc when v(vinc)=0.9 rise=1
meas tran high_en max v(pga) from=ta to=100u
meas tran high_uv max v(pgb) from=tb to=100u
meas tran high_nobias max v(pgc) from=tc to=100u
let pg_off_v = max(high_en, max(high_uv, high_nobias))
echo "pg_off_en_v = $&high_en"
echo "pg_off_uv_v = $&high_uv"
echo "pg_off_nobias_v = $&high_nobias"
echo "pg_off_v = $&pg_off_v"

* VOUT of each copy at the end, for the record
meas tran outa_end find v(outa) at=100u
meas tran outb_end find v(outb) at=100u
meas tran outc_end find v(outc) at=100u
echo "vout_off_en_v = $&outa_end"
echo "vout_off_uv_v = $&outb_end"
echo "vout_off_nobias_v = $&outc_end"
.endc
.end
