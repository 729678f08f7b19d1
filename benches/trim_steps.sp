* NAGEL trim steps

.include spice/nagel_ldo.spice

* supply through 1 Ohm
vsup sup 0 dc {vdd}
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

* trim code, each TRIM pin at VIN or 0 through 1 kOhm, set below
etrim0 trim0_drive 0 vin 0 0
etrim1 trim1_drive 0 vin 0 0
etrim2 trim2_drive 0 vin 0 0
etrim3 trim3_drive 0 vin 0 0
etrim4 trim4_drive 0 vin 0 1
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k
rtrim4 trim4_drive trim4 1k

xdut vin 0 ref ibias en trim0 trim1 trim2 trim3 trim4 out pg nagel_ldo
cpg pg 0 1p

.control
save v(out)

* results gathered in the constant plot, since each op starts a new plot
* solved stays 0 for a code whose op gives no VOUT, because the let fails.
let vouts = vector(32) * 0
let solved = vector(32) * 0

* one operating point a code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let bit3 = floor($code / 8) - 2 * floor($code / 16)
  let bit4 = floor($code / 16) - 2 * floor($code / 32)
  alter @etrim0[gain] = $&bit0
  alter @etrim1[gain] = $&bit1
  alter @etrim2[gain] = $&bit2
  alter @etrim3[gain] = $&bit3
  alter @etrim4[gain] = $&bit4
  op
  set op_plot = $curplot
  setplot const
  let solved[$code] = length({$op_plot}.v(out))
  let vouts[$code] = {$op_plot}.v(out)
end

* stop on any failed operating point, before a figure is printed
if vecmin(solved) < 1
  echo "trim_steps: FAILED operating point at some code, no figure printed"
  print solved
  quit 1
end

* VOUT at each code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let vout_now = vouts[$code]
  echo "trim_vout_{$code}_v = $&vout_now"
end

* steps and range in % of VOUT at code 16
let vout_mid = vouts[16]
let steps = (vouts[1,31] - vouts[0,30]) / vout_mid * 100
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let down = (vouts[16] - vouts[0]) / vout_mid * 100
let up = (vouts[31] - vouts[16]) / vout_mid * 100
echo "trim_step_min_pct = $&step_min"
echo "trim_step_max_pct = $&step_max"
echo "trim_down_pct = $&down"
echo "trim_up_pct = $&up"
.endc
.end
