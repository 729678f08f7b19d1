* NAGEL EN thresholds in volts

.include spice/nagel_enable.spice

* VIN at en_supply, independent of the corner's own VIN
* signoff sets en_supply after this deck's own lines, so it is used in the
* element lines themselves.
.param en_supply = 1.8

* supply through 1 Ohm
vsup sup 0 {en_supply}
rsup sup vin 1

* bias input, 2 uA from VIN with 100 MOhm across it, into one NMOS unit diode
* that stands for the IBIAS diode of nagel_bias
ibias vin ibias 2u
ribias vin ibias 100meg
xni ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference, 0.9 V through 10 kOhm
vref refsrc 0 0.9
rref refsrc ref 10k

* EN, a 1.2 V logic level, 0 to 1.2 V in 100 us and back through 1 kOhm
ven ensrc 0 pwl(0 0 20u 0 120u 1.2 140u 1.2 240u 0 260u 0)
ren ensrc en 1k

xen vin 0 en ref ibias pd pdb nagel_enable
cpd pd 0 0.5p
cpdb pdb 0 0.5p

.control
save v(en) v(pd) v(vin)
tran 10n 260u

* EN where PD crosses VIN/2, on the way up and down
let pd_rel = v(pd) - 0.5*v(vin)
meas tran pd_start find pd_rel at=19u
meas tran pd_top find pd_rel at=139u
let fell = (pd_rel lt 0) * (time gt 20u) * (time lt 140u)
let rose = (pd_rel gt 0) * (time gt 140u)
if pd_start gt 0 and vecmax(fell) gt 0
  meas tran t_on when pd_rel=0 fall=1 from=20u to=140u
  meas tran en_on find v(en) at=t_on
  echo "en_rise_v = $&en_on"
else
  echo "en_level: PD never releases while EN rises to 1.2 V, so en_rise_v is not printed"
end
if pd_top lt 0 and vecmax(rose) gt 0
  meas tran t_off when pd_rel=0 rise=1 from=140u
  meas tran en_off find v(en) at=t_off
  echo "en_fall_v = $&en_off"
else
  echo "en_level: PD never asserts while EN falls from 1.2 V, so en_fall_v is not printed"
end
.endc
.end
