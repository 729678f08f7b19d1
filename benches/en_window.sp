* NAGEL enable inside the under-voltage window

.include spice/nagel_ldo.spice

* VIN held at hold_v while EN rises
* hold_v 1.35 V lies between the falling and rising thresholds, 1.25 V below
* both. signoff sets it after this deck's own lines, so it is used only in the
* element lines.
.param hold_v = 1.35

* supply, 10 us to hold_v, held to 80 us, then 10 us to the corner's supply
vsup sup 0 pwl(0 0 10u {hold_v} 80u {hold_v} 90u {vdd})
rsup sup vin 1

* bias current from VIN, ramping with it
ibias vin ibias pwl(0 0 10u 2u)
ribias vin ibias 100meg

* reference, 0.9 V through 10 kOhm
vref refsrc 0 pwl(0 0 10u 0.9)
rref refsrc ref 10k

* enable low, rising at 30 us with a 10 ns edge, through 1 kOhm
* It then follows VIN, as a driver on the same supply would.
ven ensrc 0 pwl(0 0 30u 0 30.01u {hold_v} 80u {hold_v} 90u {vdd})
ren ensrc en 1k

* 10 uA load and the domain's 200 pF
iload out 0 pwl(0 0 10u 10u)
cload out 0 200p

* trim at code 16, TRIM4 high and the rest low, through 1 kOhm
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 vin trim4 1k

xdut vin 0 ref ibias en trim0 trim1 trim2 trim3 trim4 out pg nagel_ldo
cpg pg 0 1p

.control
save v(out) v(en) v(vin) v(xdut.xcore.pd)
tran 10n 140u 0 50n

* VOUT magnitude while VIN is held, from EN's edge on
let vout_size = abs(v(out))
meas tran window_max max vout_size from=30u to=80u
let window_mv = window_max * 1000
echo "window_vout_mv = $&window_mv"

* PD must still sit high at the end of the hold
meas tran pd_held find v(xdut.xcore.pd) at=79u
meas tran vin_held find v(vin) at=79u
let pd_ratio = pd_held / vin_held
echo "window_pd_ratio = $&pd_ratio"

* regulation once VIN has risen past the window
meas tran final avg v(out) from=130u to=140u
echo "window_final_v = $&final"
.endc
.end
