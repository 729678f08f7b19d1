# NAGEL pass array

# One row of 251 fingers, W 10 um and L 0.18 um, in one n-well. The west and
# east halves hold 125 fingers each. The sense finger between them shares its
# VIN strip with the west half and faces a dummy poly line on GATE, so it has
# poly on both sides like every other finger.

# Strap resistance, hand estimate
# Each strap stacks met2, met3 and met4 over 6 um, 0.0198 ohm/sq at the kit's
# nominal sheet resistances. From the west end to the far finger (123 um,
# 20.5 squares) that is 0.41 ohm, or 0.48 ohm at the high-resistance corner.
# With the 10 mA spread along the strap, the far finger loses 2.1 mV on VIN
# and 2.1 mV on VOUT. Each strip's met2 column adds about 2.4 ohm, 0.2 mV at
# its 80 uA.
# The kit has no electromigration rules. At the estimates of 0.65 mA/um for
# met2 and 1.5 mA/um for met3 and met4, each strap is good for 21 mA.

set pfet_pitch 0.48
set half_fingers 125
set strap_width 6.0
set cell_width 125.0

# Row origin
# A device's n-well starts at its origin, its diffusion runs from 0.5 to 10.5
# and its S/D strips are centred at 0.325 + k * 0.48.
set row_y 8.0
set west_x 2.0
set sense_x [expr {$west_x + $half_fingers * $pfet_pitch}]
set east_x [expr {$sense_x + 1.09}]
set row_east [expr {$east_x + $half_fingers * $pfet_pitch + 0.65}]

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Each device is placed by box values, because in batch mode box position
# needs a box that does not exist yet and the first device would be lost.
proc pfet {name x y fingers args} {
    set p [sky130::sky130_fd_pr__pfet_01v8_defaults]
    dict set p w 10
    dict set p l 0.18
    dict set p nf $fingers
    dict set p guard 0
    foreach {key value} $args {dict set p $key $value}
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name {*}$p
}

# Strip column to a strap, on met1 widened for via1
proc column {x y1 y2} {
    global row_y
    set left [expr {$x - 0.13}]
    set right [expr {$x + 0.13}]
    rect metal1 $left [expr {$row_y + 0.5}] $right [expr {$row_y + 10.5}]
    rect via1 $left [expr {$row_y + 0.6}] $right [expr {$row_y + 10.4}]
    rect metal2 $left $y1 $right $y2
}

load nagel_pass
puts "nagel_pass: devices"

# Devices
pfet array_west $west_x $row_y $half_fingers
# The sense cell has no bottom gate contact, so its origin sits 0.19 um higher.
pfet sense $sense_x [expr {$row_y + 0.19}] 1 topc 1 botc 0
pfet array_east $east_x $row_y $half_fingers

# Dummy poly east of the sense drain, contacted to the top gate bus
set dummy_x [expr {$sense_x + 1.105}]
rect poly [expr {$dummy_x - 0.09}] [expr {$row_y + 0.37}] [expr {$dummy_x + 0.09}] [expr {$row_y + 10.985}]
rect poly [expr {$dummy_x - 0.165}] [expr {$row_y + 10.635}] [expr {$dummy_x + 0.165}] [expr {$row_y + 10.985}]
rect pc [expr {$dummy_x - 0.085}] [expr {$row_y + 10.735}] [expr {$dummy_x + 0.085}] [expr {$row_y + 10.905}]
rect li [expr {$dummy_x - 0.165}] [expr {$row_y + 10.735}] [expr {$dummy_x + 0.165}] [expr {$row_y + 10.905}]
rect mcon [expr {$dummy_x - 0.085}] [expr {$row_y + 10.735}] [expr {$dummy_x + 0.085}] [expr {$row_y + 10.905}]

puts "nagel_pass: wiring"

