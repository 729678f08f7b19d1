NAGEL datasheet
===============

NAGEL is a capacitor-less 1.2 V low-dropout regulator for a digital domain on SKY130. It delivers 10 uA to 10 mA from a 1.5 V to 1.98 V input, from -40 C to 125 C, and it needs no capacitor on VOUT beyond the domain's own 200 pF. A pfet_01v8 common-source pass device is driven by an NMOS-input folded-cascode error amplifier. The loop is compensated by two capacitors together. A Miller capacitor Cc runs from the amplifier output GATE to VOUT, and a feedback capacitor Cf lies across the upper divider resistor R1. Cc splits the poles of the amplifier output and VOUT, and Cf adds a zero in the feedback path that recovers phase near the crossover.

You supply VIN, a 0.9 V reference on VREF and a 2 uA bias current into IBIAS, and you drive EN. PG tells you when VOUT is good, so it can hold the digital domain in reset. The divider R1 and R2 sets VOUT to VREF (1 + R1/R2), which is 1.2 V with the drawn ratio of 2 to 6 units. TRIM0 to TRIM4 move VOUT in steps of about 0.2 %, and code 16 is the untrimmed setting.

EN low powers the regulator down. It then draws under 1 uA from VIN at typical and discharges VOUT to VSS through an NMOS that sinks 0.44 mA at 1.2 V at typical. The regulator also stays powered down while VIN is below its under-voltage threshold and while IBIAS is absent.

Pins
----

The pins are those of the cell nagel_ldo, 386.34 um by 244.83 um. Coordinates are from the cell's lower left corner, as in its LEF abstract.

.. list-table::
   :header-rows: 1
   :widths: 10 45 15 15 15

   * - Pin
     - Function
     - Edge
     - Place (um)
     - Layer
   * - VIN
     - Supply input, 1.5 V to 1.98 V, and the source of the pass device
     - east
     - y 208.21 to 216.21
     - metal4
   * - VSS
     - Ground, and the substrate ring around the pass array
     - east
     - y 185.46 to 186.46
     - metal2
   * - VREF
     - Reference input, 0.9 V
     - west
     - y 201.56 to 201.86
     - metal2
   * - IBIAS
     - Bias current input, 2 uA flowing into the pin
     - west
     - y 200.56 to 200.86
     - metal2
   * - EN
     - Enable input compared with VREF, high for on. An open EN is held low. Tie it to VIN only as the sequencing rule below allows.
     - west
     - y 199.56 to 199.86
     - metal2
   * - TRIM0
     - Trim input bit 0, the least significant, a static CMOS level referred to VIN
     - west
     - y 198.56 to 198.86
     - metal2
   * - TRIM1
     - Trim input bit 1, a static CMOS level referred to VIN
     - west
     - y 197.56 to 197.86
     - metal2
   * - TRIM2
     - Trim input bit 2, a static CMOS level referred to VIN
     - west
     - y 196.56 to 196.86
     - metal2
   * - TRIM3
     - Trim input bit 3, a static CMOS level referred to VIN
     - west
     - y 195.56 to 195.86
     - metal2
   * - TRIM4
     - Trim input bit 4, the most significant, a static CMOS level referred to VIN
     - west
     - y 194.56 to 194.86
     - metal2
   * - VOUT
     - Regulated output, 1.2 V. The divider senses VOUT at this pin.
     - east
     - y 187.21 to 195.21
     - metal4
   * - PG
     - Power-good output, at VOUT's level while VOUT is good and low otherwise
     - west
     - y 193.56 to 193.86
     - metal2

EN is compared with VREF by a comparator on a quarter-unit tail from IBIAS, with about 50 mV of hysteresis, so 1.2 V logic and VIN logic both drive it. EN reaches only gates and a pull-down of a quarter unit, about 0.45 uA while EN is high, so no level of EN draws crowbar current and an open EN reads low. The levels in volts come from bench en_level and the fractions of VIN from bench enable of ``signoff run signoff/nagel.toml``, both on the schematic of nagel_enable alone at the four corners.

.. begin en levels, written by scripts/datasheet.py

.. list-table::
   :header-rows: 1
   :widths: 35 25 40

   * - EN figure
     - Over the four corners
     - Note
   * - Rising threshold
     - 0.908 to 0.92 V
     - with VIN at 1.5 V and 1.98 V, bench en_level
   * - Falling threshold
     - 0.847 to 0.864 V
     - with VIN at 1.5 V and 1.98 V, bench en_level
   * - Rising threshold as a fraction of VIN
     - 0.48 to 0.628 VIN
     - row en_high_level, bench enable
   * - Falling threshold as a fraction of VIN
     - 0.416 to 0.563 VIN
     - row en_low_level, bench enable
   * - Turn-on delay
     - 164 to 288 ns
     - EN's rising crossing of VIN/2 to PD's falling crossing, bench enable
   * - Power-down delay
     - 88.8 to 115 ns
     - EN's falling crossing of VIN/2 to PD's rising crossing, bench enable
   * - Supply current with EN at 1.2 V, less that with EN at VIN
     - -0.481 to -0.472 uA
     - row iq_en_logic, no load, extracted regulator

Written by ``scripts/datasheet.py`` from ``signoff run signoff/nagel.toml`` (verdict OPEN).

.. end en levels

Power-good
----------

PG is high, at VOUT's level, while VOUT has passed its rising threshold and the filter's delay has run. It is pulled low from the VIN side, sinking 10 uA at under 0.1 V from VIN 0.9 V up, while VOUT is below its falling threshold for longer than the filter's delay, in power-down, under the lockout and while IBIAS is absent. A PMOS and an NMOS from VOUT pull PG up, so PG also follows VOUT down when VOUT collapses. The comparator fills and empties a 1.5 pF capacitor with its tail current, about 0.45 uA, and an empty capacitor means not good, so PG waits for the filter on both edges and starts low after every power-up and wake-up. A load step within the specification, which dips VOUT below the falling threshold for about a microsecond, leaves PG high.

Every threshold of the regulator is a ratio to VREF. The loop holds VOUT at 4/3 VREF at code 16, and PG compares VOUT with the same VREF, so the thresholds below are fractions of 4/3 VREF. The trim is not in PG's path, so a reference error that the trim removes shifts PG's thresholds by the same fraction against the trimmed VOUT. The figures come from bench pgood, on the schematic of nagel_pgood alone with VOUT driven through 10 Ohm, and from benches step, startup, wake, pg_off and pg_fade on the extracted regulator.

.. begin pg levels, written by scripts/datasheet.py

.. list-table::
   :header-rows: 1
   :widths: 35 25 40

   * - PG figure
     - Over the four corners
     - Note
   * - Rising threshold
     - 0.943 to 0.949 of 4/3 VREF
     - VOUT ramping up at 0.25 V/ms, row pg_rising
   * - Rising threshold, 40 mismatch samples at slow_cold
     - 0.946 to 0.953 of 4/3 VREF
     - row pg_rising_mc
   * - Falling threshold
     - 0.919 to 0.927 of 4/3 VREF
     - VOUT ramping down at 0.25 V/ms, row pg_falling
   * - Falling threshold, 40 mismatch samples at fast
     - 0.917 to 0.923 of 4/3 VREF
     - row pg_falling_mc
   * - Hysteresis
     - 26.9 to 28.3 mV
     - in VOUT, row pg_hysteresis
   * - Delay to low
     - 3.97 to 4.21 us
     - VOUT stepped from 1.2 V to 1.0 V in 1 us, to PG at 0.1 V, row pg_filter_low
   * - Delay to high
     - 2.11 to 3.23 us
     - VOUT passing 1.110 V to PG crossing VOUT/2, on 1 us and 100 us VIN ramps and on EN's wake-up
   * - Lowest PG through the load step
     - 1.04 to 1.16 V
     - 10 uA to 10 mA and back with 1 us edges, row pg_step
   * - PG while off, sinking 10 uA
     - 0.0257 to 0.0401 V
     - EN low, VIN held at 1.2 V, or IBIAS absent, row pg_off
   * - Supply current at typical
     - 1.76 uA
     - divider from VOUT and tail from VIN, bench pgood_filter

Written by ``scripts/datasheet.py`` from ``signoff run signoff/nagel.toml`` (verdict OPEN).

.. end pg levels

Sequencing
----------

Every threshold of the regulator is a ratio to VREF, so with VREF ramping together with VIN the regulator would regulate VOUT at 4/3 of a VREF that is still rising, and PG would report good at a VOUT of 0.8 V. Drive EN high only after VREF has settled. You may tie EN to VIN only where VREF settles before VIN reaches the lockout's rising threshold, about 1.41 V. The benches of the PG rows hold VREF at 0.9 V from the start. Rows startup and startup_mc ramp VREF and IBIAS with VIN. With VREF settled first, as this section asks, the lockout releases later in the ramp and start-up takes longer than those rows give.

Absolute maximum ratings
------------------------

