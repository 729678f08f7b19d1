* NAGEL amplifier offset

* The amplifier and bias blocks run as schematic, since the drawn core holds
* them together with the divider.
.include spice/nagel_bias.spice
.include spice/nagel_ea.spice
.include spice/nagel_enable.spice

* supply ramp, 10 us, through 1 Ohm
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vin 1

* bias current from VIN, ramping with it
ibias vin ibias pwl(0 0 10u 2u)
ribias vin ibias 100meg

* reference, 0.9 V through 10 kOhm
vref refsrc 0 pwl(0 0 10u 0.9)
rref refsrc ref 10k

* unity gain, the inverting pass stage closes the loop onto FB
* enable, tied to VIN through 1 kOhm
ren vin en 1k
xen vin 0 en ref ibias pd pdb nagel_enable
xbias vin 0 ibias fb bp bpc bnc bn rel pd pdb nagel_bias
xea vin 0 ref fb gate adpt bp bpc bnc bn rel pdb nagel_ea
xpass vin gate fb adpt nagel_pass

* follower load, 10 uA and 10 pF
iload fb 0 pwl(0 0 10u 10u)
cload fb 0 10p

* bench compensation, OUT to FB
* The transient needs it, because the follower has no Cc of its own and rings.
ccomp gate fb 10p

.control
save v(fb) v(ref)

* transient rather than op, since a failed op silently turns into one
tran 20n 30u

* offset over the last 5 us
meas tran vfb avg v(fb) from=25u to=30u
meas tran vref_pin avg v(ref) from=25u to=30u
meas tran ripple pp v(fb) from=25u to=30u
let offset = abs(vfb - vref_pin) * 1000
let ripple_mv = ripple * 1000

* leave the figure out unless FB has settled, so a ringing loop fails
echo "fb_v = $&vfb"
if ripple_mv < 0.1
  echo "ea_offset_mv = $&offset"
else
  echo "FB moves $&ripple_mv mV in the window, so ea_offset_mv is left out"
end
.endc
.end
