* NAGEL trimmed output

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

* load, set for each operating point below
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

* Every vector lives in the constant plot, because each op starts a plot of
* its own. A failed op leaves no v(out), so the let of solved fails, solved
* stays 0 and the run stops before any figure is printed.

* trim conditions, 27 C, VIN 1.8 V and 1 mA
option temp = 27
alter vsup dc = 1.8
alter iload dc = 1m

* bisection from the MSB, keeping the highest code under 1.2 V
* The last code rejected is then exactly one above the code kept.
let code = 0
let vout_low = 0
let vout_high = 0
let have_low = 0
let have_high = 0
foreach weight 16 8 4 2 1
  let trial = code + $weight
  let bit0 = trial - 2 * floor(trial / 2)
  let bit1 = floor(trial / 2) - 2 * floor(trial / 4)
  let bit2 = floor(trial / 4) - 2 * floor(trial / 8)
  let bit3 = floor(trial / 8) - 2 * floor(trial / 16)
  let bit4 = floor(trial / 16) - 2 * floor(trial / 32)
  alter @etrim0[gain] = $&bit0
  alter @etrim1[gain] = $&bit1
  alter @etrim2[gain] = $&bit2
  alter @etrim3[gain] = $&bit3
  alter @etrim4[gain] = $&bit4
  op
  set op_plot = $curplot
  setplot const
  let solved = 0
  let solved = length({$op_plot}.v(out))
  if solved < 1
    echo "trimmed_error: FAILED operating point at code $&trial, 27 C, no figure printed"
    quit 1
  end
  let vout_now = {$op_plot}.v(out)
  if vout_now < 1.2
    let code = trial
    let vout_low = vout_now
    let have_low = 1
  else
    let vout_high = vout_now
    let have_high = 1
  end
end

* code 0 when every trial lay above 1.2 V
if have_low < 1
  alter @etrim0[gain] = 0
  alter @etrim1[gain] = 0
  alter @etrim2[gain] = 0
  alter @etrim3[gain] = 0
  alter @etrim4[gain] = 0
  op
  set op_plot = $curplot
  setplot const
  let solved = 0
  let solved = length({$op_plot}.v(out))
  if solved < 1
    echo "trimmed_error: FAILED operating point at code 0, 27 C, no figure printed"
    quit 1
  end
  let vout_low = {$op_plot}.v(out)
end

* nearer of the two neighbours
let vout_trim = vout_low
if have_high > 0
  if abs(vout_high - 1.2) < abs(vout_low - 1.2)
    let code = code + 1
    let vout_trim = vout_high
  end
end

* corner's temperature and supply
* reset restores the corner's temperature, and also every altered value, so
* the code is set again and the load follows below.
reset
let bit0 = code - 2 * floor(code / 2)
let bit1 = floor(code / 2) - 2 * floor(code / 4)
let bit2 = floor(code / 4) - 2 * floor(code / 8)
let bit3 = floor(code / 8) - 2 * floor(code / 16)
let bit4 = floor(code / 16) - 2 * floor(code / 32)
alter @etrim0[gain] = $&bit0
alter @etrim1[gain] = $&bit1
alter @etrim2[gain] = $&bit2
alter @etrim3[gain] = $&bit3
alter @etrim4[gain] = $&bit4

* error at each load with the code held
let worst = 0
foreach load 10u 1m 10m
  alter iload dc = $load
  op
  set op_plot = $curplot
  setplot const
  let solved = 0
  let solved = length({$op_plot}.v(out))
  if solved < 1
    echo "trimmed_error: FAILED operating point at $load load, no figure printed"
    quit 1
  end
  let vout_now = {$op_plot}.v(out)
  let error = (vout_now - 1.2) / 1.2 * 100
  set error_$load = $&error
  set vout_$load = $&vout_now
  if abs(error) > worst
    let worst = abs(error)
  end
end

echo "trim_code = $&code"
echo "trim_vout_27c_v = $&vout_trim"
echo "trimmed_vout_10u_v = $vout_10u"
echo "trimmed_vout_1m_v = $vout_1m"
echo "trimmed_vout_10m_v = $vout_10m"
echo "trimmed_10u_pct = $error_10u"
echo "trimmed_1m_pct = $error_1m"
echo "trimmed_10m_pct = $error_10m"
echo "trimmed_error_pct = $&worst"
.endc
.end