These limits come from the operating range, the kit's 1.8 V devices and the pass array's body diode. They were not run as rows.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Quantity
     - Limit
     - Note
   * - VIN
     - 1.98 V
     - The top of the operating range. The kit gives its 1.8 V devices' models as valid up to 1.95 V across any two terminals, and the devices that span VIN and VSS see all of VIN, so figures at VIN 1.98 V lie just outside that range.
   * - EN, TRIM0 to TRIM4, VREF
     - VSS to VIN
     - Each reaches only gates, or a pull-down in the case of EN.
   * - VOUT above VIN
     - 0 V
     - VOUT held at 1.2 V through 1 Ohm with VIN shorted to VSS draws 103 mA at typical and 158 mA at fast back through the pass array's drain to n-well diode, and with VIN open VOUT powers VIN to 0.83 V to 1.05 V. The domain's own 200 pF alone is harmless. Do not connect VOUT to another supply that can stay up while VIN falls.
   * - Current into VOUT in power-down
     - 0.44 mA at 1.2 V, typical
     - The discharge NMOS pulls VOUT to VSS whenever PD is asserted, so an external rail on VOUT sees it as a load.

The regulator wakes up on EN, on VIN rising past the under-voltage threshold, or on IBIAS returning. Each wake-up repeats the start-up sequence, because power-down empties the start-up hold's capacitor. IBIAS may arrive before or after VIN.

Block diagram
-------------

::

                                                             ┌──────── Cc ──────────┐
              ┌────────────┐               ┌────────────┐    │   ┌─────────────┐    │
   IBIAS ──┬─►│ nagel_bias ├──────────────►│  nagel_ea  ├────┴──►│ nagel_pass  ├────┴───► VOUT
           │  └──┬───▲───▲─┘ BP BPC BNC BN └─┬─▲┬───┬─┬─┘ GATE   └──────┬──────┘    │
           │     │   │   │      REL          │ ││FB │ │ ADPT            │ SENSE     │
           │     │   │   └───────────────────┘ ││   │ └─────────────────┘           │
           │     │   │ PD PDB            PDB   ││   │                               │
           │     │   ├─────────────────────────┘│   │                               │
           │     │  ┌┴─────────────┐      VREF ─┘   │                               │
   EN ─────┼─────┼─►│ nagel_enable │         ┌──────┴───────┐                       │
           └─────┼─►│ EN, UVLO and ├── PDB ─►│nagel_divider │◄──────── VSENSE ──────┤
   VREF ─────────┼─►│ bias sense   │         │ R1 ‖ Cf, R2  │                       │
                 │  └──────────────┘         │ nagel_trim   │                       │
   TRIM0..4 ─────┼──────────────────────────►│ string, tree │                       │
                 │                           └──────────────┘                       │
                 └── bleed, sink and discharge on VOUT ─────────────────────────────┘

VIN and VSS reach every block and are not drawn. A 50 uA bleed keeps the light-load output pole high, and a 1:250 sense finger of the pass array feeds adaptive bias into the amplifier. A large-error detector in the amplifier releases the gate and sinks VOUT through REL on overshoot, and it pulls the gate down on undershoot. nagel_enable asserts PD, and lowers its complement PDB, while EN is low, while VIN is under its threshold, or while the leg that it mirrors from IBIAS carries no current. The divider's R1 ends at TOP and R2 begins at BOT, and nagel_trim's switch tree connects the tap of its fine string that TRIM0 to TRIM4 pick to FB. nagel_enable, nagel_bias, nagel_ea, nagel_divider and nagel_trim are drawn together as the cell nagel_core, and the pass array as the cell nagel_pass.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Condition
     - Range
     - Note
   * - VIN
     - 1.5 V to 1.98 V
     - The benches supply it through 1 Ohm.
   * - Load current
     - 10 uA to 10 mA
     - Load steps are judged with 1 us edges.
   * - Load capacitance
     - 200 pF
     - The domain's own on-die capacitance. No off-chip capacitor is needed.
   * - Temperature
     - -40 C to 125 C
     -
   * - VREF
     - 0.9 V
     - The benches drive it through 10 kOhm, and that resistor's noise is included in the noise figures.
   * - IBIAS
     - 1.4 uA to 2.6 uA
     - 2 uA within 30 % either way. Below 2 uA the current limit's threshold falls with IBIAS. At 1.4 uA with fast transistors, at VIN 1.5 V or at -40 C, the limit cuts into the 10 mA load and VOUT falls more than 3 % low, so at 1.4 uA the 10 mA rating holds only at the four corners below. The benches draw it from VIN, with 100 MOhm across the source, and run 2 uA unless a row sets 1.4 uA or 2.6 uA.
   * - PG load
     - 1 pF, and up to 10 uA sunk while low
     - The benches load PG with 1 pF.
   * - EN
     - 0 V to VIN
     - The benches tie it to VIN through 1 kOhm, or drive it through 1 kOhm with 10 ns edges.

Every row is judged at the four corners below, unless the row names fewer.

.. begin corners, written by scripts/datasheet.py

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VIN (V)
     - Temperature (C)
     - Resistors and capacitors
   * - typical
     - tt
     - 1.8
     - 27
     - typical
   * - slow_cold
     - ss
     - 1.5
     - -40
     - high
   * - slow_hot
     - ss
     - 1.5
     - 125
     - high
   * - fast
     - ff
     - 1.98
     - 125
     - low

Written by ``scripts/datasheet.py`` from ``signoff/nagel.limits.toml``.

.. end corners

Electrical characteristics
--------------------------

Min and Max are the least and greatest figures over every corner, mismatch sample and condition that the row runs. Typical is the figure at the typical corner without mismatch, the worst one where a row runs several conditions there. Every figure is in the unit of its limit. The From column names the netlist. An extracted netlist is Magic's capacitance extraction of the drawn cell. The wire resistance that extraction leaves out is estimated in doc/layout.rst.

.. begin characteristics, written by scripts/datasheet.py