# Gate buses and their west join
set bus_west [expr {$west_x - 0.55}]
rect metal1 $bus_west [expr {$row_y - 0.235}] $row_east [expr {$row_y + 0.295}]
rect metal1 $bus_west [expr {$row_y + 10.705}] $row_east [expr {$row_y + 11.235}]
rect metal1 $bus_west [expr {$row_y - 0.235}] [expr {$west_x - 0.05}] [expr {$row_y + 11.235}]
rect metal1 0 [expr {$row_y + 5.25}] [expr {$west_x - 0.05}] [expr {$row_y + 5.75}]

# Straps, met2 to met4
set vout_top [expr {$row_y - 2.0}]
set vin_bottom [expr {$row_y + 13.0}]
foreach {y1 y2} [list [expr {$vout_top - $strap_width}] $vout_top $vin_bottom [expr {$vin_bottom + $strap_width}]] {
    foreach layer {metal2 metal3 metal4} {rect $layer 0 $y1 $cell_width $y2}
    rect via2 0.2 [expr {$y1 + 0.3}] [expr {$cell_width - 0.2}] [expr {$y1 + 2.8}]
    rect via3 0.2 [expr {$y1 + 3.2}] [expr {$cell_width - 0.2}] [expr {$y1 + 5.7}]
}

# VIN and VOUT columns
# Even strips of the west half are drains and odd strips sources, and the
# east half the other way round.
for {set k 0} {$k <= $half_fingers} {incr k} {
    foreach origin [list $west_x $east_x] drain_parity {0 1} {
        set x [expr {$origin + 0.325 + $k * $pfet_pitch}]
        if {$k % 2 == $drain_parity} {
            column $x $vout_top [expr {$row_y + 10.5}]
        } else {
            column $x [expr {$row_y + 0.5}] $vin_bottom
            rect via1 [expr {$x - 0.13}] [expr {$row_y + 12.22}] [expr {$x + 0.13}] [expr {$row_y + 12.48}]
        }
    }
}

# SENSE column and its line to the west edge
set sense_drain [expr {$sense_x + 0.795}]
column $sense_drain [expr {$row_y - 0.8}] [expr {$row_y + 10.5}]
rect metal1 0 [expr {$row_y - 0.8}] [expr {$sense_drain + 0.25}] [expr {$row_y - 0.4}]
rect via1 [expr {$sense_drain - 0.13}] [expr {$row_y - 0.73}] [expr {$sense_drain + 0.13}] [expr {$row_y - 0.47}]

# N-tap ring to VIN
# The west side is li only, so the GATE and SENSE lines cross it on met1.
proc tap {x1 y1 x2 y2 metal} {
    rect nsd $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
    rect nsc [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    if {$metal} {
        rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
        rect mcon [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    }
}
set ring_west 0.6
set ring_east [expr {$row_east + 1.0}]
set ring_south [expr {$row_y - 1.6}]
set ring_north [expr {$row_y + 12.6}]
tap $ring_west $ring_south $ring_east [expr {$ring_south + 0.5}] 1
tap $ring_west [expr {$ring_north - 0.5}] $ring_east $ring_north 1
tap [expr {$ring_east - 0.5}] $ring_south $ring_east $ring_north 1
tap $ring_west $ring_south [expr {$ring_west + 0.5}] $ring_north 0
rect nwell [expr {$ring_west - 0.18}] [expr {$ring_south - 0.18}] [expr {$ring_east + 0.18}] [expr {$ring_north + 0.18}]

# Pin labels
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}
pin VIN metal3 0 $vin_bottom 1 [expr {$vin_bottom + $strap_width}]
pin VOUT metal3 0 [expr {$vout_top - $strap_width}] 1 $vout_top
pin GATE metal1 0 [expr {$row_y + 5.25}] 0.5 [expr {$row_y + 5.75}]
pin SENSE metal1 0 [expr {$row_y - 0.8}] 0.5 [expr {$row_y - 0.4}]

gds write nagel_pass.gds
puts "nagel_pass: wrote nagel_pass.gds"
quit -noprompt
