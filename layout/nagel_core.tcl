# NAGEL core layout

# Rows, top to bottom, and the side their gates face
# Rows named p* hold the PMOS and share one n-well, so they must be adjacent.
set rows {
    pbias up
    pamp  up
    phold up
    plim  up
    pleak up
    namp  down
    ndet  down
    nbias down
    nen   down
}

# Devices
# row, name, model, finger width and length, source and drain strips from left
# to right, and the gate net of each finger or one for all. A/B*n stands for n
# nets alternating from A, and A*n for n of A. Fingers = strips - 1. A gate whose
# net equals a strip beside it is tied to that strip, which makes diodes and
# shorted dummies.
# XM12 and XR12 are the two input pairs, each a quad A A B B B B A A between
# dummies. XM34, XMA34 and XM910 interdigitate their two devices.
# phold, below the amplifier, holds the long PMOS that fit in neither row above
# within the width of the arrays. These are the first half of the hold-reset
# stack, the power-down clamps and the enable block's comparator load and
# inverters. pleak holds the other long series stacks, the second half of the
# hold-reset stack and the lockout's O1 leaker.
# plim holds the current limit's threshold units and its diode and pull-up,
# over the copy XLC beside the adaptive-bias fingers in namp.
# The power-good block's PMOS sit in plim, its comparator and tail in nbias, and
# its switches, inverters and output transistors in namp.
set devices {
    pbias XP2C  pfet_01v8     13  0.5 {BPC PS2}                    BPC
    pbias XP2   pfet_01v8     4   2.5 {PS2 VIN}                    BPC
    pbias XP1   pfet_01v8     8   2.5 {VIN BP VIN}                 BP
    pbias XP3   pfet_01v8     8   2.5 {VIN PS3 VIN}                BP
    pbias XP4   pfet_01v8     8   2.5 {VIN PS4 VIN}                BP
    pbias XP3C  pfet_01v8     8   0.5 {BN PS3}                     BPC
    pbias XP4C  pfet_01v8     8   0.5 {BNC PS4}                    BPC
    pbias XRK   pfet_01v8     8   2.5 {VIN/RD*9}                   BP
    pbias XRD   pfet_01v8     2   0.5 {RD VIN/GATE*9 REL/VIN*4}    RD
    pbias XRD2  pfet_01v8     8   0.5 {RU VIN/BD*5}                RU
    pbias XEP   pfet_01v8     2   0.5 {ENI VIN}                    ENB
    pbias XEL   pfet_01v8_lvt 4   1   {ED2 VIN O1E}                ED2
    pbias XECS  pfet_01v8_lvt 2   1   {O2E VIN}                    O1E
    pbias XEBP  pfet_01v8     2   0.5 {ENB VIN}                    O2E
    pbias XTOP  pfet_01v8     8   0.5 {UVTOP VIN}                  ENB
    pbias XPAB  pfet_01v8     8   0.3 {VIN NP PDB}                 {ENB UV}
    pbias XOP   pfet_01v8     4   0.25 {PD VIN}                    PDB
    pbias XOP2  pfet_01v8_lvt 4   1   {PD VIN}                     PDB

    pamp  XRK2  pfet_01v8     8   2.5 {VIN/RU*9}                   BP
    pamp  XM34  pfet_01v8     8   2.5 {F1 VIN F2 VIN F1 VIN F2 VIN F1 VIN F2} BP
    pamp  XM5   pfet_01v8     10  0.5 {F1/GATE*5}                  BPC
    pamp  XM6   pfet_01v8     10  0.5 {F2/X*5}                     BPC
    pamp  XMA34 pfet_01v8     8   1   {F1 VIN F2 VIN F1 VIN F2 VIN F1 VIN F2 VIN F1 VIN F2 VIN F1} PA
    pamp  XMAP  pfet_01v8     8   1   {VIN/PA*9}                   PA
    pamp  XCT   pfet_01v8     8   2.5 {CT VIN}                     BP
    pamp  XCL   pfet_01v8_lvt 8   1   {GATE VIN}                   CT

    phold XUP   pfet_01v8     0.42 8  {VIN UP1 UP2 UP3 UP4 UP5 UP6} VSS
    phold XPR   pfet_01v8     1   0.5 {CR VIN}                     PDB
    phold XKP   pfet_01v8     1   0.5 {BP VIN}                     PDB
    phold XKPC  pfet_01v8     1   0.5 {BPC VIN}                    PDB
    phold XL    pfet_01v8_lvt 8   1   {D2 VIN O1}                  D2
    phold XCS   pfet_01v8_lvt 2   1   {O2 VIN}                     O1
    phold XUVP  pfet_01v8_lvt 1   1   {UV VIN}                     O2

    plim  XLD   pfet_01v8     1   0.35 {LD VIN/GATE*33}            LD
    plim  XLT   pfet_01v8     8   2.5 {VIN/LD*21}                  BP
    plim  XPL   pfet_01v8_lvt 2   8   {PD1 VIN PO1}                PD1
    plim  XPIP  pfet_01v8_lvt 0.42 4  {BAD VIN}                    PO1
    plim  XPPD  pfet_01v8     0.42 1  {PPDB VIN}                   PD
    plim  XPGP  pfet_01v8     1   0.5 {PG VOUT}                    BAD
    plim  XGP   pfet_01v8     0.42 1  {GOOD VIN}                   BAD

    pleak XUP2  pfet_01v8     0.42 8  {UP6 UP7 UP8 UP9 UP10 UP11 CR} VSS

    pleak XLK   pfet_01v8     0.42 8  {VIN LK1 LK2 LK3 LK4 LK5 O1} VSS

    namp  XM12  nfet_01v8_lvt 10  1   {TAIL TAIL F1 TAIL F2 TAIL F2 TAIL F1 TAIL TAIL} {TAIL VREF*2 FB*4 VREF*2 TAIL}
    namp  XM7   nfet_01v8     8   0.5 {GATE Y1}                    BNC
    namp  XM8   nfet_01v8     8   0.5 {X Y2}                       BNC
    namp  XM910 nfet_01v8     8   4   {Y1 VSS Y2 VSS Y1}           X
    namp  XMA   nfet_01v8     4   1.01 {TAIL VSS/ADPT*5 PA}        ADPT
    namp  XLC   nfet_01v8     4   1.01 {LD VSS}                    ADPT
    namp  XMT   nfet_01v8     4   2   {TAIL VSS TAIL}              BN
    namp  XNLC  nfet_01v8     4   0.5 {NSL/VOUT*26}                BNC
    namp  XDN   nfet_01v8     4   2   {CR VSS}                     BN
    namp  XCR   nfet_01v8     1   0.5 {CT VSS}                     CR
    namp  XPHY  nfet_01v8     2   0.5 {PH VSS}                     BAD
    namp  XPPN  nfet_01v8     0.42 1  {PPDB VSS}                   PD
    namp  XPDS  nfet_01v8     0.42 1  {PO1 VSS}                    PD
    namp  XPIN  nfet_01v8     0.42 8  {BAD VSS}                    PO1
    namp  XPGN  nfet_01v8_lvt 2   0.5 {PG VSS}                     BAD
    namp  XGN   nfet_01v8     0.42 1  {GOOD VSS}                   BAD
    namp  XPGF  nfet_01v8_lvt 1   0.5 {PG VOUT}                    GOOD

    ndet  XR12  nfet_01v8     8   1.01 {RT RT RD RT RU RT RU RT RD RT RT} {RT FB*2 VREF*4 FB*2 RT}
    ndet  XRT   nfet_01v8     4   2   {RT/VSS*8}                   BN
    ndet  XRS   nfet_01v8     4   2   {REL VSS}                    BN
    ndet  XRS2  nfet_01v8     4   2   {BD VSS}                     BN
    ndet  XRN2  nfet_01v8     2   0.5 {BD VSS/GATE*4}              BD
    ndet  XRN   nfet_01v8     2   0.5 {REL VSS/VOUT*36}            REL
    ndet  XNB   nfet_01v8     1   8   {BNC VSS}                    BNC
    ndet  XKN   nfet_01v8     1   0.5 {BN VSS}                     PD
    ndet  XKNC  nfet_01v8     1   0.5 {BNC VSS}                    PD
    ndet  XDIS  nfet_01v8     2   0.5 {VOUT VSS}                   PD
    ndet  XFOOT nfet_01v8     10  0.18 {FOOT VSS}                  PDB

    nbias XNI   nfet_01v8     4   2   {IBIAS VSS}                  IBIAS
    nbias XN1   nfet_01v8     4   2   {N1 VSS}                     IBIAS
    nbias XS1   nfet_01v8     4   0.5 {BP N1}                      PDB
    nbias XN2   nfet_01v8     4   2   {N2 VSS}                     IBIAS
    nbias XS2   nfet_01v8     4   0.5 {BPC N2}                     PDB
    nbias XN3   nfet_01v8     4   2   {NS3 VSS}                    BN
    nbias XN3C  nfet_01v8     4   0.5 {BN NS3}                     BNC
    nbias XNL   nfet_01v8     4   2   {VSS/NSL*26}                 BN
    nbias XPC   nfet_01v8_lvt 10  2   {PD1 PCS PO1 PCS PD1}        {PTAP VREF VREF PTAP}
    nbias XPTS  nfet_01v8     4   0.5 {PCS PT1}                    PPDB
    nbias XPT   nfet_01v8     4   2   {PT1 PT2 PT3 PT4 VSS}        IBIAS

    nen   XEN   nfet_01v8     1   0.5 {ENI VSS}                    ENB
    nen   XEC   nfet_01v8_lvt 5   1   {O1E ECS ED2}                {EN VREF}
    nen   XECH  nfet_01v8_lvt 5   1   {EH ECS EH}                  EN
    nen   XEHS  nfet_01v8     1   0.5 {O1E EH}                     ENI
    nen   XET   nfet_01v8     4   2   {ECS ET1 ET2 ET3 VSS}        IBIAS
    nen   XEDN  nfet_01v8     0.42 8  {O2E EDN1 VSS}               O1E
    nen   XEBN  nfet_01v8     1   0.5 {ENB VSS}                    O2E
    nen   XEPD  nfet_01v8     4   2   {EN EP1 EP2 EP3 VSS}         IBIAS
    nen   XHYS  nfet_01v8     4   0.5 {H VSS}                      UV
    nen   XC    nfet_01v8_lvt 10  1   {O1 CS D2 CS O1}             {TAP VREF VREF TAP}
    nen   XTS   nfet_01v8     4   0.5 {CS TD}                      ENI
    nen   XT    nfet_01v8     4   2   {TD VSS}                     IBIAS
    nen   XDNS  nfet_01v8     0.42 8  {O2 DN1 VSS}                 O1
    nen   XUVN  nfet_01v8     1   0.5 {UV VSS}                     O2
    nen   XNORA nfet_01v8     2   0.25 {PDB VSS}                   ENB
    nen   XNORB nfet_01v8     2   0.25 {VSS PDB}                   UV
    nen   XON   nfet_01v8     2   0.25 {PD VSS}                    PDB
    nen   XFC   nfet_01v8     0.42 1  {FB TOP}                     VREF
}