.. list-table::
   :header-rows: 1
   :widths: 12 30 10 7 7 7 13 8 8

   * - Row
     - Conditions
     - Limit
     - Min
     - Typical
     - Max
     - From
     - Run
     - Status
   * - function_typical
     - Worst VOUT error from 1.2 V at 10 uA, 1 mA and 10 mA after power-up, typical corner
     - at most 3 %
     - 0.00675
     - 0.00675
     - 0.00675
     - extracted regulator
     - nagel.toml
     - met
   * - function
     - Worst VOUT error from 1.2 V at 10 uA, 1 mA and 10 mA after power-up
     - at most 3 %
     - 0.00675
     - 0.00675
     - 0.05108
     - extracted regulator
     - nagel.toml
     - met
   * - startup
     - Start of the 10 us VIN ramp until VOUT stays within 3% of 1.2 V, VREF and IBIAS ramping with VIN over the same 10 us, 10 uA load
     - at most 20 us
     - 9.881
     - 10.52
     - 13.06
     - extracted regulator
     - nagel.toml
     - met
   * - phase_margin_10u
     - Loop phase margin at 10 uA load
     - at least 45 deg
     - 55.9
     - 55.9
     - 61.1
     - extracted core and pass array, wiring from the extracted regulator
     - nagel.toml
     - met
   * - phase_margin_1m
     - Loop phase margin at 1 mA load
     - at least 45 deg
     - 86.24
     - 86.7
     - 88.2
     - extracted core and pass array, wiring from the extracted regulator
     - nagel.toml
     - met
   * - phase_margin_10m
     - Loop phase margin at 10 mA load
     - at least 45 deg
     - 85.72
     - 85.77
     - 87.02
     - extracted core and pass array, wiring from the extracted regulator
     - nagel.toml
     - met
   * - recovery_rise
     - Start of the rising load edge until VOUT stays within 12 mV of its final value
     - at most 2 us
     - 1.004
     - 1.012
     - 1.097
     - extracted regulator
     - nagel.toml
     - met
   * - recovery_fall
     - Start of the falling load edge until VOUT stays within 12 mV of its final value
     - at most 2 us
     - 1.407
     - 1.448
     - 1.597
     - extracted regulator
     - nagel.toml
     - met
   * - undershoot
     - Peak VOUT drop below its value before the rising load edge
     - at most 250 mV
     - 139
     - 157.3
     - 182.6
     - extracted regulator
     - nagel.toml
     - met
   * - overshoot
     - Peak VOUT rise above its value before the falling load edge
     - at most 250 mV
     - 54.3
     - 57.76
     - 77.48
     - extracted regulator
     - nagel.toml
     - met
   * - output_error_mc
     - Untrimmed VOUT error from 1.2 V at 10 mA, worst of 40 mismatch samples
     - at most 3 %
     - 0.01867
     -
     - 0.5017
     - extracted regulator
     - nagel.toml
     - met
   * - psrr_1k
     - PSRR at 1 kHz, 1 mA load
     - at least 40 dB
     - 52.87
     - 56.31
     - 56.31
     - extracted regulator
     - nagel.toml
     - met
   * - psrr_1m
     - PSRR at 1 MHz, 1 mA load
     - at least 20 dB
     - 0.3691
     - 1.197
     - 1.276
     - extracted regulator
     - nagel.toml
     - missed (stretch)
   * - quiescent_current
     - Current from VIN at no load, the 2 uA bias input included
     - at most 100 uA
     - 95.05
     - 95.05
     - 95.05
     - extracted regulator
     - nagel.toml
     - met
   * - output_noise
     - Output noise from 10 Hz to 100 kHz at 1 mA load
     - at most 60 uVrms
     - 29.23
     - 32.47
     - 39.81
     - extracted regulator
     - nagel.toml
     - met (stretch)
   * - model_dc_10u
     - Model DC output against the transistors at 10 uA load
     - at most 2 mV
     - 0.001356
     - 0.001356
     - 0.01681
     - model, against the extracted regulator
     - nagel.toml
     - met
   * - model_dc_1m
     - Model DC output against the transistors at 1 mA load
     - at most 2 mV
     - 0.0007454
     - 0.0007454
     - 0.02345
     - model, against the extracted regulator
     - nagel.toml
     - met
   * - model_dc_10m
     - Model DC output against the transistors at 10 mA load
     - at most 2 mV
     - 0.0324
     - 0.834
     - 0.834
     - model, against the extracted regulator
     - nagel.toml
     - met
   * - pass_drive
     - nagel_pass drain current at VIN 1.49 V, GATE 0.35 V and VOUT 1.2 V
     - at least 10.04 mA
     - 10.89
     -
     - 42.26
     - extracted pass array
     - nagel.toml
     - met
   * - ea_offset
     - nagel_ea with nagel_bias in unity gain through the pass gate, magnitude of v(FB) - v(REF)
     - at most 10 mV
     - 0.0016
     -
     - 4.974
     - schematic amplifier and bias, extracted pass array
     - nagel.toml
     - met
   * - rebound_rise
     - Peak VOUT rise above its value before the rising load edge, within that window
     - at most 250 mV
     - 0
     - 0
     - 0.000249
     - extracted regulator
     - nagel.toml
     - met
   * - dip_fall
     - Peak VOUT drop below its value before the falling load edge, within that window
     - at most 250 mV
     - 6.504
     - 9.085
     - 9.588
     - extracted regulator
     - nagel.toml
     - met
   * - release_sink
     - Overshoot sink current out of VOUT with VOUT held 100 mV above 1.2 V
     - at least 0.05 mA
     - 0.3075
     - 0.4151
     - 0.4151
     - extracted core
     - nagel.toml
     - met
   * - release_pullup
     - Current into GATE from the amplifier and its release pull-up with VOUT held 100 mV above 1.2 V
     - at least 10 uA
     - 22.72
     - 28.31
     - 28.31
     - extracted core
     - nagel.toml
     - met
   * - release_rest
     - Overshoot sink current out of VOUT at 1.2 V, above what flows at 1.17 V
     - at most 3 uA
     - 0.0285
     - 0.034
     - 0.0368
     - extracted core
     - nagel.toml
     - met
   * - recovery_fall_mc
     - Falling-edge recovery to within 12 mV, every one of 40 mismatch samples
     - at most 2 us
     - 1.272
     -
     - 1.942
     - extracted regulator
     - nagel.toml
     - met
   * - startup_mc
     - Start-up within 3% at 10 uA, VREF and IBIAS ramping with VIN over the same 10 us VIN ramp, every one of 40 mismatch samples
     - at most 20 us
     - 9.758
     -
     - 13.37
     - extracted regulator
     - nagel.toml
     - met
   * - pg_step
     - Lowest PG through the load step from 10 uA to 10 mA and back, 1 us edges, once PG has risen after power-up
     - at least 0.9 V
     - 1.036
     - 1.091
     - 1.159
     - extracted regulator
     - nagel.toml
     - met
   * - recovery_fall_partial
     - Falling-edge recovery to within 12 mV after steps from 10 uA to 0.15, 0.2, 0.3, 1, 2 and 3 mA
     - at most 2 us
     - 1.222
     - 1.752
     - 1.758
     - extracted regulator
     - nagel.toml
     - met
   * - startup_peak
     - Peak VOUT while VIN ramps to its corner value in 1 us or 100 us, with the reference present from the start or ramping with VIN, 10 uA load
     - at most 1.32 V
     - 1.2
     - 1.208
     - 1.21
     - extracted regulator
     - nagel.toml
     - met
   * - pg_startup
     - Highest PG from the start of a 1 us or 100 us VIN ramp, reference settled, until VOUT passes 1.110 V (0.925 of 4/3 VREF), 10 uA load
     - at most 0.1 V
     - 0.00342
     - 0.01664
     - 0.02132
     - extracted regulator
     - nagel.toml
     - met
   * - restart_peak
     - Peak VOUT when VIN, up for 30 us after a 1 us ramp, falls to 0 in 1 us, stays off 2 us and returns in 1 us, reference present, 10 uA load
     - at most 1.32 V
     - 1.2
     - 1.201
     - 1.202
     - extracted regulator
     - nagel.toml
     - met
   * - headroom_1m
     - Least drain-source voltage above saturation of the folding sources, injectors, cascodes and NMOS mirror at 1 mA load
     - at least 50 mV
     - 93.13
     - 120.3
     - 149.8
     - schematic amplifier, bias and divider, extracted pass array
     - nagel.toml
     - met
   * - headroom_10m
     - Least drain-source voltage above saturation of the folding sources, injectors, cascodes and NMOS mirror at 10 mA load
     - at least 50 mV
     - 61.63
     - 81.26
     - 100.4
     - schematic amplifier, bias and divider, extracted pass array
     - nagel.toml
     - met
   * - function_ibias
     - Worst VOUT error from 1.2 V at 10 uA, 1 mA and 10 mA after power-up, IBIAS at 1.4 uA and 2.6 uA
     - at most 3 %
     - 0.004417
     - 0.007667
     - 0.3744
     - extracted regulator
     - nagel.toml
     - met
   * - phase_margin_ibias
     - Loop phase margin at 10 uA load, IBIAS at 1.4 uA and 2.6 uA
     - at least 45 deg
     - 54.75
     - 54.75
     - 63.55
     - extracted core and pass array, wiring from the extracted regulator
     - nagel.toml
     - met
   * - wake_up
     - EN crossing VIN/2 until VOUT stays within 12 mV of its final value, 10 uA (load_ohms 0) and 120 Ohm loads
     - at most 10 us
     - 5.067
     - 6.032
     - 6.576
     - extracted regulator
     - nagel.toml
     - met
   * - wake_peak
     - Peak VOUT after EN rises, 10 uA (load_ohms 0) and 120 Ohm loads
     - at most 1.32 V
     - 1.2
     - 1.201
     - 1.202
     - extracted regulator
     - nagel.toml
     - met
   * - pg_wake
     - Highest PG from EN's rise until VOUT passes 1.110 V (0.925 of 4/3 VREF), 10 uA (load_ohms 0) and 120 Ohm loads
     - at most 0.1 V
     - 5.295e-05
     - 7.496e-05
     - 0.0001132
     - extracted regulator
     - nagel.toml
     - met
   * - off_current_typical
     - Current into the VIN pin with EN low, 100 to 105 us after power-up, the IBIAS input excluded, 10 uA load
     - at most 1 uA
     - 0.4597
     - 0.4597
     - 0.4597
     - extracted regulator
     - nagel.toml
     - met
   * - off_current
     - Current into the VIN pin with EN low, 100 to 105 us after power-up, the IBIAS input excluded, 10 uA load
     - at most 10 uA
     - 0.4551
     - 0.4597
     - 3.647
     - extracted regulator
     - nagel.toml
     - met
   * - off_vout
     - VOUT 20 us after EN falls from regulation, 120 kOhm load
     - at most 50 mV
     - 0.0002417
     - 0.0009316
     - 3.939
     - extracted regulator
     - nagel.toml
     - met
   * - en_glitch
     - Peak VOUT when EN falls from regulation for 100 ns, 1 us or 10 us and returns, 10 uA (load_ohms 0) and 120 Ohm loads
     - at most 1.32 V
     - 1.2
     - 1.201
     - 1.202
     - extracted regulator
     - nagel.toml
     - met
   * - en_glitch_return
     - EN's return crossing VIN/2 until VOUT stays within 12 mV of its final value, after EN low for 100 ns, 1 us or 10 us
     - at most 12 us
     - 0
     - 6.004
     - 6.541
     - extracted regulator
     - nagel.toml
     - met
   * - uvlo_rising
     - VIN at which PD releases on a 100 us ramp from 1.1 V to 1.5 V
     - at most 1.49 V
     - 1.408
     - 1.411
     - 1.415
     - extracted regulator
     - nagel.toml
     - met
   * - uvlo_rising_mc
     - VIN at which PD releases on a 100 us ramp from 1.1 V to 1.5 V, every one of 40 mismatch samples
     - at most 1.49 V
     - 1.4
     -
     - 1.426
     - extracted regulator
     - nagel.toml
     - met
   * - uvlo_falling
     - VIN at which PD asserts on a 100 us ramp from 1.5 V to 1.1 V
     - at least 1.1 V
     - 1.306
     - 1.311
     - 1.315
     - extracted regulator
     - nagel.toml
     - met
   * - en_high_level
     - EN rising threshold as a fraction of VIN, on the schematic of nagel_enable, so that a CMOS driver on VIN turns the regulator on
     - at most 0.7 VIN
     - 0.4798
     - 0.5229
     - 0.6278
     - schematic enable block
     - nagel.toml
     - met
   * - en_low_level
     - EN falling threshold as a fraction of VIN, on the schematic of nagel_enable, so that a CMOS driver on VIN turns the regulator off
     - at least 0.3 VIN
     - 0.4158
     - 0.4639
     - 0.563
     - schematic enable block
     - nagel.toml
     - met
   * - en_high_volts
     - EN rising threshold in volts with VIN at 1.5 V and 1.98 V, on the schematic of nagel_enable, so that 1.2 V logic turns the regulator on
     - at most 1.0 V
     - 0.908
     - 0.9134
     - 0.9196
     - schematic enable block
     - nagel.toml
     - met
   * - en_window_off
     - Largest VOUT magnitude while EN rises and VIN is held at 1.25 V or 1.35 V, below the rising threshold, 10 uA load
     - at most 50 mV
     - 11.96
     - 17.05
     - 25.08
     - extracted regulator
     - nagel.toml
     - met
   * - en_window_release
     - VOUT once VIN rises past the window after such a hold
     - at least 1.188 and at most 1.212 V
     - 1.2
     - 1.2
     - 1.2
     - extracted regulator
     - nagel.toml
     - met
   * - brownout
     - Peak VOUT when VIN dips to 0.8 V or 1.2 V for 10 us with 1 us edges and returns, 10 uA (load_ohms 0) and 120 Ohm loads
     - at most 1.32 V
     - 1.2
     - 1.201
     - 1.202
     - extracted regulator
     - nagel.toml
     - met
   * - bias_loss
     - Largest VOUT magnitude from 20 us to 60 us with IBIAS absent, EN high, 120 kOhm load
     - at most 50 mV
     - 0.0004349
     - 0.001123
     - 3.936
     - extracted regulator
     - nagel.toml
     - met
   * - bias_return
     - Peak VOUT when IBIAS returns in 1 us at 60 us, EN high, 120 kOhm load
     - at most 1.32 V
     - 1.2
     - 1.201
     - 1.202
     - extracted regulator
     - nagel.toml
     - met
   * - trimmed_error
     - Worst VOUT error from 1.2 V at 10 uA, 1 mA and 10 mA with the code found at 27 C, VIN 1.8 V and 1 mA, every one of 40 mismatch samples
     - at most 0.5 %
     - 0.03149
     -
     - 0.2905
     - extracted regulator
     - nagel.toml
     - met
   * - trim_step_min
     - Smallest of the 31 steps of VOUT between neighbouring codes at 1 mA, in % of VOUT at code 16, negative where a step goes the wrong way
     - at least 0.1 %
     - 0.1969
     - 0.1969
     - 0.1997
     - extracted regulator
     - nagel.toml
     - met
   * - trim_step_max
     - Largest of the 31 steps of VOUT between neighbouring codes at 1 mA, in % of VOUT at code 16
     - at most 0.3 %
     - 0.2233
     - 0.2233
     - 0.2269
     - extracted regulator
     - nagel.toml
     - met
   * - trim_low
     - VOUT at code 0 below VOUT at code 16, 1 mA, in % of VOUT at code 16
     - at least 3 %
     - 3.191
     - 3.25
     - 3.297
     - extracted regulator
     - nagel.toml
     - met
   * - trim_high
     - VOUT at code 31 above VOUT at code 16, 1 mA, in % of VOUT at code 16
     - at least 2.9 %
     - 3.189
     - 3.251
     - 3.302
     - extracted regulator
     - nagel.toml
     - met
   * - model_trimmed_10u
     - Model DC output against the extracted regulator at 10 uA load, both trimmed at 27 C, VIN 1.8 V and 1 mA
     - at most 2 mV
     - 0.001356
     - 0.001356
     - 0.01681
     - model, against the extracted regulator
     - nagel.toml
     - met
   * - model_trimmed_1m
     - Model DC output against the extracted regulator at 1 mA load, both trimmed at 27 C, VIN 1.8 V and 1 mA
     - at most 2 mV
     - 0.0007454
     - 0.0007454
     - 0.02345
     - model, against the extracted regulator
     - nagel.toml
     - met
   * - model_trimmed_10m
     - Model DC output against the extracted regulator at 10 mA load, both trimmed at 27 C, VIN 1.8 V and 1 mA
     - at most 2 mV
     - 0.0324
     - 0.834
     - 0.834
     - model, against the extracted regulator
     - nagel.toml
     - met
   * - model_trimmed_worst
     - Model's worst trimmed error over 40 mismatch samples of its block runs and the three loads, half a step included, beside row trimmed_error
     - at most 0.5 %
     - 0.3369
     - 0.3475
     - 0.376
     - model, from block runs
     - nagel.toml
     - met
   * - phase_margin_trim_10u
     - Phase margin at 10 uA load with the trim at codes 0 and 31, the lower of the two breaks
     - at least 45 deg
     - 55.5
     - 55.5
     - 61.39
     - extracted core and pass array, wiring from the extracted regulator
     - nagel.toml
     - met
   * - phase_margin_trim_1m
     - Phase margin at 1 mA load with the trim at codes 0 and 31, the lower of the two breaks
     - at least 45 deg
     - 85.45
     - 86.06
     - 88.85
     - extracted core and pass array, wiring from the extracted regulator
     - nagel.toml
     - met
   * - phase_margin_trim_10m
     - Phase margin at 10 mA load with the trim at codes 0 and 31, the lower of the two breaks
     - at least 45 deg
     - 85.48
     - 85.61
     - 87.37
     - extracted core and pass array, wiring from the extracted regulator
     - nagel.toml
     - met
   * - release_sink_trim
     - Overshoot sink current out of VOUT with VOUT held at 1.3 V times the code's nominal output over 1.2 V, trim at codes 0 and 31
     - at least 0.05 mA
     - 0.3053
     - 0.4137
     - 0.4166
     - extracted core
     - nagel.toml
     - met
   * - release_pullup_trim
     - Current into GATE from the amplifier and its release pull-up with VOUT held at 1.3 V times the code's nominal output over 1.2 V, trim at codes 0 and 31
     - at least 10 uA
     - 22.65
     - 28.31
     - 28.31
     - extracted core
     - nagel.toml
     - met
   * - release_rest_trim
     - Overshoot sink current out of VOUT at the code's nominal output, above what flows 2.5 % below it, trim at codes 0 and 31
     - at most 3 uA
     - 0.0275
     - 0.0351
     - 0.046
     - extracted core
     - nagel.toml
     - met
   * - short_current
     - Current into the VIN pin, the IBIAS input excluded, over the last 5 us of a 1 Ohm short from VOUT to VSS held 50 us, printed only once settled
     - at most 40 mA
     - 28.22
     - 30.73
     - 33.19
     - extracted regulator
     - nagel.toml
     - met
   * - short_return
     - Removal of the 1 Ohm short until VOUT stays within 12 mV of its final value, 10 uA load
     - at most 20 us
     - 1.195
     - 1.195
     - 2.372
     - extracted regulator
     - nagel.toml
     - met
   * - short_return_peak
     - Peak VOUT after the 1 Ohm short is removed, 10 uA load
     - at most 1.32 V
     - 1.2
     - 1.201
     - 1.228
     - extracted regulator
     - nagel.toml
     - met
   * - short_return_trim
     - Removal of the 1 Ohm short until VOUT stays within 12 mV of its final value, trim at code 31
     - at most 20 us
     - 1.646
     - 2.059
     - 3.033
     - extracted regulator
     - nagel.toml
     - met
   * - short_return_peak_trim
     - Peak VOUT after the 1 Ohm short is removed, trim at code 31, the highest output
     - at most 1.32 V
     - 1.239
     - 1.24
     - 1.24
     - extracted regulator
     - nagel.toml
     - met
   * - overload_return
     - Release of the 40 Ohm and the 18 Ohm load until VOUT stays within 12 mV of its value before the faults, the later of the two, 10 uA load
     - at most 20 us
     - 1.396
     - 1.478
     - 2.011
     - extracted regulator
     - nagel.toml
     - met
   * - overload_return_peak
     - Peak VOUT after the 40 Ohm and the 18 Ohm load are released, the higher of the two, 10 uA load
     - at most 1.32 V
     - 1.283
     - 1.324
     - 1.368
     - extracted regulator
     - nagel.toml
     - missed, pending
   * - overload
     - Peak-to-peak VOUT over the last 10 us of an 80 Ohm load held 50 us, about 15 mA
     - at most 10 mV
     - 0
     - 0
     - 0
     - extracted regulator
     - nagel.toml
     - met
   * - overload_deep
     - Peak-to-peak VOUT over the last 10 us of a 40 Ohm load held 50 us, about 30 mA, where the limit holds the current at every corner
     - at most 10 mV
     - 0
     - 0
     - 0
     - extracted regulator
     - nagel.toml
     - met
   * - limit_quiet
     - VOUT with 120 Ohm (10 mA at 1.2 V) against VOUT at 10 uA, in % of the 10 uA value
     - at most 0.1 %
     - 0.006417
     - 0.006417
     - 0.02725
     - extracted regulator
     - nagel.toml
     - met
   * - limit_quiet_mc
     - VOUT with 120 Ohm against VOUT at 10 uA, every one of 40 mismatch samples
     - at most 0.1 %
     - 0.0006678
     -
     - 0.3484
     - extracted regulator
     - nagel.toml
     - missed, pending
   * - limit_onset
     - Load current where VOUT first falls 1% under its 10 uA value, on a 200 us ramp of the load conductance from 10 mA to 40 mA at 1.2 V
     - at least 12 mA
     - 15.27
     - 16.39
     - 16.63
     - extracted regulator
     - nagel.toml
     - met
   * - limit_onset_mc
     - Load current where VOUT first falls 1% under its 10 uA value, every one of 40 mismatch samples
     - at least 12 mA
     - 14.17
     -
     - 18.52
     - extracted regulator
     - nagel.toml
     - met
   * - limit_onset_trim
     - Load current where VOUT first falls 1% under its 10 uA value, trim at code 31, where the array needs most gate drive
     - at least 12 mA
     - 14.9
     - 16.06
     - 16.14
     - extracted regulator
     - nagel.toml
     - met
   * - en_open
     - Largest VOUT magnitude with EN connected only to 1 pF, on a 1 us and a 100 us VIN ramp, 120 kOhm load
     - at most 50 mV
     - 30.08
     - 83.54
     - 188.9
     - extracted regulator
     - nagel.toml
     - missed, pending
   * - en_open_current
     - Current into the VIN pin with EN open, the IBIAS input excluded, 95 to 100 us after the end of a 100 us ramp
     - at most 1 uA
     - 0.4588
     - 0.4588
     - 0.4588
     - extracted regulator
     - nagel.toml
     - met
   * - iq_en_logic
     - Supply current with EN at 1.2 V through 1 kOhm, less that with EN at VIN, no load
     - at most 1 uA
     - -0.4805
     - -0.4755
     - -0.472
     - extracted regulator
     - nagel.toml
     - met
   * - pg_off
     - Highest PG sinking 10 uA from VIN 0.9 V up, with EN low, with VIN held at 1.2 V and with IBIAS absent
     - at most 0.1 V
     - 0.02571
     - 0.02795
     - 0.04012
     - extracted regulator
     - nagel.toml
     - met
   * - pg_bias_fade
     - Longest time with PG above 0.6 V while VOUT is more than 3 % from 1.2 V, IBIAS fading from 2 uA to 0 over 1 ms and returning over 1 ms, 120 kOhm load
     - at most 20 us
     - 0
     - 0
     - 0.2
     - extracted regulator
     - nagel.toml
     - met
   * - pg_bias_fade_peak
     - Peak VOUT through the same fade and return of IBIAS
     - at most 1.32 V
     - 1.201
     - 1.201
     - 1.222
     - extracted regulator
     - nagel.toml
     - met
   * - pg_rising
     - VOUT at which PG rises past VOUT/2 on a 1 ms ramp of VOUT from 1.0 V to 1.25 V
     - at least 0.925 and at most 0.967 4/3 VREF
     - 0.9428
     - 0.9456
     - 0.9489
     - extracted regulator
     - nagel.toml
     - met
   * - pg_falling
     - VOUT at which PG falls past VOUT/2 on a 1 ms ramp of VOUT from 1.25 V to 1.0 V
     - at least 0.9 4/3 VREF
     - 0.9193
     - 0.9226
     - 0.9265
     - extracted regulator
     - nagel.toml
     - met
   * - pg_hysteresis
     - VOUT at the rising threshold less VOUT at the falling threshold
     - at least 10 mV
     - 26.92
     - 27.79
     - 28.27
     - extracted regulator
     - nagel.toml
     - met
   * - pg_filter_low
     - Start of a 1 us step of VOUT from 1.2 V to 1.0 V until PG is at most 0.1 V
     - at most 20 us
     - 3.969
     - 4.135
     - 4.211
     - extracted regulator
     - nagel.toml
     - met
   * - pg_filter_hold
     - PG 2 us after the end of that step, so that a short dip of VOUT does not reach PG
     - at least 0.9 V
     - 1
     - 1
     - 1.037
     - extracted regulator
     - nagel.toml
     - met
   * - pg_sink
     - Highest PG sinking 10 uA in power-down with VOUT at 0 V, while VIN rises from 0.9 V to the corner's value
     - at most 0.1 V
     - 0.02549
     - 0.02771
     - 0.03988
     - extracted regulator
     - nagel.toml
     - met
   * - pg_collapse
     - Highest PG above VOUT from 1 us after VOUT falls from 1.2 V to 0 V in 1 us, so that PG is low whenever VOUT is
     - at most 0.1 V
     - 6.955e-05
     - 0.0001078
     - 0.0001331
     - extracted regulator
     - nagel.toml
     - met
   * - pg_rising_mc
     - VOUT at which PG rises past VOUT/2 on the 1 ms ramp, every one of 40 mismatch samples
     - at least 0.925 and at most 0.967 4/3 VREF
     - 0.9462
     -
     - 0.9531
     - extracted regulator
     - nagel.toml
     - met
   * - pg_falling_mc
     - VOUT at which PG falls past VOUT/2 on the 1 ms ramp, every one of 40 mismatch samples
     - at least 0.9 4/3 VREF
     - 0.9168
     -
     - 0.9232
     - extracted regulator
     - nagel.toml
     - met
   * - top_function
     - Worst VOUT error from 1.2 V at 10 uA, 1 mA and 10 mA after power-up, with the whole regulator drawn and extracted
     - at most 3 %
     - 0.00675
     - 0.00675
     - 0.05108
     - extracted regulator
     - nagel_ldo.toml
     - met
   * - core_function
     - Worst VOUT error from 1.2 V at 10 uA, 1 mA and 10 mA after power-up, with nagel_core drawn and extracted
     - at most 3 %
     - 0.01033
     - 0.02233
     - 0.03375
     - extracted core, schematic pass array
     - nagel_core.toml
     - met
   * - pass_drive
     - Drain current of the drawn and extracted nagel_pass at VIN 1.49 V, GATE 0.35 V and VOUT 1.2 V
     - at least 10.04 mA
     - 10.89
     -
     - 42.26
     - extracted pass array
     - nagel_pass.toml
     - met

