* NAGEL supply current with EN from 1.2 V logic

.include spice/nagel_ldo.spice

* Two copies of the regulator, each with its own supply. A has EN at VIN and B
* has EN at a 1.2 V logic level, both through 1 kOhm. The rest is as in the
* quiescent current bench: 10 us ramps, no load but the domain's 200 pF.

* reference, 0.9 V through 10 kOhm each, ramping with VIN
vref refsrc 0 pwl(0 0 10u 0.9)

* A: EN at VIN
vsa supa 0 pwl(0 0 10u {vdd})
rsa supa vina 1
iba vina iba pwl(0 0 10u 2u)
rba vina iba 100meg
rra refsrc refa 10k
rena vina ena 1k
rta0 trima0 0 1k
rta1 trima1 0 1k
rta2 trima2 0 1k
rta3 trima3 0 1k
rta4 vina trima4 1k
cla outa 0 200p
xa vina 0 refa iba ena trima0 trima1 trima2 trima3 trima4 outa pga nagel_ldo
cpga pga 0 1p

* B: EN at 1.2 V, the logic supply ramping with VIN
vsb supb 0 pwl(0 0 10u {vdd})
rsb supb vinb 1
ibb vinb ibb pwl(0 0 10u 2u)
rbb vinb ibb 100meg
rrb refsrc refb 10k
venb logic 0 pwl(0 0 10u 1.2)
renb logic enb 1k
rtb0 trimb0 0 1k
rtb1 trimb1 0 1k
rtb2 trimb2 0 1k
rtb3 trimb3 0 1k
rtb4 vinb trimb4 1k
clb outb 0 200p
xb vinb 0 refb ibb enb trimb0 trimb1 trimb2 trimb3 trimb4 outb pgb nagel_ldo
cpgb pgb 0 1p

.control
save i(vsa) i(vsb) v(outa) v(outb)
tran 20n 40u

* supply currents over the last 5 us, bias inputs included
meas tran supply_a avg i(vsa) from=35u to=40u
meas tran supply_b avg i(vsb) from=35u to=40u
meas tran ripple_a pp v(outa) from=35u to=40u
meas tran ripple_b pp v(outb) from=35u to=40u
let iq_vin = -supply_a * 1e6
let iq_logic = -supply_b * 1e6
let delta = iq_logic - iq_vin
echo "iq_en_vin_ua = $&iq_vin"
echo "iq_en_logic_ua = $&iq_logic"

* leave the figure out unless both outputs have settled
if ripple_a lt 1m and ripple_b lt 1m
  echo "iq_logic_delta_ua = $&delta"
else
  echo "iq_logic: an output moves 1 mV or more in the window, so iq_logic_delta_ua is left out"
end
.endc
.end
