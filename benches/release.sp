* NAGEL release path

.include spice/nagel_core.spice

* supply through 1 Ohm
vsup sup 0 {vdd}
rsup sup vin 1

* bias current from VIN
ibias vin ibias 2u
ribias vin ibias 100meg

* reference, 0.9 V through 10 kOhm
vref refsrc 0 0.9
rref refsrc ref 10k

* VOUT and VSENSE held apart, so the divider current stays out of the VOUT figures
vout out_drive 0 1.2
rout out_drive out 1
vsense sense_drive 0 1.2
rsense sense_drive sense 1

* gate held 0.5 V below VIN, where the pass would sit near 1 mA
vgate gate_drive vin -0.5
rgate gate_drive gate 1k

* sense finger current into the adaptive bias, as at 10 uA load
iadpt vin adpt 60n

* enable, tied to VIN through 1 kOhm
ren vin en 1k

xdut vin 0 ref ibias en gate out sense adpt nagel_core

.control
save i(vout) i(vgate)

* operating points kept as variables, since each op starts a new plot
foreach level 1.17 1.2 1.23 1.3
  alter vout dc = $level
  alter vsense dc = $level
  op
  let sink_now = i(vout)
  let gate_now = i(vgate)
  set sink_$level = $&sink_now
  set gate_$level = $&gate_now
end

* the bleed is in every VOUT current and is taken out against 1.17 V
let rest = abs($sink_1.2 - $sink_1.17) * 1e6
let sink_30mv = ($sink_1.17 - $sink_1.23) * 1e3
let sink = ($sink_1.17 - $sink_1.3) * 1e3
let pullup_30mv = $gate_1.23 * 1e6
let pullup = $gate_1.3 * 1e6

echo "rest_ua = $&rest"
echo "sink_30mv_ma = $&sink_30mv"
echo "sink_ma = $&sink"
echo "pullup_30mv_ua = $&pullup_30mv"
echo "pullup_ua = $&pullup"
.endc
.end