Written by ``scripts/datasheet.py`` from ``signoff run signoff/nagel.toml`` (verdict OPEN), ``signoff run signoff/nagel_ldo.toml`` (verdict PASS), ``signoff run signoff/nagel_core.toml`` (verdict PASS), ``signoff run signoff/nagel_pass.toml`` (verdict PASS).

.. end characteristics

Output trim
-----------

The trim moves the FB tap along a fine string of 64 equal res_high_po segments between R1 and R2. A binary tree of pfet_01v8_lvt switches, one level a bit, connects the tap that TRIM0 to TRIM4 pick to FB. The switches sit in an n-well tied to the top of the string, so they conduct at slow_cold where the tap is at 0.9 V. No divider current flows through a switch, since the tree carries only the gate current of the amplifier's inputs. Cf runs from VSENSE to FB, across R1, the string above the tap and the tree, so FB follows a fast VOUT edge whatever the code. TRIM0 to TRIM4 are static CMOS inputs referred to VIN, and TRIM0 is the least significant bit. Code 0 gives the lowest VOUT and code 31 the highest. Code 16 puts 48 of the 64 segments above R2, so VOUT is 4/3 VREF there whatever the segments' value.

You trim each part once, at 27 C, VIN 1.8 V and 1 mA of load, to the code whose VOUT is nearest 1.2 V, and hold that code over temperature, supply and load. The table gives VOUT at each code at typical and 1 mA, from bench trim_steps.