# Divider units, left to right, as top and bottom nets
# B B B A A B B B between two dummies, R1 = A (VSENSE to TOP), R2 = B (BOT to VSS),
# then the 32 units of the under-voltage string, a dummy, the units of the
# power-good string and a last dummy. Nets S1 to S31 and S41 on join
# neighbouring units of a string by a strap at their heads, so only its taps
# reach the channels.
set divider {
    VSS    VSS
    R2M2   R2M3
    R2M2   R2M1
    BOT    R2M1
    VSENSE R1M
    TOP    R1M
    R2M4   R2M3
    R2M4   R2M5
    FOOT   R2M5
    VSS    VSS
    UVTOP  S1
    S2     S1
    S2     S3
    S4     S3
    S4     S5
    S6     S5
    S6     S7
    S8     S7
    S8     S9
    TAP    S9
    TAP    S11
    S12    S11
    S12    S13
    S14    S13
    S14    S15
    S16    S15
    S16    S17
    S18    S17
    S18    S19
    S20    S19
    S20    S21
    S22    S21
    S22    S23
    S24    S23
    S24    S25
    S26    S25
    S26    S27
    H      S27
    H      S29
    S30    S29
    S30    S31
    VSS    S31
    VSS    VSS
}
set divider_length 62

# Power-good string, units from VOUT to PTAP, PTAP to PH and PH to VSS, then a
# dummy
set pg_units {6 23 2}
lassign $pg_units pg_top pg_middle pg_bottom
set pg_count [expr {$pg_top + $pg_middle + $pg_bottom}]
set nodes [list VOUT]
for {set k 1} {$k < $pg_count} {incr k} {
    lappend nodes [expr {$k == $pg_top ? "PTAP" : $k == $pg_top + $pg_middle ? "PH" : "S[expr {40 + $k}]"}]
}
lappend nodes VSS
for {set k 1} {$k <= $pg_count} {incr k} {
    set a [lindex $nodes [expr {$k - 1}]]
    set b [lindex $nodes $k]
    lappend divider {*}[expr {$k % 2 ? [list $a $b] : [list $b $a]}]
}
lappend divider VSS VSS

