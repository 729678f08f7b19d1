# NAGEL regulator top

# The pass array sits east of the core, its GATE pin level with the core's.
# The gap between them holds, from west to east, the VSENSE riser, the west
# side of the substrate ring (which is also the VSS wire), the SENSE riser, the
# VOUT and VIN risers and the GATE via.

# Wiring resistance, hand estimate
# Extraction is capacitance only. At the kit's nominal sheet resistances (met2
# 0.125, met3 and met4 0.047 ohm/sq) the top adds to the 10 mA path, on VIN
# and on VOUT alike, a pin pad 8 um wide reaching 2.5 um past its strap, about
# 0.01 ohm from the met4 pin into the strap, or 0.1 mV. Behind each pad, the
# pass cell's own strap is 0.41 ohm end to end, about 0.2 ohm with the load
# spread along it. The core's VIN and VOUT wires, thin met2 and met3, are
# 3.6 ohm and 2.6 ohm at under 100 uA, so under 0.4 mV. VSENSE is 148 um of
# 0.4 um met3, 18 ohm at the divider's 5 uA, or 0.09 mV.
# The kit has no electromigration rules. At the estimates of 0.65 mA/um for
# met2 and 1.5 mA/um for met3 and met4, each 8 um pin on met4 is good for
# 12 mA, and the pad's stack behind it for 29 mA.

set gap 7.0
set pad_length 2.5
set pad_height 8.0
set ring_width 0.5

# The cells go into the output as their own scripts wrote them, rather than
# through Magic's layers again.
gds readonly true
gds read nagel_core.gds
gds read nagel_pass.gds

