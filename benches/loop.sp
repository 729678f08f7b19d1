* NAGEL loop gain

.include spice/nagel_core.spice
.include spice/nagel_wires.spice

* supply through 1 Ohm
vsup sup 0 dc {vdd}
rsup sup vin 1

* bias current from VIN
* signoff sets bias_current after this deck's own lines, so it is used in the element
* line itself.
.param bias_current = 2u
ibias vin ibias dc {bias_current}
ribias vin ibias 100meg

* reference, 0.9 V through 10 kOhm
vref refsrc 0 dc 0.9
rref refsrc ref 10k

* load, set for each pass below
iload out 0 dc 10u
cload out 0 200p

* regulator top as in nagel_ldo, with both breaks inserted
* Keep it in step with spice/nagel_ldo.spice, because this deck cannot reach GATE or VSENSE through it.
* enable, tied to VIN through 1 kOhm
ren vin_core en 1k

* trim code, each TRIM pin at VIN or 0 through 1 kOhm
.param code=16
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
etrim0 trim0_drive 0 vin_core 0 {bit0}
etrim1 trim1_drive 0 vin_core 0 {bit1}
etrim2 trim2_drive 0 vin_core 0 {bit2}
etrim3 trim3_drive 0 vin_core 0 {bit3}
etrim4 trim4_drive 0 vin_core 0 {bit4}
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

xcore vin_core 0 ref ibias en trim0 trim1 trim2 trim3 trim4 gate_core vout_core vsense adpt pg nagel_core
cpg pg 0 1p
xpass vin_core gate vout_core sense nagel_pass
xwire vin vin_core out vout_core gate_tap gate sense adpt sense_tap vsense 0 nagel_wires

* break at VSENSE, return side on the VOUT pin, forward side on the divider wire
vinj_vsense out sense_tap dc 0 ac 0
iinj_vsense 0 sense_tap dc 0 ac 0

* break at GATE, return side on the core output, forward side on the gate wire
vinj_gate gate_core gate_tap dc 0 ac 0
iinj_gate 0 gate_tap dc 0 ac 0

* Tian's method, one AC run with each injection at a break.
* Voltage run: Tv = -v(return) / v(forward) across the series source.
* Current run: Ti = -i(return) / i(forward), both currents taken along the loop,
* from the return side towards the forward side. The series source carries
* i(return) and the injected 1 A adds to it, so i(forward) = i(return) + 1.
* Loop gain: T = (Tv * Ti - 1) / (Tv + Ti + 2).
* Every injection is 0 V or 0 A at DC, so each run keeps the loop closed at DC.

.control
save v(out) v(sense_tap) v(gate_core) v(gate_tap) i(vinj_vsense) i(vinj_gate)
set breaks = ( vsense gate )
set returns = ( out gate_core )
set forwards = ( sense_tap gate_tap )

foreach load 10u 1m 10m
  alter @iload[dc] = $load

  * closed-loop operating point
  op
  let vout_op = v(out)
  echo "vout_{$load}_v = $&vout_op"

  * Vectors stay in their own plot, so the flags that cross runs are variables.
  set usable = 1
  if abs(vout_op - 1.2 * code_scale) > 0.036
    set usable = 0
    echo "loop: VOUT is not regulated at $load load, no margins printed"
  end
  set found = $usable
  set pm_lower = 1000

  foreach k 1 2
    set break = $breaks[$k]
    set return = $returns[$k]
    set forward = $forwards[$k]

    * voltage injection
    alter @vinj_{$break}[acmag] = 1
    alter @iinj_{$break}[acmag] = 0
    ac dec 100 10 1g
    let tv = -v({$return}) / v({$forward})
    set voltage_plot = $curplot

    * current injection
    alter @vinj_{$break}[acmag] = 0
    alter @iinj_{$break}[acmag] = 1
    ac dec 100 10 1g
    alter @iinj_{$break}[acmag] = 0
    let ir = vinj_{$break}#branch
    let ti = -ir / (ir + 1)
    let tv = {$voltage_plot}.tv
    let t = (tv * ti - 1) / (tv + ti + 2)

    * magnitude and unwrapped phase
    let tdb = db(t)
    let tph = cph(t) * 180 / pi
    wrdata loop_{$break}_{$load}.txt tdb tph
    let f = real(frequency)
    let last = length(tdb) - 1
    let crosses = (tdb[0] gt 0) * (tdb[last] lt 0) * $usable

    * Each value below starts at 0 in this run's plot, so a failed measure
    * leaves 0 and is caught, never a value from an earlier run.
    let fc_first = 0
    let fc_last = 0
    if crosses = 1
      meas ac fc_first when tdb=0 fall=1
      meas ac fc_last when tdb=0 fall=last
    end
    if (fc_first > 0) & (fc_last > 0)

      * phase margin, the lower of the first and last crossover
      let ph_first = 0
      let ph_last = 0
      meas ac ph_first find tph at=$&fc_first
      meas ac ph_last find tph at=$&fc_last
      let pm = 180 + ph_last
      if ph_first < ph_last
        let pm = 180 + ph_first
      end
      if pm < $pm_lower
        set pm_lower = $&pm
      end

      * Gain margin at the first -180 degree crossing above the crossover.
      * Where the phase stays above -180 degrees up to 1 GHz, it is taken at
      * 1 GHz, the top of the sweep.
      let beyond = (tph le -180) * (f gt fc_last)
      let gm = -tdb[last]
      let gm_found = 1
      if vecmax(beyond) > 0
        let f180 = 0
        meas ac f180 when tph=-180 cross=1 from=$&fc_last
        if f180 > 0
          meas ac g180 find tdb at=$&f180
          let gm = -g180
        else
          let gm_found = 0
          echo "loop: phase crossover for $break break at $load load not measured"
        end
      else
        let top_mhz = f[last] / 1e6
        echo "loop: phase stays above -180 degrees for $break break at $load load, gain margin at $&top_mhz MHz"
      end

      let crossover_mhz = fc_last / 1e6
      echo "crossover_{$break}_{$load}_mhz = $&crossover_mhz"
      echo "pm_{$break}_{$load}_deg = $&pm"
      if gm_found = 1
        echo "gm_{$break}_{$load}_db = $&gm"
      end
    else
      set found = 0
      echo "loop: no unity-gain crossover for $break break at $load load"
    end
  end

  * row figure, the lower margin of the two breaks
  if $found = 1
    echo "pm_{$load}_deg = $pm_lower"
  end
end
.endc
.end