# Fine trim string, its switch tree and its inverters
# The 64 units of the string run in one row between two dummies on VSS, below
# the rows, upright like the divider's units. Code k taps K(k), the joint of
# units k and k + 1, at their top heads for even k and their bottom heads for
# odd k. The tree of 31 two-finger switches sits over the first 32 units in
# order, each node between its two children, so that each level needs one
# track. Levels count from the taps, and each gives its pair of gate nets.
# East of the tree, each bit has a PMOS and an NMOS of two fingers, TRIMn to
# TnB on the first and TnB to Tn on the second.
set fine_count 64
set fine_length 2.4
set tree_w 4
set tree_l 0.35
set tree_gates {{T0 T0B} {T1 T1B} {T2 T2B} {T3 T3B} {T4 T4B}}
set inverter_w 1
set inverter_l 0.5
set inverter_pitch 4.22

# Capacitor arrays of 27 um units, top to bottom
# name, columns, rows, top plate, bottom plate
set capacitors {
    CC  4 2 GATE VOUT
    CF  4 1 FB   VSENSE
    CTC 1 1 CT   VSS
    CPG 1 1 PO1  VSS
}

# Ports, and the spines on the east side
# FB, CT and PO1 meet their capacitors there, out from under the arrays.
set west_ports {VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PG}
set east_ports {GATE VOUT ADPT VSENSE VIN VSS}
set east_spines {FB CT PO1 GATE VOUT ADPT VSENSE VIN VSS}

# Pitches in um
set track_pitch 0.6
set spine_pitch 0.8
set margin 0.8

# Each device keeps its own tap ring, since the contacts of abutted rings of
# unequal height do not line up.
set device_gap 0.5

# Geometry of the generated devices, in um, measured from their cells
# Strip k sits at (k - nf/2)(l + 0.29) and spans w, shifted by the gate contact
# row, and the gate pads sit just beyond the strips. The heads of a fine
# string unit centre 2.2 um above and below its middle.
array set strip_shift {n -0.155 p -0.18}
array set pad_low {n 0.005 p 0.025}
array set pad_high {n 0.235 p 0.255}
set unit_pitch 1.17
set fine_pitch 3.33
set fine_head 2.2
set capacitor_pitch 30.06
set capacitor_centre 13.7

# Helpers, in um from the top west corner until the height is known
set y0 0

proc um {v} {
    return [format %.3fum [expr {round($v * 200.0) / 200.0}]]
}

proc box_at {x1 y1 x2 y2} {
    global y0
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2) + $y0}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2) + $y0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box_at $x1 $y1 $x2 $y2
    paint $layer
}

proc via {layer x y {size 0.3}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Via stack from a metal1 spine up to metal3 or metal4
proc stack {x y top} {
    via via1 $x $y
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.8}]
    via via2 $x [expr {$y + 0.6}] 0.4
    if {$top eq "metal4"} {
        rect metal3 [expr {$x - 0.3}] [expr {$y + 0.3}] [expr {$x + 0.3}] [expr {$y + 1.5}]
        via via3 $x [expr {$y + 1.2}] 0.4
    }
}

proc place {cell name x y {flip 0}} {
    global y0
    box position [um $x] [um [expr {$y + $y0}]]
    if {$flip} {
        getcell $cell v child 0 0
    } else {
        getcell $cell child 0 0
    }
    identify $name
    select clear
}

proc fixed_box {cell} {
    return [lmap v [cellname list property $cell FIXED_BBOX] {expr {$v * 0.005}}]
}

proc expand {nets} {
    set out {}
    foreach token $nets {
        if {[regexp {^(\w+)/(\w+)\*(\d+)$} $token - a b n]} {
            for {set i 0} {$i < $n} {incr i} {
                lappend out [expr {$i % 2 ? $b : $a}]
            }
        } elseif {[regexp {^(\w+)\*(\d+)$} $token - a n]} {
            lappend out {*}[lrepeat $n $a]
        } else {
            lappend out $token
        }
    }
    return $out
}

# Generate the cells
set cells [dict create]
proc device_cell {model w l nf} {
    global cells
    set key "$model $w $l $nf"
    if {![dict exists $cells $key]} {
        set p [sky130::sky130_fd_pr__${model}_defaults]
        dict set p w $w
        dict set p l $l
        dict set p nf $nf
        dict set p botc 0
        dict set p viagl 100
        dict set p viagr 100
        dict set cells $key [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$p]
    }
    return [dict get $cells $key]
}
foreach {row name model w l strips gates} $devices {
    device_cell $model $w $l [expr {[llength [expand $strips]] - 1}]
}
set tree_cell [device_cell pfet_01v8_lvt $tree_w $tree_l 2]
set inverter_cell(p) [device_cell pfet_01v8 $inverter_w $inverter_l 2]
set inverter_cell(n) [device_cell nfet_01v8 $inverter_w $inverter_l 2]
puts "nagel_core: [expr {[llength $devices] / 7}] devices, 31 trim switches and 10 trim inverters in [dict size $cells] generated cells"

set p [sky130::sky130_fd_pr__res_high_po_0p69_defaults]
dict set p l $divider_length
dict set p nx [expr {[llength $divider] / 2}]
dict set p viagl 100
dict set p viagr 100
set divider_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 {*}$p]

set p [sky130::sky130_fd_pr__res_high_po_2p85_defaults]
dict set p l $fine_length
dict set p nx [expr {$fine_count + 2}]
dict set p viagl 100
dict set p viagr 100
set fine_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 {*}$p]

foreach {name nx ny top bottom} $capacitors {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w 27
    dict set p l 27
    dict set p nx $nx
    dict set p ny $ny
    set capacitor_cell($name) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$p]
}