.. begin trim codes, written by scripts/datasheet.py

.. list-table::
   :header-rows: 1

   * - Code
     - TRIM4 to TRIM0
     - VOUT (V)
     - From code 16 (%)
   * - 0
     - 0 0 0 0 0
     - 1.16096
     - -3.249
   * - 1
     - 0 0 0 0 1
     - 1.16332
     - -3.053
   * - 2
     - 0 0 0 1 0
     - 1.16569
     - -2.855
   * - 3
     - 0 0 0 1 1
     - 1.16808
     - -2.656
   * - 4
     - 0 0 1 0 0
     - 1.17047
     - -2.457
   * - 5
     - 0 0 1 0 1
     - 1.17287
     - -2.257
   * - 6
     - 0 0 1 1 0
     - 1.17528
     - -2.056
   * - 7
     - 0 0 1 1 1
     - 1.17770
     - -1.854
   * - 8
     - 0 1 0 0 0
     - 1.18013
     - -1.652
   * - 9
     - 0 1 0 0 1
     - 1.18258
     - -1.448
   * - 10
     - 0 1 0 1 0
     - 1.18503
     - -1.243
   * - 11
     - 0 1 0 1 1
     - 1.18749
     - -1.038
   * - 12
     - 0 1 1 0 0
     - 1.18996
     - -0.833
   * - 13
     - 0 1 1 0 1
     - 1.19244
     - -0.626
   * - 14
     - 0 1 1 1 0
     - 1.19494
     - -0.418
   * - 15
     - 0 1 1 1 1
     - 1.19744
     - -0.209
   * - 16
     - 1 0 0 0 0
     - 1.19995
     - +0.000
   * - 17
     - 1 0 0 0 1
     - 1.20248
     - +0.211
   * - 18
     - 1 0 0 1 0
     - 1.20501
     - +0.422
   * - 19
     - 1 0 0 1 1
     - 1.20756
     - +0.634
   * - 20
     - 1 0 1 0 0
     - 1.21011
     - +0.847
   * - 21
     - 1 0 1 0 1
     - 1.21268
     - +1.061
   * - 22
     - 1 0 1 1 0
     - 1.21526
     - +1.276
   * - 23
     - 1 0 1 1 1
     - 1.21785
     - +1.492
   * - 24
     - 1 1 0 0 0
     - 1.22045
     - +1.708
   * - 25
     - 1 1 0 0 1
     - 1.22306
     - +1.926
   * - 26
     - 1 1 0 1 0
     - 1.22568
     - +2.144
   * - 27
     - 1 1 0 1 1
     - 1.22832
     - +2.364
   * - 28
     - 1 1 1 0 0
     - 1.23096
     - +2.584
   * - 29
     - 1 1 1 0 1
     - 1.23362
     - +2.806
   * - 30
     - 1 1 1 1 0
     - 1.23629
     - +3.028
   * - 31
     - 1 1 1 1 1
     - 1.23897
     - +3.252