proc um {v} {
    return [format %.3fum [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {layer x y {size 0.3}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Via from met1 up to met2, with its landing pads
proc up12 {x y} {
    rect metal1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via via1 $x $y
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Via from met2 up to met3, with its landing pads
proc up23 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via via2 $x $y 0.4
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc place {cell name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    identify $name
    select clear
}

proc pin {name layer number class use x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $number
    port class $class
    port use $use
}

# Ports of the cells, in um from each cell's origin
# The core's ports are met2 stubs 0.3 um wide on its edges, at the heights that
# its script writes to nagel_core.ports beside its GDS.
set ports_file [open nagel_core.ports]
array set core_port [read $ports_file]
close $ports_file
foreach net {VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PG GATE VOUT ADPT VSENSE VIN VSS} {
    if {![info exists core_port($net)]} {
        error "nagel_core.ports has no height for $net"
    }
}
set pass_gate 13.5
set pass_sense 7.4
set vout_strap {0 6}
set vin_strap {21 27}

cellname create nagel_ldo
load nagel_ldo

# Cells
place nagel_core core 0 0
select cell core
lassign [lmap v [box values] {expr {$v * 0.005}}] - - core_width
select clear
set east $core_width
set pass_x [expr {$east + $gap}]
set pass_y [expr {$core_port(GATE) - $pass_gate}]
place nagel_pass pass $pass_x $pass_y
select cell pass
set pass_east [expr {[lindex [box values] 2] * 0.005}]
select clear
puts "nagel_ldo: pass array at ([format %.2f $pass_x], [format %.2f $pass_y])"

# Risers in the gap
set vsense_x [expr {$east + 1.0}]
set ring_x [expr {$east + 2.0}]
set sense_x [expr {$east + 3.0}]
set vout_x [expr {$east + 4.0}]
set vin_x [expr {$east + 5.0}]
set gate_x [expr {$east + 6.0}]

# Strap edges
set vout_bottom [expr {$pass_y + [lindex $vout_strap 0]}]
set vout_top [expr {$pass_y + [lindex $vout_strap 1]}]
set vin_bottom [expr {$pass_y + [lindex $vin_strap 0]}]
set vin_top [expr {$pass_y + [lindex $vin_strap 1]}]

# Substrate ring
set ring_south [expr {$vout_bottom - 2.5}]
set ring_north [expr {$vin_top + 1.3}]
set ring_west [expr {$ring_x - $ring_width / 2.0}]
set ring_east [expr {$pass_east + 0.6}]
set cell_east [expr {$pass_east + $pad_length}]
set vsense_y [expr {$ring_south - 1.0}]

# Stubs out of the core's east ports
proc stub {net x} {
    global east core_port
    set y $core_port($net)
    rect metal2 [expr {$east - 0.3}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
}

puts "nagel_ldo: wiring"

# GATE, straight across on met2, then met1 onto the pass array's pin
set y $core_port(GATE)
stub GATE [expr {$gate_x + 0.15}]
up12 $gate_x $y
rect metal1 [expr {$gate_x - 0.15}] [expr {$y - 0.25}] [expr {$pass_x + 0.5}] [expr {$y + 0.25}]

# SENSE, from the pass array's pin up to the core's ADPT on met1
set y $core_port(ADPT)
set sense_y [expr {$pass_y + $pass_sense}]
stub ADPT [expr {$sense_x + 0.15}]
up12 $sense_x $y
rect metal1 [expr {$sense_x - 0.15}] [expr {$sense_y - 0.2}] [expr {$sense_x + 0.15}] [expr {$y + 0.15}]
rect metal1 [expr {$sense_x - 0.15}] [expr {$sense_y - 0.2}] [expr {$pass_x + 0.5}] [expr {$sense_y + 0.2}]

# Core VOUT from the west end of the south strap
set y $core_port(VOUT)
stub VOUT $vout_x
up23 $vout_x $y
rect metal3 [expr {$vout_x - 0.2}] $vout_top [expr {$vout_x + 0.2}] $y
rect metal3 [expr {$vout_x - 0.2}] $vout_bottom [expr {$pass_x + 0.5}] $vout_top

# Core VIN from the west end of the north strap
set y $core_port(VIN)
stub VIN $vin_x
up23 $vin_x $y
rect metal3 [expr {$vin_x - 0.2}] $y [expr {$vin_x + 0.2}] $vin_bottom
rect metal3 [expr {$vin_x - 0.2}] $vin_bottom [expr {$pass_x + 0.5}] $vin_top

# VSENSE, its own wire from the VOUT pin, under the pass array
set y $core_port(VSENSE)
set riser_x [expr {$pass_east + 0.5}]
stub VSENSE $vsense_x
up23 $vsense_x $y
rect metal3 [expr {$vsense_x - 0.2}] [expr {$vsense_y - 0.2}] [expr {$vsense_x + 0.2}] $y
rect metal3 [expr {$vsense_x - 0.2}] [expr {$vsense_y - 0.2}] [expr {$riser_x + 0.2}] [expr {$vsense_y + 0.2}]
rect metal3 [expr {$riser_x - 0.2}] [expr {$vsense_y - 0.2}] [expr {$riser_x + 0.2}] [expr {$vout_bottom - 0.5}]

# VIN and VOUT pin pads at the east ends of the straps
# Each pad reaches 1 um past its strap on both sides and overlaps its end by
# 0.5 um. The pad's own vias start 0.2 um past that end, clear of the pass
# cell's vias.
foreach {bottom top} [list $vout_bottom $vout_top $vin_bottom $vin_top] {
    set y1 [expr {$bottom - ($pad_height - ($top - $bottom)) / 2.0}]
    set y2 [expr {$y1 + $pad_height}]
    set x1 [expr {$pass_east - 0.5}]
    foreach layer {metal2 metal3 metal4} {rect $layer $x1 $y1 $cell_east $y2}
    set middle [expr {($y1 + $y2) / 2.0}]
    rect via2 [expr {$pass_east + 0.2}] [expr {$y1 + 0.3}] [expr {$cell_east - 0.2}] [expr {$middle - 0.2}]
    rect via3 [expr {$pass_east + 0.2}] [expr {$middle + 0.2}] [expr {$cell_east - 0.2}] [expr {$y2 - 0.3}]
    set pad_bottom($bottom) $y1
    set pad_top($bottom) $y2
}

# Substrate ring around the pass array, on VSS
# The pass cell has no substrate tie, so this ring ties the substrate under it
# to the core's VSS. Its west side is the VSS wire from the core.
proc tap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
    rect psc [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect mcon [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
}
tap $ring_west $ring_south $ring_east [expr {$ring_south + $ring_width}]
tap $ring_west [expr {$ring_north - $ring_width}] $ring_east $ring_north
tap $ring_west $ring_south [expr {$ring_west + $ring_width}] $ring_north
tap [expr {$ring_east - $ring_width}] $ring_south $ring_east $ring_north
stub VSS $ring_x
up12 $ring_x $core_port(VSS)

# VSS pin pad at the east edge, off the ring's south side
set y [expr {$ring_south + $ring_width / 2.0}]
rect metal1 [expr {$ring_east - 0.5}] [expr {$y - 0.2}] $cell_east [expr {$y + 0.2}]
rect metal2 [expr {$cell_east - 1.0}] [expr {$y - 0.5}] $cell_east [expr {$y + 0.5}]
up12 [expr {$cell_east - 0.5}] $y

# Ports, in the order of the schematic
set pad_x [expr {$cell_east - $pad_length + 0.5}]
pin VIN metal4 1 inout power $pad_x $pad_bottom($vin_bottom) $cell_east $pad_top($vin_bottom)
pin VSS metal2 2 inout ground [expr {$cell_east - 1.0}] [expr {$y - 0.5}] $cell_east [expr {$y + 0.5}]
foreach net {VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4} number {3 4 5 6 7 8 9 10} {
    set y $core_port($net)
    rect metal2 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
    pin $net metal2 $number input signal 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
}
pin VOUT metal4 11 output power $pad_x $pad_bottom($vout_bottom) $cell_east $pad_top($vout_bottom)
set y $core_port(PG)
rect metal2 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]
pin PG metal2 12 output signal 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}]

select top cell
lassign [lmap v [box values] {expr {$v * 0.005}}] x1 y1 x2 y2
puts "nagel_ldo: cell [format %.2f [expr {$x2 - $x1}]] um by [format %.2f [expr {$y2 - $y1}]] um"

gds write nagel_ldo.gds
puts "nagel_ldo: wrote nagel_ldo.gds"

# Abstract with the inside hidden under one obstruction a layer
file mkdir ../lef
lef write ../lef/nagel_ldo.lef -hide
puts "nagel_ldo: wrote ../lef/nagel_ldo.lef"
quit -noprompt
