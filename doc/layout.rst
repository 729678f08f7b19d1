Layout
======

NAGEL is drawn as two cells, the core and the pass array, each from one Magic Tcl script that places the kit's device generators and draws its own wires. ``make layout`` writes both GDS files into ``build/gds``, and ``make layout-png`` draws the two pictures below from them. Nothing drawn is committed except those pictures.

Core
----

``layout/nagel_core.tcl`` draws nagel_core, 126.2 um by 121.5 um (15,338 um2). Its devices sit in six rows, from the top: PMOS bias and release mirrors, PMOS amplifier (folding sources, cascodes, injectors, start-up hold), the long PMOS of the hold reset alone, NMOS amplifier (input pair, mirror, tail, bleed cascode, hold reset), NMOS detector (detector pair, tails, release and boost diodes, overshoot sink), and NMOS bias. The three PMOS rows share one n-well. Every device keeps its own tap ring. The circuits use li, metal1 and metal2 only, so the MIM arrays lie over them: Cc (4 by 2 units) at the top, Cf (4 by 1) in the middle and the start-up capacitor (one unit) at the bottom left. The divider runs down the west side.

Matching is drawn as the plan asks.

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
   * - Cc and Cf
     - MIM arrays, top plates on GATE and FB

Pass array
----------

``layout/nagel_pass.tcl`` draws nagel_pass, 125.0 um by 27.0 um (3,375 um2): one row of 251 fingers of 10 um by 0.18 um in one n-well with an n-tap ring to VIN. The sense finger sits in the middle of the row between the two halves of 125 fingers, with a dummy gate on GATE beside it, so it sees the same poly on both sides as every other finger. GATE runs on metal1 along the top and the bottom of the row.

The VIN strap runs along the north edge and the VOUT strap along the south edge, each 6 um of metal2, metal3 and metal4 stacked. Extraction is capacitance only, so their resistance is estimated by hand. At the kit's nominal sheet resistances a strap is 0.41 Ohm from its west end to the far finger (0.48 Ohm at the high-resistance corner). With the 10 mA spread along it, the far finger loses 2.1 mV on each strap. Each finger's metal2 column adds about 2.4 Ohm, and each strip's diffusion contacts about 20 Ohm, 1.6 mV at its 80 uA. These resistances are in ``spice/nagel_wires.spice`` as 0.2 Ohm on VIN and on VOUT, the strap with its current spread along it.

Ports
-----

Both cells have their ports labelled on metal in their top cell. Coordinates are from each cell's lower left corner.

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Edge
     - Place (um)
     - Layer
   * - nagel_core
     - VREF, IBIAS
     - west
     - y 89.8, 88.8
     - metal2
   * - nagel_core
     - GATE, VOUT, ADPT, VSENSE, VIN, VSS
     - east
     - y 87.8, 86.8, 85.8, 84.8, 83.8, 82.8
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

Plan of the top
---------------

The regulator top, which is not drawn yet, places the pass array east of the core with its west edge facing the core's east edge, and its GATE pin level with the core's GATE pin. GATE and SENSE then cross the gap on short metal2 wires. The regulator's VIN pin sits at the east end of the pass array's VIN strap and its VOUT pin at the east end of the VOUT strap, so the 10 mA runs from the VIN pin along the north strap, through the fingers, and along the south strap to the VOUT pin. The core takes VIN from the west end of the north strap and VOUT from the west end of the south strap, both carrying less than 100 uA. VSENSE runs back from the VOUT pin to the core on its own thin wire, so the divider senses VOUT at the pin. Until the top is drawn these wires are the estimates in ``spice/nagel_wires.spice``.

.. image:: nagel_core.png

.. image:: nagel_pass.png