Written by ``scripts/datasheet.py`` from ``signoff run signoff/nagel.toml`` (verdict OPEN).

.. end trim codes

Bench trimmed_error repeats the trim on each of 40 mismatch samples at every corner. It finds the code by bisection at 27 C, VIN 1.8 V and 1 mA, then judges the error at the corner's temperature and supply at 10 uA, 1 mA and 10 mA. The table sets the worst trimmed error of the 40 samples beside the worst untrimmed error of row output_error_mc, which runs at slow_cold only, and beside the model's trimmed budget. The model's budget adds the worst of its own 40 samples' load-dependent offset to a whole half step, so it bounds the error from above, and its samples are not the same parts as the bench's. The last column is the largest difference at the three loads between the model's trimmed VOUT and the extracted regulator's, both for the part without mismatch (rows model_trimmed_10u, model_trimmed_1m and model_trimmed_10m).

.. begin trimmed, written by scripts/datasheet.py

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed, row output_error_mc
     - Trimmed, row trimmed_error
     - Trimmed, model budget
     - Model against the trimmed regulator, nominal part (mV)
   * - typical
     -
     - 0.2821 %
     - 0.3475 %
     - 0.834
   * - slow_cold
     - 0.5017 %
     - 0.288 %
     - 0.376 %
     - 0.0324
   * - slow_hot
     -
     - 0.2747 %
     - 0.3601 %
     - 0.312
   * - fast
     -
     - 0.2905 %
     - 0.3369 %
     - 0.04451

Written by ``scripts/datasheet.py`` from ``signoff run signoff/nagel.toml`` (verdict OPEN).

.. end trimmed

.. figure:: trim.png

   VOUT against code at 1 mA, bench trim_steps on the extracted regulator at typical and slow_cold.

Current limit
-------------

The limit keeps a short on VOUT from destroying the pass array and its straps, which are drawn for 10 mA. The sense finger's current into ADPT is a copy of the array's, about 1:250. One more finger of the adaptive-bias diode's own size copies a quarter of it and compares that quarter with 20 PMOS bias units, 20 uA. Above that threshold, 80 uA of sense current, the excess flows in a PMOS diode, and 32 copies of the diode lift GATE from VIN, eight times the excess of the sense current. That gain outweighs the boost and the amplifier, which pull GATE down with about 100 uA while VOUT is collapsed, within about 12 uA of excess. Below the threshold the diode carries nothing, so the limit draws no current at rest and none at the rated load with IBIAS at 2 uA.

In a short, Cf would drag FB below VSS, where the trim tree cannot conduct, and FB would lag VOUT after the short's release. A clamp in the trim block, one nfet_01v8 from FB to TOP with its gate on VREF, holds FB at TOP while VOUT is below about 0.5 V. In regulation FB sits at VREF, so the clamp has no gate drive.

VOUT stays within 1 % of its 10 uA value up to 16.4 mA at typical and 15.3 mA at fast, and a 1 Ohm short draws at most 33.2 mA from VIN, at fast. The rows from short_current to limit_onset_trim in the table of characteristics give the figures at every corner, from benches short and limit on the extracted regulator. Bench short holds 80 Ohm, 40 Ohm, 18 Ohm and then 1 Ohm on VOUT for 50 us each, switched in 10 ns. Rows limit_quiet_mc and overload_return_peak are missed, and the table of unmet rows gives their reasons. After a 40 Ohm overload is released, VOUT overshoots to as much as 1.368 V at slow_hot before it settles within 2.1 us. Do not rely on the limit as a fuse. The array dissipates about 65 mW in a short at fast, and the limit holds it there for as long as the short lasts.

.. figure:: limit.png

   VOUT against load current on a ramp of the load conductance from 120 kOhm to a 1 Ohm short over 400 us, from ``make limit-curve`` on the extracted regulator at typical and fast. The dashed line is the rating, 10 mA, and the dotted line the 40 mA that the short may draw at most.

DC error budget
---------------

The Python model in ``model/nagel_model.py`` writes the output as VOUT = (VREF + Vos) / beta, where beta = R2 / (R1 + R2) is the divider ratio at the code in use and Vos the amplifier's input error. The model bench ``model/bench.py`` builds every term from block runs that hold no closed regulation loop, at each corner. The table names the run behind each quantity.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Quantity
     - Block run
   * - beta, R1, R2, trim step
     - Schematic divider and trim alone, VSENSE held at 1.2 V, foot switch on, at all 32 codes, at the corner's temperature and at 27 C.
   * - Gate, gm, gds and sense current at each load
     - Extracted pass array alone, VOUT held at 1.2 V, GATE searched for the load plus the divider's and the bias block's current, at the corner's VIN and at 1.8 V.
   * - Vos and gain at each load
     - Schematic amplifier and bias with PD and PDB from sources, VOUT and GATE held, ADPT fed by the pass array's sense finger at the load's gate, FB searched for zero output current. The gain is the ratio of the output current's slopes against FB and GATE.
   * - Random ratio and offset
     - The divider and amplifier runs on 40 mismatch samples, seeds 1 to 40.
   * - Cf
     - Capacitors between FB and VSENSE in the extracted core.

Its parameters are these.

.. begin model parameters, written by scripts/datasheet.py

.. list-table::
   :header-rows: 1

   * - Corner
     - beta
     - R1 (kOhm)
     - R2 (kOhm)
     - Cf (pF)
     - Vos at 10 uA (mV)
     - Vos at 1 mA (mV)
     - Vos at 10 mA (mV)
     - Gain at 10 uA (dB)
     - Gain at 1 mA (dB)
     - Gain at 10 mA (dB)
   * - typical
     - 0.7501
     - 66.12
     - 198.4
     - 5.897
     - 0.09736
     - 0.06498
     - 0.03982
     - 74.4
     - 75.16
     - 72.26
   * - slow_cold
     - 0.7501
     - 72.12
     - 216.4
     - 6.621
     - -0.001698
     - -0.03174
     - -0.1063
     - 75.29
     - 75.18
     - 71.23
   * - slow_hot
     - 0.7501
     - 78.52
     - 235.7
     - 6.621
     - 0.09966
     - 0.03642
     - -0.01022
     - 63.68
     - 72.6
     - 71.62
   * - fast
     - 0.7501
     - 60.63
     - 182
     - 5.212
     - 0.1905
     - -0.3327
     - -0.03101
     - 39.02
     - 66.6
     - 68.56

Written by ``scripts/datasheet.py`` from ``signoff run signoff/nagel.toml`` (verdict OPEN).

.. end model parameters

The budget splits VOUT into these terms, each in mV at VOUT.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Term
     - Meaning
   * - Ideal
     - VREF (1 + R1/R2) with the drawn ratio, 1.2 V.
   * - Ratio
     - VREF / beta less the ideal output, the divider's ratio away from its drawn 3/4.
   * - Offset
     - Vos at 1 mA and VIN 1.8 V, divided by beta.
   * - Load
     - The gate swing from 1 mA to the load, from the pass array's gm, divided by the amplifier's gain along the swing, plus the adaptive bias's offset at the load, all divided by beta.
   * - Line
     - The gate swing beyond the supply step from VIN 1.8 V to the corner's VIN, from gm and gds, divided by the gain, plus the amplifier's offset per volt of supply, all divided by beta.
   * - Random ratio
     - The largest change of VREF / beta over 40 mismatch samples.
   * - Random offset
     - The largest change of Vos / beta over the same 40 samples.
   * - Worst untrimmed
     - The magnitude of the systematic error (the sum of the first five terms less 1.2 V), plus the magnitudes of both random terms.

The worst untrimmed error is the error that you must allow for at code 16. The trimmed error is in the section on the output trim.

.. begin budget, written by scripts/datasheet.py

