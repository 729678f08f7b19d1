* NAGEL output noise

.include spice/nagel_ldo.spice

* KLU cannot run .noise, so the sparse solver is chosen here.
.option sparse

* supply through 1 Ohm
vsup sup 0 dc {vdd}
rsup sup vin 1

* bias current from VIN
ibias vin ibias dc 2u
ribias vin ibias 100meg

* reference, 0.9 V through 10 kOhm, the noise input
* The 10 kOhm is a real source impedance of the bench, so its noise is included.
* Without an AC value on the input source, .noise aborts with a false convergence error.
vref refsrc 0 dc 0.9 ac 1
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

.control
* A save list stops .noise writing its vectors, so nothing is narrowed here.

* closed-loop operating point
op
let vout_op = v(out)
echo "vout_1m_v = $&vout_op"
set usable = 1
if abs(vout_op - 1.2) > 0.036
  set usable = 0
  echo "noise: VOUT is not regulated at 1 mA load, no noise printed"
end

* Noise at VOUT, referred to the reference source VREF.
* The totals plot integrates over the sweep, 10 Hz to 100 kHz.
noise v(out) vref dec 50 10 100k

* A failed run leaves no totals plot, so onoise_total is missing and ngspice errors.
let noise_uv = onoise_total * 1e6
let input_uv = inoise_total * 1e6
echo "noise_vref_referred_uvrms = $&input_uv"
if $usable = 1
  echo "noise_uvrms = $&noise_uv"
end

* output density for the datasheet
wrdata noise_density.txt noise1.onoise_spectrum
.endc
.end
