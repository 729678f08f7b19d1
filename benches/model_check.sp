* NAGEL core model check

* ss devices, high resistance and capacitance, as at slow_cold and slow_hot
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice

* schematic blocks, relative to this deck
.include ../spice/nagel_core.spice
.include ../spice/nagel_enable.spice
.include ../spice/nagel_bias.spice
.include ../spice/nagel_ea.spice
.include ../spice/nagel_divider.spice
.include ../spice/nagel_trim.spice
.include ../spice/nagel_pgood.spice
.include ../spice/nagel_pass.spice

* supply 1.5 V through 1 Ohm
vsup sup 0 1.5
rsup sup vin 1

* bias 2 uA from VIN
ibias vin ibias 2u
ribias vin ibias 100meg

* reference 0.9 V through 10 kOhm, enable tied to VIN through 1 kOhm
vref refsrc 0 0.9
rref refsrc ref 10k
ren vin en 1k

* load 1 mA
iload out 0 1m
cload out 0 200p

* trim at code 16, TRIM4 high and the rest low, through 1 kOhm
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 vin trim4 1k

* core and pass array, wired as in nagel_ldo
xcore vin 0 ref ibias en trim0 trim1 trim2 trim3 trim4 gate out out adpt pg nagel_core
cpg pg 0 1p
xpass vin gate out adpt nagel_pass

.control
set num_threads=1

* The kit's spinit and the sign-off's settings set ng_nomodcheck, which skips
* the BSIM parameter check. A device that fails the check then aborts the op.
unset ng_nomodcheck

* temperature from the command line, ngspice -b -D check_temp=-40
* ngspice reports the check at a circuit's first op only, so each temperature
* takes a run of its own.
if $?check_temp
  echo "model_check: ss at $check_temp C"
  option temp = $check_temp
  op
  strcmp noop $curplot const
  if $noop = 0
    echo "model_check FAIL: no operating point at $check_temp C, see the parameter check above"
    quit 1
  end
  echo "model_check $check_temp C: vout = $&v(out) gate = $&v(gate) cr = $&v(xcore.xea.cr) ct = $&v(xcore.xea.ct)"
else
  echo "model_check FAIL: no temperature given, run ngspice -b -D check_temp=T"
  quit 1
end
.endc

.end