.. list-table::
   :header-rows: 1

   * - Corner
     - Load
     - Ideal (V)
     - Ratio (mV)
     - Offset (mV)
     - Load (mV)
     - Line (mV)
     - Random ratio (mV)
     - Random offset (mV)
     - Worst untrimmed (mV)
   * - typical
     - 10 uA
     - 1.2000
     - -0.1328
     - 0.08663
     - 0.04312
     - 0
     - 1.263
     - -5.486
     - 6.752
   * - typical
     - 1 mA
     - 1.2000
     - -0.1328
     - 0.08663
     - 0
     - 0
     - 1.263
     - 5.28
     - 6.589
   * - typical
     - 10 mA
     - 1.2000
     - -0.1328
     - 0.08663
     - -0.03642
     - 0
     - 1.263
     - 4.759
     - 6.105
   * - typical
     - worst of the three
     -
     -
     -
     -
     -
     -
     -
     - 0.5626 %
   * - slow_cold
     - 10 uA
     - 1.2000
     - -0.1225
     - 0.03525
     - 0.03453
     - -0.07566
     - 1.27
     - -5.566
     - 6.965
   * - slow_cold
     - 1 mA
     - 1.2000
     - -0.1225
     - 0.03525
     - 0
     - -0.08139
     - 1.27
     - 5.365
     - 6.805
   * - slow_cold
     - 10 mA
     - 1.2000
     - -0.1225
     - 0.03525
     - -0.05287
     - -0.129
     - 1.27
     - 4.879
     - 6.419
   * - slow_cold
     - worst of the three
     -
     -
     -
     -
     -
     -
     -
     - 0.5804 %
   * - slow_hot
     - 10 uA
     - 1.2000
     - -0.2005
     - 0.1208
     - 0.08391
     - -0.07536
     - 1.234
     - -5.613
     - 6.918
   * - slow_hot
     - 1 mA
     - 1.2000
     - -0.2005
     - 0.1208
     - 0
     - -0.07701
     - 1.234
     - 5.397
     - 6.789
   * - slow_hot
     - 10 mA
     - 1.2000
     - -0.2005
     - 0.1208
     - -0.03163
     - -0.1116
     - 1.234
     - 4.833
     - 6.291
   * - slow_hot
     - worst of the three
     -
     -
     -
     -
     -
     -
     -
     - 0.5765 %
   * - fast
     - 10 uA
     - 1.2000
     - -0.1785
     - -0.4874
     - 0.4942
     - 0.2707
     - 1.248
     - -5.563
     - 6.91
   * - fast
     - 1 mA
     - 1.2000
     - -0.1785
     - -0.4874
     - 0
     - 0.07614
     - 1.248
     - 5.272
     - 7.11
   * - fast
     - 10 mA
     - 1.2000
     - -0.1785
     - -0.4874
     - 0.3974
     - 0.09351
     - 1.248
     - 4.723
     - 6.146
   * - fast
     - worst of the three
     -
     -
     -
     -
     -
     -
     -
     - 0.5925 %

The worst untrimmed error over the four corners and the 40 samples is 0.592 % at fast.

Written by ``scripts/datasheet.py`` from ``signoff run signoff/nagel.toml`` (verdict OPEN).

.. end budget

The model's VOUT is held against the extracted regulator's VOUT at the same corner and load, from operating points at code 16. The specification holds the difference, dc_error, to at most 2 mV.

.. begin agreement, written by scripts/datasheet.py

.. list-table::
   :header-rows: 1

   * - Corner
     - Load
     - Model VOUT (V)
     - Extracted regulator VOUT (V)
     - dc_error (mV)
     - At most 2 mV
   * - typical
     - 10 uA
     - 1.2
     - 1.2
     - 0.001356
     - met
   * - typical
     - 1 mA
     - 1.2
     - 1.2
     - 0.0007454
     - met
   * - typical
     - 10 mA
     - 1.2
     - 1.199
     - 0.834
     - met
   * - slow_cold
     - 10 uA
     - 1.2
     - 1.2
     - 0.003127
     - met
   * - slow_cold
     - 1 mA
     - 1.2
     - 1.2
     - 0.004086
     - met
   * - slow_cold
     - 10 mA
     - 1.2
     - 1.2
     - 0.0324
     - met
   * - slow_hot
     - 10 uA
     - 1.2
     - 1.2
     - 0.01681
     - met
   * - slow_hot
     - 1 mA
     - 1.2
     - 1.2
     - 0.0152
     - met
   * - slow_hot
     - 10 mA
     - 1.2
     - 1.199
     - 0.312
     - met
   * - fast
     - 10 uA
     - 1.2
     - 1.2
     - 0.009182
     - met
   * - fast
     - 1 mA
     - 1.199
     - 1.199
     - 0.02345
     - met
   * - fast
     - 10 mA
     - 1.2
     - 1.2
     - 0.04451
     - met

Written by ``scripts/datasheet.py`` from ``signoff run signoff/nagel.toml`` (verdict OPEN).

.. end agreement

Output noise
------------

The model builds the output noise from three sources, each integrated from 10 Hz to 100 kHz at 1 mA load. The amplifier's noise is taken from ``.noise`` on the schematic amplifier and bias with the extracted pass array, referred to FB, and is gained to VOUT by \|1 + Z1/R2\|, where Z1 is R1 in parallel with Cf. The 10 kOhm source of VREF is gained the same way. The noise currents of R1 and R2 reach VOUT through Z1. The model's total is the root sum of squares of the three. Beside it stand the ``.noise`` figure of the whole extracted regulator from the model bench, and the figure of row output_noise from the noise bench. All figures are in uVrms.

.. begin noise, written by scripts/datasheet.py

.. list-table::
   :header-rows: 1

   * - Corner
     - Amplifier
     - Reference
     - Divider
     - Model total
     - Regulator .noise (model bench)
     - Regulator .noise (row output_noise)
   * - typical
     - 29.77
     - 5.405
     - 11.97
     - 32.54
     - 32.47
     - 32.47
   * - slow_cold
     - 26.75
     - 4.754
     - 10.97
     - 29.3
     - 29.23
     - 29.23
   * - slow_hot
     - 36.74
     - 6.205
     - 14.91
     - 40.14
     - 39.81
     - 39.81
   * - fast
     - 35.21
     - 6.233
     - 13.24
     - 38.13
     - 38.09
     - 38.09

Written by ``scripts/datasheet.py`` from ``signoff run signoff/nagel.toml`` (verdict OPEN).

.. end noise

Power-down and wake-up
----------------------

With EN low, series switches open every bias leg, the divider's foot opens, the start-up hold empties its capacitor and holds GATE at VIN, and an NMOS that sinks 0.44 mA at 1.2 V at typical discharges VOUT. The under-voltage comparator compares a divider of VIN with VREF on a leg mirrored from IBIAS, so it powers the regulator down below its threshold and whenever IBIAS is lost. A wake-up repeats the start-up sequence with the amplifier's boost. The rows below are in the table of electrical characteristics.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Row
     - What it judges
   * - wake_up, wake_peak
     - EN rising until VOUT stays within 12 mV of its final value, and the peak VOUT, with 10 uA or 120 Ohm
   * - off_current_typical, off_current
     - Current into the VIN pin with EN low, after 100 us, IBIAS excluded
   * - off_vout
     - VOUT 20 us after EN falls, 120 kOhm load
   * - en_glitch, en_glitch_return
     - EN low for 100 ns, 1 us or 10 us, the peak VOUT and the settling after EN returns
   * - en_high_level, en_low_level
     - EN thresholds as fractions of VIN
   * - en_high_volts
     - EN rising threshold in volts with VIN at 1.5 V and 1.98 V
   * - en_open, en_open_current
     - VOUT and the VIN pin current with EN connected only to 1 pF, on 1 us and 100 us VIN ramps
   * - iq_en_logic
     - Supply current with EN at 1.2 V against EN at VIN
   * - en_window_off, en_window_release
     - EN rising while VIN is held below the rising threshold, and the release once VIN rises
   * - uvlo_rising, uvlo_rising_mc, uvlo_falling
     - The VIN at which the under-voltage lockout releases and asserts
   * - brownout
     - Peak VOUT after VIN dips to 0.8 V or 1.2 V for 10 us
   * - bias_loss, bias_return
     - VOUT with IBIAS absent and EN high, and its peak when IBIAS returns
   * - function_ibias, phase_margin_ibias
     - Regulation error and phase margin at 10 uA with IBIAS at 1.4 uA and 2.6 uA
   * - pg_rising, pg_falling, pg_hysteresis, pg_rising_mc, pg_falling_mc
     - PG's thresholds as fractions of 4/3 VREF, on the schematic of nagel_pgood
   * - pg_filter_low, pg_filter_hold, pg_sink, pg_collapse
     - PG's filter delay, PG through a short dip, PG sinking 10 uA in power-down, and PG following a collapsed VOUT, on the schematic of nagel_pgood
   * - pg_step, pg_startup, pg_wake, pg_off
     - PG through the load step, from power-up and wake-up until VOUT passes 1.110 V, and while the regulator is off
   * - pg_bias_fade, pg_bias_fade_peak
     - PG and the peak VOUT while IBIAS fades from 2 uA to 0 over 1 ms and returns

.. figure:: pg.png

   EN, VOUT and PG through a wake-up with 10 uA load, and the load, VOUT and PG through the load step, at typical and slow_cold, on the extracted regulator, from benches wake and step of ``signoff run signoff/nagel.toml``.

.. figure:: wake.png

   VOUT, EN and the current into the VIN pin through a wake-up with 10 uA load, at typical and slow_cold, on the extracted regulator, from bench wake of ``signoff run signoff/nagel.toml``.

Plots
-----

The plots are drawn by ``scripts/plots.py`` from the run folders of ``signoff run signoff/nagel.toml``. Each title names the run that it was drawn from and its source.