cellname create nagel_core
load nagel_core
box values 0 0 0 0

# Measure the arrays by a trial placement
foreach {name nx ny top bottom} $capacitors {
    place $capacitor_cell($name) $name 0 0
    select cell $name
    set capacitor_box($name) [lmap v [box values] {expr {$v * 0.005}}]
    delete
    select clear
}

# Rows
set row_names {}
foreach {row side} $rows {
    lappend row_names $row
    set row_side($row) $side
    set row_devices($row) {}
    set row_width($row) 0
    set row_height($row) 0
}
foreach {row name model w l strips gates} $devices {
    if {[info exists dev($name)]} {
        error "device $name is listed twice"
    }
    set strips [expand $strips]
    set nf [expr {[llength $strips] - 1}]
    set cell [dict get $cells "$model $w $l $nf"]
    lassign [fixed_box $cell] bx1 by1 bx2 by2
    set gates [expand $gates]
    if {[llength $gates] == 1} {
        set gates [lrepeat $nf $gates]
    }
    set dev($name) [dict create w $w nf $nf strips $strips gates $gates cell $cell \
        type [string index $model 0] pitch [expr {$l + 0.29}] \
        x1 $bx1 y1 $by1 x2 $bx2 x [expr {$row_width($row) - $bx1}]]
    lappend row_devices($row) $name
    set row_width($row) [expr {$row_width($row) + $bx2 - $bx1 + $device_gap}]
    set row_height($row) [expr {max($row_height($row), $by2 - $by1)}]
}
set row_count [llength $row_names]
set rows_width [tcl::mathfunc::max {*}[lmap row $row_names {set row_width($row)}]]
foreach row $row_names {
    puts "nagel_core: row $row [format %.2f $row_width($row)] um wide"
}

# Terminals
# A terminal is a net at an x that leaves its row for a channel. Channel c lies
# above row c. Zone A of a channel takes the terminals of the row above and zone
# B those of the row below, so wires from the two rows never meet.
proc terminal {channel zone net x owner start} {
    global terminals
    lappend terminals($channel) [list $zone $net $x $owner $start]
}

proc strip_x {name k} {
    global dev
    set d $dev($name)
    return [expr {[dict get $d x] + ($k - [dict get $d nf] / 2.0) * [dict get $d pitch]}]
}

# Nets met once, the inner nodes of series stacks, stay inside their device
set net_uses [dict create]
foreach {row name model w l strips gates} $devices {
    foreach net [concat [expand $strips] [expand $gates]] {
        dict incr net_uses $net
    }
}
foreach net $divider {
    dict incr net_uses $net
}

set index 0
foreach row $row_names {
    if {$row_side($row) eq "up"} {
        set gate_end [list $index B]
        set strip_end [list [expr {$index + 1}] A]
    } else {
        set gate_end [list [expr {$index + 1}] A]
        set strip_end [list $index B]
    }
    set bulk [expr {[string match p* $row] ? "VIN" : "VSS"}]
    foreach name $row_devices($row) {
        set d $dev($name)
        set w [dict get $d w]
        set type [dict get $d type]
        set nf [dict get $d nf]
        set strips [dict get $d strips]
        set gates [dict get $d gates]

        # strips, and bulk ties on both ring sides
        for {set k 0} {$k <= $nf} {incr k} {
            if {[dict get $net_uses [lindex $strips $k]] == 1} {
                continue
            }
            terminal {*}$strip_end [lindex $strips $k] [strip_x $name $k] $name \
                [expr {-$w / 2.0 + $strip_shift($type)}]
        }
        foreach edge {x1 x2} {
            terminal {*}$strip_end $bulk [expr {[dict get $d x] + [dict get $d $edge]}] $name \
                [expr {[dict get $d y1] + 0.05}]
        }

        # gate segments, each tied to a strip or sent to its channel
        set segments {}
        set first 0
        for {set f 1} {$f <= $nf} {incr f} {
            if {$f < $nf && [lindex $gates $f] eq [lindex $gates $first]} {
                continue
            }
            set net [lindex $gates $first]
            set last [expr {$f - 1}]
            set tie -1
            for {set k $first} {$k <= $f} {incr k} {
                set beside [expr {$k == 0 || $k == $nf || ($k > $first && $k < $f)}]
                if {$beside && [lindex $strips $k] eq $net} {
                    set tie $k
                    break
                }
            }
            lappend segments [list $first $last $tie]
            if {$tie < 0} {
                set x [expr {([strip_x $name $first] + [strip_x $name $f]) / 2.0}]
                terminal {*}$gate_end $net $x $name [expr {$w / 2.0 + $pad_low($type)}]
            }
            set first $f
        }
        dict set dev($name) segments $segments
    }
    incr index
}

# Divider terminals, top into the first channel and bottom into the last
lassign [fixed_box $divider_cell] dx1 dy1 dx2 dy2
set unit_count [expr {[llength $divider] / 2}]
set k 0
foreach {top bottom} $divider {
    set x [expr {($k - ($unit_count - 1) / 2.0) * $unit_pitch}]
    foreach net [list $top $bottom] end {1 -1} channel [list 0 $row_count] zone {B A} {
        set y [expr {$end * ($divider_length / 2.0 + 2.0)}]
        if {[regexp {^S\d+$} $net]} {
            lappend strap_xs($net) $x
            set strap_y($net) $y
        } else {
            terminal $channel $zone $net $x divider $y
        }
    }
    incr k
}
foreach x [list $dx1 $dx2] {
    terminal 0 B VSS $x divider [expr {$dy2 - 0.05}]
}

# Trim terminals
# The trim's frame has x from the middle of the string and y from the middle of
# the tree row. Its own gate tracks run above the row. Under the row run the
# tracks of L0 to L3 and FB, then the loops to the bottom heads start, then
# the string. Only TOP, FB, BOT, VIN, VSS and TRIM0 to TRIM4 rise into the
# last channel, clear of the spines that stand above the tree.
lassign [fixed_box $fine_cell] fx1 fy1 fx2 fy2
lassign [fixed_box $tree_cell] tx1 ty1 tx2 ty2
set tree_pitch [expr {$tree_l + 0.29}]
set tree_low [expr {-$tree_w / 2.0 + $strip_shift(p)}]
set inverter_half [expr {($inverter_l + 0.29) / 2.0}]

