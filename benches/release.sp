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
* Every level is scaled to the nominal output at the trim code.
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

* trim code, each TRIM pin at VIN or 0 through 1 kOhm
.param code=16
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

* nominal output at this code over 1.2 V
* VOUT = VREF (R1 + R2 + 64 s) / (R2 + (64 - code) s), with R1 two units and R2
* six. A segment s is 0.01401 of a unit in the kit's nominal res_high_po (416.6
* Ohm against 29.73 kOhm at 27 C), and code 16 gives exactly 4/3.
.param segment_ratio = 0.01401
.csparam code_scale = {(6 + 48*segment_ratio) / (6 + (64 - code)*segment_ratio)}

xdut vin 0 ref ibias en trim0 trim1 trim2 trim3 trim4 gate out sense adpt pg nagel_core
cpg pg 0 1p

.control
save i(vout) i(vgate)

* operating points kept as variables, since each op starts a new plot
foreach level 1.17 1.2 1.23 1.3
  let held = $level * code_scale
  alter vout dc = held
  alter vsense dc = held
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