.. figure:: step.png

   Load step from 10 uA to 10 mA and back with 1 us edges and 200 pF, at the four corners, on the extracted regulator.

The loop bench breaks the loop at VSENSE and at GATE, and the lower phase margin of the two is the row's figure. The table gives the unity-gain crossover, the phase margin and the gain margin at both break points, from bench loop of ``signoff run signoff/nagel.toml`` on the extracted core and pass array. The main loop's crossover is the figure to set beside the 5.8 MHz of the source paper. An empty gain margin means that the phase crossed -180 degrees where the bench could not place it.

.. begin loop, written by scripts/datasheet.py

.. list-table::
   :header-rows: 1

   * - Corner
     - Load
     - Crossover at VSENSE (MHz)
     - Phase margin at VSENSE (deg)
     - Gain margin at VSENSE (dB)
     - Crossover at GATE (MHz)
     - Phase margin at GATE (deg)
     - Gain margin at GATE (dB)
   * - typical
     - 10 uA
     - 0.4309
     - 58.13
     - 22.81
     - 0.7835
     - 55.9
     - 57.5
   * - typical
     - 1 mA
     - 0.6905
     - 86.7
     - 29.88
     - 9.856
     - 90.99
     - 39.5
   * - typical
     - 10 mA
     - 1.836
     - 85.77
     - 32.31
     - 58.35
     - 94.32
     - 24.4
   * - slow_cold
     - 10 uA
     - 0.4562
     - 61.17
     - 23.15
     - 0.9011
     - 58.73
     - 55.6
   * - slow_cold
     - 1 mA
     - 0.6979
     - 87.41
     - 30.44
     - 12.56
     - 91.23
     - 37.49
   * - slow_cold
     - 10 mA
     - 1.82
     - 85.9
     - 32.71
     - 65.01
     - 94.47
     - 23.5
   * - slow_hot
     - 10 uA
     - 0.324
     - 64.07
     - 24.02
     - 0.6877
     - 61.1
     - 58.31
   * - slow_hot
     - 1 mA
     - 0.4838
     - 88.2
     - 31.17
     - 8.028
     - 91.2
     - 41.26
   * - slow_hot
     - 10 mA
     - 1.306
     - 87.02
     - 33.46
     - 48.3
     - 95.53
     - 26.04
   * - fast
     - 10 uA
     - 0.3807
     - 59.2
     - 23.94
     - 0.6971
     - 57.52
     - 58.61
   * - fast
     - 1 mA
     - 0.6324
     - 86.24
     - 29.79
     - 7.543
     - 91.86
     - 41.68
   * - fast
     - 10 mA
     - 1.747
     - 85.72
     - 32.16
     - 48.59
     - 95.9
     - 25.91

Written by ``scripts/datasheet.py`` from ``signoff run signoff/nagel.toml`` (verdict OPEN).

.. end loop

.. figure:: loop.png

   Loop gain and phase at the VSENSE break at 10 uA, 1 mA and 10 mA, typical corner, on the extracted core and pass array with the wiring taken from the extracted regulator.

.. figure:: psrr.png

   Supply rejection from the VIN pin to VOUT at 1 mA load, at the four corners, on the extracted regulator.

.. figure:: noise.png

   Output noise density at 1 mA load, typical corner, on the extracted regulator.

.. figure:: startup.png

   VOUT while VIN ramps in 1 us and in 100 us with the reference present, 10 uA load, at the four corners, on the extracted regulator.

.. figure:: nagel_ldo.png

   The drawn regulator nagel_ldo, the core on the west and the pass array on the east.

Published results
-----------------

The combined compensation is described in "Compensation technique for capacitor-less LDO in CMOS", whose Vietnamese title reads in translation "A study of stability compensation for an LDO without an off-chip capacitor in CMOS technology". Its Section 3 (Figures 5 and 6) reports, in a 180 nm CMOS process, 61.8 degrees of phase margin and 5.8 MHz of unity-gain bandwidth for the combined compensation. Miller compensation alone gave 3.5 MHz, and the divider-capacitor method alone gave 22.2 degrees of phase margin. These figures are context only. They come from another process, another load and another pass device, and no row of NAGEL is judged against them.

Unmet and stretch rows
----------------------

A stretch row is printed and gates nothing. Every other row that is not met is listed in ``signoff/pending``, with its reason. This table gives each such row's best and worst figures, in the unit of its limit.

.. begin unmet, written by scripts/datasheet.py

.. list-table::
   :header-rows: 1
   :widths: 12 10 7 7 10 54

   * - Row
     - Limit
     - Best
     - Worst
     - Status
     - Reason
   * - psrr_1m
     - at least 20 dB
     - 1.276
     - 0.3691
     - missed (stretch)
     - stretch row psrr_1m is missed at every corner, best 1.63 dB at slow_cold and worst 0.62 dB at slow_hot on the extracted regulator, against 20 dB; Cc ties the gate to VOUT at 1 MHz, so this architecture cannot reach it
   * - output_noise
     - at most 60 uVrms
     - 29.23
     - 39.81
     - met (stretch)
     - a stretch row is printed and gates nothing
   * - overload_return_peak
     - at most 1.32 V
     - 1.283
     - 1.368
     - missed, pending
     - row overload_return_peak is missed, worst 1.368 V (slow_hot) and best 1.283 V (slow_cold), against 1.32 V, on the extracted regulator with EN levels and power-good in place (1.361 V before them); the peak follows the release of 40 Ohm, a step of about 22 mA in 10 ns from VOUT near 0.88 V, larger and faster than the specification's 10 mA step with 1 us edges, which overshoots by at most 76 mV, and the 1 Ohm short's release peaks at only 1.204 V; three recorded attempts moved it little: the feedback clamp on nfet_01v8 (1.310 V) and on nfet_01v8_lvt (1.310 V), schematic at typical and code 31, and the limit's diode and copies at l=0.35 (1.316 V, extracted at typical); the release path and Cc set it
   * - limit_quiet_mc
     - at most 0.1 %
     - 0.0006678
     - 0.3484
     - missed, pending
     - row limit_quiet_mc is missed, worst 0.348 % (slow_cold, 40 mismatch samples, extracted regulator with EN levels and power-good in place) and best 0.0007 %, against 0.1 % (0.38 % before them); the spread is the adaptive bias's load-dependent offset of design-review finding 26, not the limit: on the schematic the same 40 samples gave 0.299 % with the limit's devices removed and 0.302 % with them, and the limit's pull-up is off at 10 mA in every sample (limit_onset_mc at least 14.3 mA); three recorded runs (limit with 16 copies, limit removed, limit with 32 copies) moved it by under 0.01 %, and no change to the injectors was tried
   * - en_open
     - at most 50 mV
     - 30.08
     - 188.9
     - missed, pending
     - row en_open is missed, worst 188.9 mV (slow_hot, 1 us VIN ramp) and best 30.1 mV (typical, 100 us ramp), against 50 mV, on the extracted regulator (signoff sim, four corners); EN held low through 1 kOhm instead of open gives 179.6 mV and 51.9 mV at slow_hot, so the rise comes from the power-up with PD asserted and not from the EN input: while VIN passes 0.5 to 0.9 V the pass gate lags VIN and the array conducts into VOUT; three recorded attempts on the schematic at typical on the 1 us ramp, against 71.5 mV, gave 73.6 mV (a gate pull-up gated by PDB), 71.5 mV (a leaker on the EN comparator's output) and 58.9 mV (the start-up hold's XCL at w=24), 51.8 mV with the discharge also doubled; none was kept

Written by ``scripts/datasheet.py`` from ``signoff run signoff/nagel.toml`` (verdict OPEN), ``signoff run signoff/nagel_ldo.toml`` (verdict PASS), ``signoff run signoff/nagel_core.toml`` (verdict PASS), ``signoff run signoff/nagel_pass.toml`` (verdict PASS).

.. end unmet

``signoff/pending`` also lists these open items, which are not rows of the specification.

.. begin open items, written by scripts/datasheet.py

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Item
     - Reason
   * - psrr_1m_stretch
     - stretch row psrr_1m is missed at every corner, best 1.63 dB at slow_cold and worst 0.62 dB at slow_hot on the extracted regulator, against 20 dB; Cc ties the gate to VOUT at 1 MHz, so this architecture cannot reach it
   * - ci_cpu_time
     - the CPU time of .ci/run is over its 200 minutes: make signoff, the four configurations without the rest of .ci/run, took 47 min 14 s and 356.4 CPU minutes (352.9 user, 3.5 system) on 8 idle cores, and the last clean-clone .ci/run took 77 min 52 s and 299.4 CPU minutes while other simulations shared the machine; by the run folders, the step bench takes about 113 minutes (188 runs, 160 of them the 40 samples of recovery_fall_mc at four corners), trimmed_error 42, the regulation bench 38 (160 runs for startup_mc), the model 20, the enable block bench 17 and the new EN and power-good benches about 19; a 10 ns step limit on the step bench saved 40 % of its time but read the undershoot 3.1 mV and the recovery 12 ns low at slow_hot, so it was not kept, and a 20 ns limit on the enable bench broke its stand-in tests' timing; getting under 200 minutes needs the 40-sample rows at four corners moved to recorded make targets or leaner decks for them

Written by ``scripts/datasheet.py`` from ``signoff/pending``.

.. end open items