proc fine_x {u} {
    global fine_count fine_pitch
    return [expr {($u - ($fine_count + 1) / 2.0) * $fine_pitch}]
}

set gate_nets [concat {*}$tree_gates]
foreach net [lsort $gate_nets] {
    set gate_y($net) [expr {$ty2 + $margin + [llength [array names gate_y]] * $track_pitch}]
}
for {set k 0} {$k <= 4} {incr k} {
    set tree_track($k) [expr {$ty1 - $margin - $k * $track_pitch}]
}
set loop_y [expr {$tree_track(4) - 0.6}]
set fine_y [expr {$loop_y - 3.65}]
set fine_top [expr {$fine_y + $fine_head}]
set fine_bottom [expr {$fine_y - $fine_head}]

# Tree nodes in order, node p over unit p + 1, its level the count of trailing
# ones in p
set tree {}
for {set p 0} {$p < 31} {incr p} {
    set level 0
    while {$p >> $level & 1} {
        incr level
    }
    set j [expr {$p >> ($level + 1)}]
    set below [expr {$level - 1}]
    if {$level == 0} {
        set strips [list K[expr {2 * $j}] L0_$j K[expr {2 * $j + 1}]]
    } else {
        set strips [list L${below}_[expr {2 * $j}] L${level}_$j L${below}_[expr {2 * $j + 1}]]
    }
    if {$level == 4} {
        set strips [lreplace $strips 1 1 FB]
    }
    lappend tree [list [fine_x [expr {$p + 1}]] $level $strips]
}

# Inverters, PMOS and NMOS of each bit in turn
set inverters {}
for {set bit 0} {$bit < 5} {incr bit} {
    foreach type {p n} supply {VIN VSS} {
        set x [expr {[fine_x 34] + [llength $inverters] * $inverter_pitch}]
        lappend inverters [list $x $type $supply $bit]
        lassign [fixed_box $inverter_cell($type)] ix1
        terminal $row_count B TRIM$bit [expr {$x - $inverter_half}] trim [expr {$inverter_w / 2.0 + $pad_low($type)}]
        terminal $row_count B $supply [expr {$x + $ix1}] trim 0
    }
}

# TOP rises from the rings at both ends of the tree, the rings being bridged
# between, and FB from the gap two nodes west of the root
terminal $row_count B TOP [expr {[fine_x 1] + $tx1}] trim [expr {$ty2 - 0.05}]
terminal $row_count B TOP [expr {[fine_x 31] + $tx2}] trim [expr {$ty2 - 0.05}]
set fb_x [expr {[fine_x 14] + $fine_pitch / 2.0}]
terminal $row_count B FB $fb_x trim [expr {$tree_track(4) - 0.2}]
terminal $row_count B BOT [fine_x $fine_count] trim $fine_top
terminal $row_count B VSS [fine_x [expr {$fine_count + 1}]] trim $fine_top

# Tracks, one for each net in each zone of each channel
set track_count [dict create]
for {set c 0} {$c <= $row_count} {incr c} {
    set tracks($c) {}
    foreach zone {A B} {
        set nets {}
        foreach t $terminals($c) {
            if {[lindex $t 0] eq $zone} {
                lappend nets [lindex $t 1]
            }
        }
        foreach net [lsort -unique $nets] {
            lappend tracks($c) "$zone,$net"
            dict incr track_count $net
        }
    }
}

# Spines, for the ports and for every net with more than one track
# An inner spine stands on the side of the rows nearer to its terminals, which
# keeps the tracks short.
set west_inner {}
set east_inner {}
dict for {net count} $track_count {
    if {$count < 2 || $net in $west_ports || $net in $east_spines} {
        continue
    }
    set xs {}
    for {set c 0} {$c <= $row_count} {incr c} {
        foreach t $terminals($c) {
            lassign $t zone name x owner
            if {$name eq $net} {
                lappend xs [expr {$owner in {divider trim} ? 0 : $x}]
            }
        }
    }
    if {[tcl::mathop::+ {*}$xs] / [llength $xs] > $rows_width / 2.0} {
        lappend east_inner $net
    } else {
        lappend west_inner $net
    }
}

# Floorplan across
# west ports, divider, west inner spines, rows, east inner spines, then the
# east spines clear of the arrays, which cover all the rest. The trim string
# starts below the divider's west edge and may reach past the east spines.
set x $margin
foreach net $west_ports {
    set spine_x($net) $x
    set x [expr {$x + $spine_pitch}]
}
set divider_x [expr {$x + $margin - $dx1}]
set trim_x [expr {$divider_x + $dx1 - $fx1}]
set x [expr {$divider_x + $dx2 + $margin}]

# The trim's risers come up among the west inner spines, so a spine steps
# past any riser that it would meet.
set riser_xs {}
foreach t $terminals($row_count) {
    lassign $t zone net tx owner
    if {$owner eq "trim"} {
        lappend riser_xs [expr {$trim_x + $tx}]
    }
}
foreach net [lsort $west_inner] {
    while {[llength [lmap r $riser_xs {expr {abs($r - $x) < 0.6 ? 1 : [continue]}}]]} {
        set x [expr {$x + $spine_pitch / 2.0}]
    }
    set spine_x($net) $x
    set x [expr {$x + $spine_pitch}]
}
set rows_x [expr {$x + $margin}]
set x [expr {$rows_x + $rows_width + $margin}]
foreach net [lsort $east_inner] {
    set spine_x($net) $x
    set x [expr {$x + $spine_pitch}]
}
set capacitors_width [tcl::mathfunc::max {*}[lmap {name nx ny top bottom} $capacitors {
    expr {[lindex $capacitor_box($name) 2] - [lindex $capacitor_box($name) 0]}}]]
set x [expr {max($x - $spine_pitch, $capacitors_width) + $margin}]
foreach net $east_spines {
    set spine_x($net) $x
    set x [expr {$x + $spine_pitch}]
}
set cell_width [expr {max($x - $spine_pitch, $trim_x + $fx2) + $margin}]

