* NAGEL stack headroom

.include spice/nagel_bias.spice
.include spice/nagel_ea.spice
.include spice/nagel_enable.spice
.include spice/nagel_divider.spice
.include spice/nagel_trim.spice
.include spice/nagel_pgood.spice
.include spice/nagel_wires.spice

* The blocks are placed one by one as in nagel_core, so every device keeps its
* schematic name and its saturation voltage can be read. The margins are taken
* on the schematic for that reason, since an extraction renumbers the devices.

* supply through 1 Ohm
vsup sup 0 dc {vdd}
rsup sup vin 1

* bias current from VIN
ibias vin ibias dc 2u
ribias vin ibias 100meg

* reference, 0.9 V through 10 kOhm
vref refsrc 0 dc 0.9
rref refsrc ref 10k

* load, set for each pass below
iload out 0 dc 10u
cload out 0 200p

* regulator as in nagel_ldo
* enable, tied to VIN through 1 kOhm
ren vin_core en 1k
xen vin_core 0 en ref ibias pd pdb nagel_enable
xbias vin_core 0 ibias vout_core bp bpc bnc bn rel pd pdb nagel_bias
xea vin_core 0 ref fb gate_core adpt bp bpc bnc bn rel pdb nagel_ea
xdiv vsense top bot fb vout_core gate_core 0 pdb nagel_divider
* trim at code 16, TRIM4 high and the rest low, through 1 kOhm
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 vin_core trim4 1k
xtrim vin_core 0 ref top bot fb trim0 trim1 trim2 trim3 trim4 nagel_trim
xpg vin_core 0 vout_core ref ibias pd pg nagel_pgood
cpg pg 0 1p
xpass vin_core gate vout_core sense nagel_pass
xwire vin vin_core out vout_core gate_core gate sense adpt out vsense 0 nagel_wires

.control
set stack = ( xm3a xm4a xma3a xma4a xm5 xm6 )
set mirror = ( xm7 xm8 xm9 xm10 )

foreach load 10u 1m 10m
  alter @iload[dc] = $load
  op
  let vout_op = v(out)
  echo "vout_{$load}_v = $&vout_op"

  * drain-source voltage above saturation, PMOS stack then NMOS mirror
  * A device that cannot be read leaves its margin at the marker, and no figure is printed.
  set least = 10
  set least_device = none
  set complete = 1
  foreach device $stack
    let margin = 1e6
    let margin = abs(@m.xea.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xea.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
    if margin > 1e5
      set complete = 0
    end
    if margin < $least
      set least = $&margin
      set least_device = $device
    end
  end
  foreach device $mirror
    let margin = 1e6
    let margin = abs(@m.xea.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xea.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
    if margin > 1e5
      set complete = 0
    end
    if margin < $least
      set least = $&margin
      set least_device = $device
    end
  end
  let least_mv = $least * 1000
  if $complete = 1
    echo "margin_{$load}_mv = $&least_mv"
    echo "headroom: least margin at $load load is $&least_mv mV, in $least_device"
  else
    echo "headroom: a listed device could not be read at $load load, so no margin is printed"
  end
  let gate_headroom = v(vin_core) - v(gate)
  echo "vin_gate_{$load}_v = $&gate_headroom"
end
.endc
.end
