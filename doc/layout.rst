Layout
======

NAGEL is drawn as two cells, the core and the pass array, each from one Magic Tcl script that places the kit's device generators and draws its own wires. A third script draws the regulator nagel_ldo from the two built cells. ``make layout`` writes the three GDS files into ``build/gds`` and the regulator's LEF abstract into ``build/lef``, and ``make layout-png`` draws the three pictures below from them. Nothing drawn is committed except those pictures.

Core
----

``layout/nagel_core.tcl`` draws nagel_core, 251.84 um by 245.41 um (61,804 um2). Its devices sit in nine rows, from the top: PMOS bias and release mirrors with the enable block's PMOS switches and the EN comparator's mirror, second stage and inverter, PMOS amplifier (folding sources, cascodes, injectors, start-up hold), a row of long and small PMOS (the first half of the hold-reset stack, the power-down clamps, and the under-voltage comparator's load and inverters), the current limit's PMOS (its 20 threshold units and the diode with its 32 pull-up fingers in one cell) with the power-good block's PMOS, a row of long series PMOS (the second half of the hold-reset stack and the lockout's O1 leaker), NMOS amplifier (input pair, mirror, tail, the limit's copy finger beside the adaptive-bias fingers, bleed cascode, hold reset) with the power-good block's switches, inverters and output transistors, NMOS detector (detector pair, tails, release and boost diodes, overshoot sink), NMOS bias with its series switches, the VOUT discharge and the power-good comparator with its tail, and the enable block's NMOS (the EN comparator with its tail, hysteresis pair and pull-down, the under-voltage comparator pair and tail, hysteresis switch and gates) with the trim's feedback clamp. The five PMOS rows share one n-well. Every device keeps its own tap ring. The circuits use li, metal1 and metal2 only, so the MIM arrays lie over them: Cc (4 by 2 units) at the top, Cf (4 by 1) in the middle, then the start-up capacitor and the power-good filter (one unit each) at the bottom left. An array that would face only channels slides down until two free heights for its plate stacks lie beside it. The divider, the 32 units of the under-voltage string and the 31 units of the power-good string run in one row down the west side, a dummy between the strings and at each end. The west inner spines step past the trim's risers where they would meet one.

The output trim runs in a band along the bottom of the cell, below the last channel. The plan puts the string beside the divider row and the tree next to the input pair, but the string is four times as long as the divider row is wide, and the rows hold no room for 31 switches, so both moved to the band. Its fine string of 64 units, 2.85 um by 2.4 um, lies in one row between two dummies on VSS, upright like the divider's units, and starts below the divider's west edge. At 3.33 um a unit the row is 220 um long, which sets the cell's width. The 31 switches of the tree sit in one row above the first 32 units, each node between its two children, so that each level of the tree needs a single track. Each first-level switch sits over the unit whose heads are its two taps, reaching the top head straight down and the bottom head by a metal2 loop over the unit. The tree has its own n-well on TOP, tied by both end rings, and its rings are bridged in metal1. The ten inverters sit east of the tree in the same band. The tree's gate nets run on tracks of their own above the band, and only TOP, FB, BOT, VIN, VSS and TRIM0 to TRIM4 rise into the last channel. The script stops with an error if one of those risers would meet a spine. FB leaves the tree two nodes west of the root and climbs to the input pairs XM12 and XR12 and on to the top plate of Cf on the east side. TOP, which joins R1 to the string and ties the tree's well, runs on an inner spine. The band adds to VIN and VSS only the wires to the inverters, which carry no static current, so the hand estimates below still hold.

The matching is drawn as follows.

.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
   * - Amplifier pair XM1, XM2 and detector pair XR1, XR2
     - one multi-finger cell each, d A A B B B B A A d, halves joined across the middle, dummies tied to the common source
   * - Folding sources XM3, XM4
     - A B B A A B B A A B, centroids 4.4 and 4.6, the best that five fingers a side allow
   * - Injectors XMA3, XMA4
     - A B B A A B B A, common centroid
   * - NMOS mirror XM9, XM10
     - A B B A
   * - Divider
     - one row, dummy B B B A A B B B dummy, A being R1 and B being R2, dummies on VSS
   * - Fine trim string
     - one row of 64 equal units between two dummies on VSS, upright like the divider's units
   * - Current limit, copy XLC and threshold XLT
     - XLC is a finger of the adaptive-bias fingers' own size in the same row, and the 20 threshold units are one multi-finger cell on BP
   * - Power-good string
     - 31 equal units in the divider row after the under-voltage string, a dummy on VSS at each end
   * - Power-good pair XC1, XC2
     - one multi-finger cell, A B B A, tail node shared
   * - EN comparator pair XEC1, XEC2
     - one cell of two fingers, the two hysteresis fingers in a cell of their own beside it
   * - Cc and Cf
     - MIM arrays, top plates on GATE and FB

Pass array
----------

``layout/nagel_pass.tcl`` draws nagel_pass, 125.0 um by 27.0 um (3,375 um2): one row of 251 fingers of 10 um by 0.18 um in one n-well with an n-tap ring to VIN. The sense finger sits in the middle of the row between the two halves of 125 fingers, with a dummy gate on GATE beside it, so it sees the same poly on both sides as every other finger. GATE runs on metal1 along the top and the bottom of the row.

The VIN strap runs along the north edge and the VOUT strap along the south edge, each 6 um of metal2, metal3 and metal4 stacked. Extraction is capacitance only, so their resistance is estimated by hand. At the kit's nominal sheet resistances a strap is 0.41 Ohm from its west end to the far finger (0.48 Ohm at the high-resistance corner). With the 10 mA spread along it, the far finger loses 2.1 mV on each strap. Each finger's metal2 column adds about 2.4 Ohm, and each strip's diffusion contacts about 20 Ohm, 1.6 mV at its 80 uA. These resistances are in ``spice/nagel_wires.spice`` as 0.2 Ohm on VIN and on VOUT, the strap with its current spread along it.

Ports
-----

Every cell has its ports labelled on metal in its top cell. Coordinates are from each cell's lower left corner. The core's west and east ports share heights, since their stubs run to opposite edges.

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Edge
     - Place (um)
     - Layer
   * - nagel_core
     - VREF, IBIAS, EN
     - west
     - y 168.97, 167.97, 166.97
     - metal2
   * - nagel_core
     - TRIM0, TRIM1, TRIM2, TRIM3, TRIM4
     - west
     - y 165.97, 164.97, 163.97, 162.97, 161.97
     - metal2
   * - nagel_core
     - GATE, VOUT, ADPT, VSENSE, VIN, VSS
     - east
     - y 168.97, 167.97, 166.97, 165.97, 164.97, 163.97
     - metal2
   * - nagel_pass
     - VIN
     - north strap, both ends
     - y 21.0 to 27.0
     - metal3
   * - nagel_pass
     - VOUT
     - south strap, both ends
     - y 0 to 6.0
     - metal3
   * - nagel_pass
     - GATE
     - west
     - y 13.25 to 13.75
     - metal1
   * - nagel_pass
     - SENSE
     - west
     - y 7.2 to 7.6
     - metal1
   * - nagel_ldo
     - VREF, IBIAS, EN
     - west
     - y 168.97, 167.97, 166.97
     - metal2
   * - nagel_ldo
     - TRIM0, TRIM1, TRIM2, TRIM3, TRIM4
     - west
     - y 165.97, 164.97, 163.97, 162.97, 161.97
     - metal2
   * - nagel_ldo
     - VIN
     - east, at the end of the north strap
     - y 175.47 to 183.47
     - metal4
   * - nagel_ldo
     - VOUT
     - east, at the end of the south strap
     - y 154.47 to 162.47
     - metal4
   * - nagel_ldo
     - VSS
     - east
     - y 152.72 to 153.72
     - metal2

Regulator
---------

``layout/nagel_ldo.tcl`` draws nagel_ldo, 386.34 um by 244.83 um (94,589 um2), from the GDS of the two cells. The core sits at the origin. The pass array sits 7 um east of it at (258.84, 188.21), so its west edge faces the core's east edge and its GATE pin is level with the core's GATE pin at y 201.71. The script reads the core's port heights from nagel_core.ports, which the core's script writes beside its GDS. The regulator's VREF, IBIAS, EN, TRIM0 to TRIM4 and PG pins are the core's own west ports, and VIN, VOUT and VSS sit on the east edge. The LEF abstract carries all twelve pins.

The 10 mA runs from the VIN pin along the north strap, through the fingers, and along the south strap to the VOUT pin. Each pin is a pad of metal2, metal3 and metal4 stacked, 8 um high, which reaches 2.5 um past the east end of its 6 um strap. The pins are labelled on metal4. The kit has no electromigration rules, so the widths follow the estimates of the pass script, 0.65 mA/um for metal2 and 1.5 mA/um for metal3 and metal4. A pin on metal4 then carries 12 mA, the pad's stack 29 mA and a strap 21 mA.

The gap between the cells holds, from west to east, these wires.

.. list-table::
   :header-rows: 1

   * - Net
     - Route
   * - VSENSE
     - 0.4 um of metal3 from the VOUT pin, west under the pass array and up to the core's VSENSE port, 148 um, so the divider senses VOUT at the pin
   * - VSS
     - the west side of the substrate ring, metal1, joined to the core's VSS port
   * - SENSE
     - metal1 from the pass array's SENSE pin up to the core's ADPT port
   * - VOUT
     - metal3 from the west end of the south strap up to the core's VOUT port
   * - VIN
     - metal3 from the west end of the north strap down to the core's VIN port
   * - GATE
     - metal2 straight across from the core's GATE port, then metal1 onto the pass array's pin

The pass array has no substrate tie of its own. A p-tap ring 0.5 um wide, with li and metal1 on all four sides, runs around the pass array and the gap, and its west side joins the core's VSS port. The substrate under the pass array is therefore VSS, and the extraction shows no other substrate node.

Extraction is capacitance only, so the resistance of the wires is estimated by hand at the kit's nominal sheet resistances.

.. list-table::
   :header-rows: 1

   * - Path
     - Resistance
     - Drop
   * - VIN or VOUT pin pad into its strap
     - about 0.01 Ohm
     - 0.1 mV at 10 mA
   * - VIN or VOUT strap, load spread along it (pass cell)
     - 0.2 Ohm
     - 2.1 mV at the far finger at 10 mA
   * - Core's VIN wire
     - 3.6 Ohm
     - under 0.4 mV at under 100 uA
   * - Core's VOUT wire
     - 2.6 Ohm
     - under 0.3 mV at under 100 uA
   * - VSENSE
     - 18 Ohm
     - 0.09 mV at the divider's 5 uA

The VOUT strap lies inside the loop, since the divider senses VOUT at the pin. The VIN strap takes 2 mV of the gate headroom at 10 mA. Neither is in the extraction. Only the loop and headroom benches carry them, as the hand estimates in the generated nagel_wires.

``signoff run signoff/nagel_ldo.toml`` passes DRC, LVS, extraction and the LEF check, and runs row top_function on the extracted regulator with the trim at code 16.

.. list-table::
   :header-rows: 1

   * - Corner
     - VOUT error (%)
     - Limit (%)
   * - typical
     - 0.0063
     - at most 3
   * - slow_cold
     - 0.022
     - at most 3
   * - slow_hot
     - 0.017
     - at most 3
   * - fast
     - 0.049
     - at most 3

.. image:: nagel_core.png

.. image:: nagel_pass.png

.. image:: nagel_ldo.png