# Floorplan down, from the top at 0
# Rows align on their strip side, so that their strips end on one channel edge.
# The divider hangs from the first channel, and the last channel clears it.
# The trim hangs below the last channel, its gate tracks first.
set y 0
for {set c 0} {$c <= $row_count} {incr c} {
    if {$c == $row_count} {
        set y [expr {min($y, $divider_y + $dy1)}]
    }
    set n 0
    foreach track $tracks($c) {
        set track_y($c,$track) [expr {$y - $margin - $n * $track_pitch}]
        incr n
    }
    set y [expr {$y - 2 * $margin - ($n - 1) * $track_pitch}]
    if {$c == 0} {
        set divider_y [expr {$y - $dy2}]
    }
    if {$c < $row_count} {
        set row [lindex $row_names $c]
        set row_top($row) $y
        set y [expr {$y - $row_height($row)}]
        set row_bottom($row) $y
    }
}
set channels_bottom $y
set trim_y [expr {$channels_bottom - [tcl::mathfunc::max {*}[lmap net $gate_nets {set gate_y($net)}]] - $margin}]

# Arrays, stacked from the top west corner, with room for the plate bars,
# which alternate above and below the arrays
# An array slides down until two of the free heights defined below lie beside
# it, for the via stacks of its plates.
proc free_beside {y1 y2} {
    global row_names row_top row_bottom channels_bottom
    set count 0
    foreach row $row_names {
        if {$row eq [lindex $row_names 1]} {
            continue
        }
        for {set y [expr {$row_bottom($row) + 0.5}]} {$y < $row_top($row) - 2.0} {set y [expr {$y + 3.0}]} {
            if {$y > $y1 + 1.0 && $y < $y2 - 2.0} {
                incr count
            }
        }
    }
    for {set y [expr {$channels_bottom - 2.0}]} {$y > $y1} {set y [expr {$y - 3.0}]} {
        if {$y < $y2 - 2.0 && $y > $y1 + 1.0} {
            incr count
        }
    }
    return $count
}

set y -1.5
set side 1
foreach {name nx ny top bottom} $capacitors {
    lassign $capacitor_box($name) bx1 by1 bx2 by2
    while {[free_beside [expr {$y - ($by2 - $by1)}] $y] < 2} {
        set y [expr {$y - 0.5}]
    }
    set capacitor_at($name) [list [expr {-$bx1}] [expr {$y - $by2}] $side]
    set arrays_bottom [expr {$y - ($by2 - $by1) - ($side < 0 ? 1.5 : 0.0)}]
    set y [expr {$y - ($by2 - $by1) - 4.0}]
    set side [expr {-$side}]
}
set cell_bottom [expr {min($trim_y + $fine_y + $fy1 - $margin, $arrays_bottom)}]
set y0 [expr {-$cell_bottom}]
puts "nagel_core: [llength $west_inner] west and [llength $east_inner] east inner spines, cell [format %.2f $cell_width] um by [format %.2f $y0] um"

# Device centres, flipped where the gates face down
foreach row $row_names {
    set flip [expr {$row_side($row) eq "down"}]
    foreach name $row_devices($row) {
        set y1 [dict get $dev($name) y1]
        dict set dev($name) flip $flip
        dict set dev($name) yc [expr {$flip ? $row_top($row) + $y1 : $row_bottom($row) - $y1}]
    }
}

# Position of a point given in a device's own frame
proc at {owner x y} {
    global dev rows_x divider_x divider_y trim_x trim_y
    if {$owner eq "divider"} {
        return [list [expr {$divider_x + $x}] [expr {$divider_y + $y}]]
    }
    if {$owner eq "trim"} {
        return [list [expr {$trim_x + $x}] [expr {$trim_y + $y}]]
    }
    set d $dev($owner)
    set sign [expr {[dict get $d flip] ? -1 : 1}]
    return [list [expr {$rows_x + $x}] [expr {[dict get $d yc] + $sign * $y}]]
}

# Place the devices and the divider
foreach row $row_names {
    foreach name $row_devices($row) {
        set d $dev($name)
        place [dict get $d cell] $name {*}[at $name [dict get $d x] 0] [dict get $d flip]
    }
}
place $divider_cell XDIV $divider_x $divider_y

# Straps between the heads of the under-voltage string
foreach net [array names strap_xs] {
    set xs $strap_xs($net)
    rect metal1 {*}[at divider [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$strap_y($net) - 0.15}]] \
        {*}[at divider [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$strap_y($net) + 0.15}]]
}

# Fine string, its straps, and its dummies tied to its ring on VSS
place $fine_cell XFINE {*}[at trim 0 $fine_y]
for {set u 1} {$u < $fine_count} {incr u} {
    set y [expr {$u % 2 ? $fine_bottom : $fine_top}]
    rect metal1 {*}[at trim [expr {[fine_x $u] + 1.0}] [expr {$y - 0.3}]] \
        {*}[at trim [expr {[fine_x [expr {$u + 1}]] - 1.0}] [expr {$y + 0.3}]]
}
foreach u [list 0 [expr {$fine_count + 1}]] edge [list $fx1 $fx2] {
    foreach y [list $fine_bottom $fine_top] {
        rect metal1 {*}[at trim $edge [expr {$y - 0.3}]] {*}[at trim [fine_x $u] [expr {$y + 0.3}]]
    }
}

# Tree, in its own n-well on TOP
set n 0
foreach node $tree {
    lassign $node x level strips
    place $tree_cell XW$n {*}[at trim $x 0]
    incr n
    foreach net [lindex $tree_gates $level] side {-1 1} {
        set xg [expr {$x + $side * $tree_pitch / 2.0}]
        rect metal1 {*}[at trim [expr {$xg - 0.15}] [expr {$tree_w / 2.0 + $pad_low(p)}]] {*}[at trim [expr {$xg + 0.15}] [expr {$gate_y($net) + 0.2}]]
        via via1 {*}[at trim $xg $gate_y($net)]
        lappend gate_xs($net) $xg
    }
    foreach k {0 1 2} net $strips {
        set xs [expr {$x + ($k - 1) * $tree_pitch}]
        if {[string match K* $net] && $k == 0} {
            rect metal1 {*}[at trim [expr {$xs - 0.15}] $fine_top] {*}[at trim [expr {$xs + 0.15}] $tree_low]
        } elseif {[string match K* $net]} {
            # odd tap, over its unit in metal2 to the bottom head
            rect metal1 {*}[at trim [expr {$xs - 0.15}] [expr {$loop_y - 0.2}]] {*}[at trim [expr {$xs + 0.15}] $tree_low]
            via via1 {*}[at trim $xs $loop_y]
            rect metal2 {*}[at trim [expr {$xs - 0.15}] [expr {$fine_bottom - 0.2}]] {*}[at trim [expr {$xs + 0.15}] [expr {$loop_y + 0.2}]]
            via via1 {*}[at trim $xs $fine_bottom]
        } else {
            set track [expr {$k == 1 ? $level : $level - 1}]
            rect metal1 {*}[at trim [expr {$xs - 0.15}] [expr {$tree_track($track) - 0.2}]] {*}[at trim [expr {$xs + 0.15}] $tree_low]
            via via1 {*}[at trim $xs $tree_track($track)]
            lappend tree_xs($net) $xs
            set net_track($net) $track
        }
    }
}
rect nwell {*}[at trim [expr {[fine_x 1] + $tx1 - 0.265}] [expr {$ty1 - 0.265}]] \
    {*}[at trim [expr {[fine_x 31] + $tx2 + 0.265}] [expr {$ty2 + 0.265}]]
via via1 {*}[at trim $fb_x $tree_track(4)]
lappend tree_xs(FB) $fb_x

# Bridges between the rings, but for the gap of FB
for {set u 1} {$u < 31} {incr u} {
    if {abs([fine_x $u] + $fine_pitch / 2.0 - $fb_x) > 0.01} {
        rect metal1 {*}[at trim [expr {[fine_x $u] + $tx2}] -0.15] {*}[at trim [expr {[fine_x [expr {$u + 1}]] + $tx1}] 0.15]
    }
}

# K0 is TOP, so the first switch's ring joins it
set x [lindex $tree 0 0]
rect metal1 {*}[at trim [expr {$x + $tx1 - 0.115}] [expr {$ty1 - 0.3}]] {*}[at trim [expr {$x + $tx1 + 0.115}] [expr {$ty1 + 0.2}]]
rect metal1 {*}[at trim [expr {$x + $tx1 - 0.115}] [expr {$ty1 - 0.3}]] {*}[at trim [expr {$x - $tree_pitch}] $ty1]

# Inverters
# The outputs rise in metal3 from their strips onto their gate tracks, and
# the middle strip loops under the device to its ring.
foreach inverter $inverters {
    lassign $inverter x type supply bit
    lassign [fixed_box $inverter_cell($type)] ix1 iy1
    place $inverter_cell($type) XI$type$bit {*}[at trim $x 0]
    set xg [expr {$x + $inverter_half}]
    rect metal1 {*}[at trim [expr {$xg - 0.15}] [expr {$inverter_w / 2.0 + $pad_low($type)}]] {*}[at trim [expr {$xg + 0.15}] [expr {$gate_y(T${bit}B) + 0.2}]]
    via via1 {*}[at trim $xg $gate_y(T${bit}B)]
    lappend gate_xs(T${bit}B) $xg
    foreach net [list T${bit}B T$bit] side {-1 1} {
        set xs [expr {$x + $side * 2 * $inverter_half}]
        rect metal1 {*}[at trim [expr {$xs - 0.15}] [expr {$strip_shift($type) - 0.3}]] {*}[at trim [expr {$xs + 0.15}] [expr {$strip_shift($type) + 0.3}]]
        via via1 {*}[at trim $xs $strip_shift($type)]
        via via2 {*}[at trim $xs $strip_shift($type)] 0.4
        rect metal3 {*}[at trim [expr {$xs - 0.2}] $strip_shift($type)] {*}[at trim [expr {$xs + 0.2}] $gate_y($net)]
        via via2 {*}[at trim $xs $gate_y($net)] 0.4
        lappend gate_xs($net) $xs
    }
    set low [expr {-$inverter_w / 2.0 + $strip_shift($type)}]
    rect metal1 {*}[at trim [expr {$x - 0.15}] [expr {$iy1 - 0.5}]] {*}[at trim [expr {$x + 0.15}] $low]
    rect metal1 {*}[at trim [expr {$x + $ix1 - 0.115}] [expr {$iy1 - 0.5}]] {*}[at trim [expr {$x + 0.15}] [expr {$iy1 - 0.2}]]
    rect metal1 {*}[at trim [expr {$x + $ix1 - 0.115}] [expr {$iy1 - 0.5}]] {*}[at trim [expr {$x + $ix1 + 0.115}] [expr {$iy1 + 0.2}]]
}

# Trim tracks
foreach net [array names tree_xs] {
    set y $tree_track($net_track($net))
    rect metal2 {*}[at trim [expr {[tcl::mathfunc::min {*}$tree_xs($net)] - 0.2}] [expr {$y - 0.15}]] \
        {*}[at trim [expr {[tcl::mathfunc::max {*}$tree_xs($net)] + 0.2}] [expr {$y + 0.15}]]
}
foreach net $gate_nets {
    set y $gate_y($net)
    rect metal2 {*}[at trim [expr {[tcl::mathfunc::min {*}$gate_xs($net)] - 0.2}] [expr {$y - 0.15}]] \
        {*}[at trim [expr {[tcl::mathfunc::max {*}$gate_xs($net)] + 0.2}] [expr {$y + 0.15}]]
}

# Trim risers clear of every other net's spine
foreach t $terminals($row_count) {
    lassign $t zone net x owner
    if {$owner ne "trim"} {
        continue
    }
    set x [lindex [at trim $x 0] 0]
    foreach spine [array names spine_x] {
        if {$spine ne $net && abs($spine_x($spine) - $x) < 0.6} {
            error "the trim riser of $net at $x meets the spine of $spine"
        }
    }
}

# N-well over both PMOS rows and the channel between them
set p_rows [lsearch -all -inline -glob $row_names p*]
set p_width [tcl::mathfunc::max {*}[lmap row $p_rows {set row_width($row)}]]
rect nwell [expr {$rows_x - 0.265}] [expr {$row_bottom([lindex $p_rows end]) - 0.265}] \
    [expr {$rows_x + $p_width + 0.265}] [expr {$row_top([lindex $p_rows 0]) + 0.265}]

# Gate bars across the pads of each segment, and ties to strips
foreach row $row_names {
    foreach name $row_devices($row) {
        set d $dev($name)
        set w [dict get $d w]
        set type [dict get $d type]
        set low [expr {$w / 2.0 + $pad_low($type)}]
        set high [expr {$w / 2.0 + $pad_high($type)}]
        set strip_top [expr {$w / 2.0 + $strip_shift($type)}]
        foreach segment [dict get $d segments] {
            lassign $segment first last tie
            set left [expr {[strip_x $name $first] + 0.165}]
            set right [expr {[strip_x $name [expr {$last + 1}]] - 0.165}]
            if {$tie >= 0} {
                set xt [strip_x $name $tie]
                set left [expr {min($left, $xt - 0.115)}]
                set right [expr {max($right, $xt + 0.115)}]
                rect metal1 {*}[at $name [expr {$xt - 0.115}] $strip_top] \
                    {*}[at $name [expr {$xt + 0.115}] $low]
            }
            rect metal1 {*}[at $name $left $low] {*}[at $name $right $high]
        }
    }
}

# Terminal wires, each down or up to a via on its track
for {set c 0} {$c <= $row_count} {incr c} {
    foreach t $terminals($c) {
        lassign $t zone net x owner start
        lassign [at $owner $x $start] x y
        set track "$c,$zone,$net"
        set end [expr {$track_y($track) + ($track_y($track) < $y ? -0.2 : 0.2)}]
        rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $end
        via via1 $x $track_y($track)
        lappend track_xs($track) $x
    }
}

# Tracks, out to their spines
foreach track [array names track_xs] {
    set net [lindex [split $track ,] 2]
    set xs $track_xs($track)
    set y $track_y($track)
    if {[info exists spine_x($net)]} {
        lappend xs $spine_x($net)
        lappend spine_ys($net) $y
        via via1 $spine_x($net) $y
    }
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
}

# Port stubs out to the cell edges, in the second row band where no track runs
# The west and east stubs share heights, as they run to opposite edges.
set stub_row [lindex $row_names 1]
foreach ports [list $west_ports $east_ports] edge [list 0 $cell_width] {
    set y [expr {$row_top($stub_row) - 1.0}]
    foreach net $ports {
        set reach [expr {$spine_x($net) + ($edge > 0 ? -0.2 : 0.2)}]
        rect metal2 $edge [expr {$y - 0.15}] $reach [expr {$y + 0.15}]
        via via1 $spine_x($net) $y
        lappend spine_ys($net) $y
        set port_at($net) [list $edge $y]
        set y [expr {$y - 1.0}]
    }
    if {$y < $row_bottom($stub_row)} {
        error "the port stubs do not fit in row $stub_row"
    }
}

# Free heights for via stacks, in the other row bands and below the channels
set free_heights {}
foreach row $row_names {
    if {$row ne $stub_row} {
        for {set y [expr {$row_bottom($row) + 0.5}]} {$y < $row_top($row) - 2.0} {set y [expr {$y + 3.0}]} {
            lappend free_heights $y
        }
    }
}
for {set y [expr {$channels_bottom - 2.0}]} {$y > $cell_bottom} {set y [expr {$y - 3.0}]} {
    lappend free_heights $y
}

proc free_height {y1 y2} {
    global free_heights
    foreach y $free_heights {
        if {$y > $y1 + 1.0 && $y < $y2 - 2.0} {
            set free_heights [lsearch -all -inline -not -exact $free_heights $y]
            return $y
        }
    }
    error "no free height between $y1 and $y2"
}

# Capacitor arrays
# The generator joins the plates of a column only, so a metal3 sheet joins the
# bottom plates and a metal4 bar beside the array joins the top plates. Each
# plate leaves eastwards at a free height inside its array, the bottom plate in
# metal3 and the top plate along its spine in metal4, down to a via stack. As
# the bars alternate above and below the arrays, no bar crosses a spine run.
foreach {name nx ny top bottom} $capacitors {
    lassign $capacitor_at($name) xc yc side
    lassign $capacitor_box($name) bx1 by1 bx2 by2
    place $capacitor_cell($name) $name $xc $yc
    set x1 [expr {$xc + $bx1}]
    set x2 [expr {$xc + $bx2}]
    set y1 [expr {$yc + $by1}]
    set y2 [expr {$yc + $by2}]

    # bottom plate
    rect metal3 $x1 [expr {$y1 + 0.6}] $x2 [expr {$y2 - 0.6}]
    set y [free_height $y1 $y2]
    rect metal3 [expr {$x2 - 1.0}] [expr {$y + 0.2}] [expr {$spine_x($bottom) + 0.3}] [expr {$y + 1.0}]
    stack $spine_x($bottom) $y metal3
    lappend spine_ys($bottom) $y

    # top plate
    set bar [expr {$side > 0 ? $y2 + 1.0 : $y1 - 1.0}]
    set edge [expr {$side > 0 ? $y2 - 0.5 : $y1 + 0.5}]
    for {set i 0} {$i < $nx} {incr i} {
        set xs [expr {$x1 + $capacitor_centre + $i * $capacitor_pitch}]
        rect metal4 [expr {$xs - 0.26}] $edge [expr {$xs + 0.26}] $bar
    }
    set y [free_height $y1 $y2]
    set xs $spine_x($top)
    rect metal4 [expr {$x1 + $capacitor_centre - 0.5}] [expr {$bar - 0.5}] [expr {$xs + 0.5}] [expr {$bar + 0.5}]
    rect metal4 [expr {$xs - 0.5}] $bar [expr {$xs + 0.5}] [expr {$y + 1.2}]
    stack $xs $y metal4
    lappend spine_ys($top) $y
}

# Spines
foreach net [array names spine_ys] {
    set x $spine_x($net)
    rect metal1 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$spine_ys($net)] - 0.2}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$spine_ys($net)] + 0.2}]
}

# Port labels on the stub ends
# The heights go to nagel_core.ports as well, for the regulator's script.
set index 1
set ports_file [open nagel_core.ports w]
foreach net [concat $west_ports $east_ports] {
    lassign $port_at($net) x y
    set inward [expr {$x > 0 ? -0.3 : 0.3}]
    box_at $x [expr {$y - 0.15}] [expr {$x + $inward}] [expr {$y + 0.15}]
    label $net c metal2
    port make $index
    puts "nagel_core: port $net at [format %.2f [expr {$y + $y0}]] um"
    puts $ports_file "$net [format %.3f [expr {$y + $y0}]]"
    incr index
}
close $ports_file

puts "nagel_core: writing nagel_core.gds"
gds write nagel_core.gds
quit -noprompt
