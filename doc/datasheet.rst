NAGEL datasheet
===============

NAGEL is a capacitor-less 1.2 V low-dropout regulator for a digital domain on SKY130. It delivers 10 uA to 10 mA from a 1.5 V to 1.98 V input, from -40 C to 125 C, and it needs no capacitor on VOUT beyond the domain's own 200 pF. A pfet_01v8 common-source pass device is driven by an NMOS-input folded-cascode error amplifier. The loop is compensated by two capacitors together. A Miller capacitor Cc runs from the amplifier output GATE to VOUT, and a feedback capacitor Cf lies across the upper divider resistor R1. Cc splits the poles of the amplifier output and VOUT, and Cf adds a zero in the feedback path that recovers phase near the crossover.

You supply VIN, a 0.9 V reference on VREF and a 2 uA bias current into IBIAS, and you drive EN. The divider R1 and R2 sets VOUT to VREF (1 + R1/R2), which is 1.2 V with the drawn ratio of 2 to 6 units. The output error is untrimmed, because the block has no trim yet.

EN low powers the regulator down. It then draws under 1 uA from VIN at typical and discharges VOUT to VSS through about 1 mA. The regulator also stays powered down while VIN is below its under-voltage threshold and while IBIAS is absent.

Pins
----

The pins are those of the cell nagel_ldo, 313.44 um by 163.57 um. Coordinates are from the cell's lower left corner.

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
     - y 126.96 to 134.96
     - metal4
   * - VSS
     - Ground, and the substrate ring around the pass array
     - east
     - y 104.21 to 105.21
     - metal2
   * - VREF
     - Reference input, 0.9 V
     - west
     - y 123.31 to 123.61
     - metal2
   * - IBIAS
     - Bias current input, 2 uA flowing into the pin
     - west
     - y 122.31 to 122.61
     - metal2
   * - EN
     - Enable input referred to VIN, high for on. Tie it to VIN if you do not use it.
     - west
     - y 121.31 to 121.61
     - metal2
   * - VOUT
     - Regulated output, 1.2 V. The divider senses VOUT at this pin.
     - east
     - y 105.96 to 113.96
     - metal4

EN is a Schmitt trigger referred to VIN. Its levels below come from bench enable of ``signoff run signoff/nagel.toml``, which runs the schematic of nagel_enable alone at the four corners. Drive EN from a source on VIN, or tie it to VIN.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - EN level
     - Over the four corners
     - Note
   * - Rising threshold
     - 0.57 VIN to 0.63 VIN
     - EN above it turns the regulator on
   * - Falling threshold
     - 0.38 VIN to 0.46 VIN
     - EN below it powers the regulator down
   * - Turn-on delay
     - 66 ns to 168 ns
     - EN's rising crossing of VIN/2 to PD's falling crossing
   * - Power-down delay
     - 4.8 ns to 8.0 ns
     - EN's falling crossing of VIN/2 to PD's rising crossing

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
                 │  └──────────────┘         └──────────────┘                       │
                 └── bleed, sink and discharge on VOUT ─────────────────────────────┘

VIN and VSS reach every block and are not drawn. A 50 uA bleed keeps the light-load output pole high, and a 1:250 sense finger of the pass array feeds adaptive bias into the amplifier. A large-error detector in the amplifier releases the gate and sinks VOUT through REL on overshoot, and it pulls the gate down on undershoot. nagel_enable asserts PD, and lowers its complement PDB, while EN is low, while VIN is under its threshold, or while the leg that it mirrors from IBIAS carries no current. nagel_enable, nagel_bias, nagel_ea and nagel_divider are drawn together as the cell nagel_core, and the pass array as the cell nagel_pass.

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
     - 2 uA
     - The benches draw it from VIN, with 100 MOhm across the source.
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
     - 0.0075
     - 0.0075
     - 0.0075
     - extracted regulator
     - nagel.toml
     - met
   * - function
     - Worst VOUT error from 1.2 V at 10 uA, 1 mA and 10 mA after power-up
     - at most 3 %
     - 0.0075
     - 0.0075
     - 0.05042
     - extracted regulator
     - nagel.toml
     - met
   * - startup
     - Start of the 10 us VIN ramp until VOUT stays within 3% of 1.2 V, 10 uA load
     - at most 20 us
     - 9.644
     - 10.15
     - 11.6
     - extracted regulator
     - nagel.toml
     - met
   * - phase_margin_10u
     - Loop phase margin at 10 uA load
     - at least 45 deg
     - 56
     - 56
     - 61
     - extracted core and pass array, wiring from the extracted regulator
     - nagel.toml
     - met
   * - phase_margin_1m
     - Loop phase margin at 1 mA load
     - at least 45 deg
     - 89.23
     - 89.41
     - 90.87
     - extracted core and pass array, wiring from the extracted regulator
     - nagel.toml
     - met
   * - phase_margin_10m
     - Loop phase margin at 10 mA load
     - at least 45 deg
     - 86.42
     - 86.51
     - 88.08
     - extracted core and pass array, wiring from the extracted regulator
     - nagel.toml
     - met
   * - recovery_rise
     - Start of the rising load edge until VOUT stays within 12 mV of its final value
     - at most 2 us
     - 1.018
     - 1.022
     - 1.127
     - extracted regulator
     - nagel.toml
     - met
   * - recovery_fall
     - Start of the falling load edge until VOUT stays within 12 mV of its final value
     - at most 2 us
     - 1.423
     - 1.458
     - 1.617
     - extracted regulator
     - nagel.toml
     - met
   * - undershoot
     - Peak VOUT drop below its value before the rising load edge
     - at most 250 mV
     - 136.1
     - 153.2
     - 178.4
     - extracted regulator
     - nagel.toml
     - met
   * - overshoot
     - Peak VOUT rise above its value before the falling load edge
     - at most 250 mV
     - 51.27
     - 56.04
     - 74.26
     - extracted regulator
     - nagel.toml
     - met
   * - output_error_mc
     - Untrimmed VOUT error from 1.2 V at 10 mA, worst of 40 mismatch samples
     - at most 3 %
     - 0.00275
     -
     - 0.6687
     - extracted regulator
     - nagel.toml
     - met
   * - psrr_1k
     - PSRR at 1 kHz, 1 mA load
     - at least 40 dB
     - 52.51
     - 55.75
     - 55.75
     - extracted regulator
     - nagel.toml
     - met
   * - psrr_1m
     - PSRR at 1 MHz, 1 mA load
     - at least 20 dB
     - 0.6202
     - 1.596
     - 1.629
     - extracted regulator
     - nagel.toml
     - missed (stretch)
   * - quiescent_current
     - Current from VIN at no load, the 2 uA bias input included
     - at most 100 uA
     - 93.16
     - 93.16
     - 93.16
     - extracted regulator
     - nagel.toml
     - met
   * - output_noise
     - Output noise from 10 Hz to 100 kHz at 1 mA load
     - at most 60 uVrms
     - 28.67
     - 32.07
     - 39.38
     - extracted regulator
     - nagel.toml
     - met (stretch)
   * - model_dc_10u
     - Model DC output against the transistors at 10 uA load
     - at most 2 mV
     - 9.196e-05
     - 0.0004855
     - 0.0004877
     - model, against the extracted regulator
     - nagel.toml
     - met
   * - model_dc_1m
     - Model DC output against the transistors at 1 mA load
     - at most 2 mV
     - 5.195e-05
     - 0.0006346
     - 0.0006346
     - model, against the extracted regulator
     - nagel.toml
     - met
   * - model_dc_10m
     - Model DC output against the transistors at 10 mA load
     - at most 2 mV
     - 0.004292
     - 0.004354
     - 0.006771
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
     - 0.0009
     -
     - 3.44
     - schematic amplifier and bias, extracted pass array
     - nagel.toml
     - met
   * - rebound_rise
     - Peak VOUT rise above its value before the rising load edge, within that window
     - at most 250 mV
     - 0
     - 0.000461
     - 0.000461
     - extracted regulator
     - nagel.toml
     - met
   * - dip_fall
     - Peak VOUT drop below its value before the falling load edge, within that window
     - at most 250 mV
     - 4.317
     - 6.43
     - 6.933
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
     - 22.73
     - 28.31
     - 28.31
     - extracted core
     - nagel.toml
     - met
   * - release_rest
     - Overshoot sink current out of VOUT at 1.2 V, above what flows at 1.17 V
     - at most 3 uA
     - 0.001
     - 0.0014
     - 0.0016
     - extracted core
     - nagel.toml
     - met
   * - recovery_fall_mc
     - Falling-edge recovery to within 12 mV, every one of 40 mismatch samples
     - at most 2 us
     - 1.292
     -
     - 1.742
     - extracted regulator
     - nagel.toml
     - met
   * - startup_mc
     - Start-up within 3% at 10 uA, every one of 40 mismatch samples
     - at most 20 us
     - 9.57
     -
     - 12.13
     - extracted regulator
     - nagel.toml
     - met
   * - recovery_fall_partial
     - Falling-edge recovery to within 12 mV after steps from 10 uA to 0.15, 0.2, 0.3, 1, 2 and 3 mA
     - at most 2 us
     - 1.238
     - 1.407
     - 1.552
     - extracted regulator
     - nagel.toml
     - met
   * - startup_peak
     - Peak VOUT while VIN ramps to its corner value in 1 us or 100 us, with the reference present from the start or ramping with VIN, 10 uA load
     - at most 1.32 V
     - 1.2
     - 1.207
     - 1.209
     - extracted regulator
     - nagel.toml
     - met
   * - restart_peak
     - Peak VOUT when VIN, up for 30 us after a 1 us ramp, falls to 0 in 1 us, stays off 2 us and returns in 1 us, reference present, 10 uA load
     - at most 1.32 V
     - 1.2
     - 1.2
     - 1.205
     - extracted regulator
     - nagel.toml
     - met
   * - headroom_1m
     - Least drain-source voltage above saturation of the folding sources, injectors, cascodes and NMOS mirror at 1 mA load
     - at least 50 mV
     - 94.29
     - 121.4
     - 148.5
     - schematic amplifier, bias and divider, extracted pass array
     - nagel.toml
     - met
   * - headroom_10m
     - Least drain-source voltage above saturation of the folding sources, injectors, cascodes and NMOS mirror at 10 mA load
     - at least 50 mV
     - 66.11
     - 85.42
     - 105.4
     - schematic amplifier, bias and divider, extracted pass array
     - nagel.toml
     - met
   * - wake_up
     - EN crossing VIN/2 until VOUT stays within 12 mV of its final value, 10 uA (load_ohms 0) and 120 Ohm loads
     - at most 10 us
     - 4.167
     - 4.754
     - 4.89
     - extracted regulator
     - nagel.toml
     - met
   * - wake_peak
     - Peak VOUT after EN rises, 10 uA (load_ohms 0) and 120 Ohm loads
     - at most 1.32 V
     - 1.2
     - 1.2
     - 1.205
     - extracted regulator
     - nagel.toml
     - met
   * - off_current_typical
     - Current into the VIN pin with EN low, 100 to 105 us after power-up, the IBIAS input excluded, 10 uA load
     - at most 1 uA
     - 0.004235
     - 0.004235
     - 0.004235
     - extracted regulator
     - nagel.toml
     - met
   * - off_current
     - Current into the VIN pin with EN low, 100 to 105 us after power-up, the IBIAS input excluded, 10 uA load
     - at most 10 uA
     - 0.002355
     - 0.004235
     - 3.336
     - extracted regulator
     - nagel.toml
     - met
   * - off_vout
     - VOUT 20 us after EN falls from regulation, 120 kOhm load
     - at most 50 mV
     - 0.0002395
     - 0.0009253
     - 3.946
     - extracted regulator
     - nagel.toml
     - met
   * - en_glitch
     - Peak VOUT when EN falls from regulation for 100 ns, 1 us or 10 us and returns, 10 uA (load_ohms 0) and 120 Ohm loads
     - at most 1.32 V
     - 1.2
     - 1.21
     - 1.21
     - extracted regulator
     - nagel.toml
     - met
   * - en_glitch_return
     - EN's return crossing VIN/2 until VOUT stays within 12 mV of its final value, after EN low for 100 ns, 1 us or 10 us
     - at most 12 us
     - 3.553
     - 4.729
     - 4.856
     - extracted regulator
     - nagel.toml
     - met
   * - uvlo_rising
     - VIN at which PD releases on a 100 us ramp from 1.1 V to 1.5 V
     - at most 1.49 V
     - 1.407
     - 1.41
     - 1.414
     - extracted regulator
     - nagel.toml
     - met
   * - uvlo_rising_mc
     - VIN at which PD releases on a 100 us ramp from 1.1 V to 1.5 V, every one of 40 mismatch samples
     - at most 1.49 V
     - 1.4
     -
     - 1.425
     - extracted regulator
     - nagel.toml
     - met
   * - uvlo_falling
     - VIN at which PD asserts on a 100 us ramp from 1.5 V to 1.1 V
     - at least 1.1 V
     - 1.308
     - 1.312
     - 1.317
     - extracted regulator
     - nagel.toml
     - met
   * - en_high_level
     - EN rising threshold as a fraction of VIN, on the schematic of nagel_enable, so that a CMOS driver on VIN turns the regulator on
     - at most 0.7 VIN
     - 0.5689
     - 0.5904
     - 0.6323
     - schematic enable block
     - nagel.toml
     - met
   * - en_low_level
     - EN falling threshold as a fraction of VIN, on the schematic of nagel_enable, so that a CMOS driver on VIN turns the regulator off
     - at least 0.3 VIN
     - 0.3841
     - 0.4283
     - 0.4561
     - schematic enable block
     - nagel.toml
     - met
   * - en_window_off
     - Largest VOUT magnitude while EN rises and VIN is held at 1.25 V or 1.35 V, below the rising threshold, 10 uA load
     - at most 50 mV
     - 11.96
     - 17.08
     - 25.15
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
     - 1.2
     - 1.205
     - extracted regulator
     - nagel.toml
     - met
   * - bias_loss
     - Largest VOUT magnitude from 20 us to 60 us with IBIAS absent, EN high, 120 kOhm load
     - at most 50 mV
     - 0.0003975
     - 0.001319
     - 3.943
     - extracted regulator
     - nagel.toml
     - met
   * - bias_return
     - Peak VOUT when IBIAS returns in 1 us at 60 us, EN high, 120 kOhm load
     - at most 1.32 V
     - 1.2
     - 1.2
     - 1.204
     - extracted regulator
     - nagel.toml
     - met
   * - top_function
     - Worst VOUT error from 1.2 V at 10 uA, 1 mA and 10 mA after power-up, with the whole regulator drawn and extracted
     - at most 3 %
     - 0.0075
     - 0.0075
     - 0.05042
     - extracted regulator
     - nagel_ldo.toml
     - met
   * - core_function
     - Worst VOUT error from 1.2 V at 10 uA, 1 mA and 10 mA after power-up, with nagel_core drawn and extracted
     - at most 3 %
     - 0.01158
     - 0.02375
     - 0.03842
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

Written by ``scripts/datasheet.py`` from ``signoff run signoff/nagel.toml`` (verdict PASS), ``signoff run signoff/nagel_ldo.toml`` (verdict PASS), ``signoff run signoff/nagel_core.toml`` (verdict PASS), ``signoff run signoff/nagel_pass.toml`` (verdict PASS).

.. end characteristics

DC error budget
---------------

The Python model in ``model/nagel_model.py`` writes the output as VOUT = (VREF + Vos) / beta, where beta = R2 / (R1 + R2) is the divider ratio and Vos the amplifier's input error. The model bench ``model/bench.py`` takes beta, R1, R2 and Vos at each load from operating points of the extracted core and pass array, at each corner. It holds VOUT at 1.2 V and GATE where the pass array delivers the load, and searches VSENSE for zero amplifier output current, so the adaptive bias sits at its closed-loop value. It reads Cf from the extracted core's capacitors between FB and VSENSE. Its parameters are these.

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
     - 59.45
     - 178.4
     - 5.897
     - 0.09736
     - 0.06972
     - 0.04626
     - 75.03
     - 77.12
     - 75.55
   * - slow_cold
     - 0.7501
     - 64.74
     - 194.3
     - 6.621
     - -0.001416
     - -0.03175
     - -0.09721
     - 74.38
     - 69.79
     - 60.5
   * - slow_hot
     - 0.7501
     - 70.65
     - 212.1
     - 6.621
     - 0.1128
     - 0.05101
     - -0.001525
     - 65.05
     - 74.03
     - 67.51
   * - fast
     - 0.7501
     - 54.63
     - 164
     - 5.212
     - 0.2476
     - -0.3056
     - -0.004144
     - 37.52
     - 57.88
     - 57.75

Written by ``scripts/datasheet.py`` from ``signoff run signoff/nagel.toml`` (verdict PASS).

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
     - Vos at 10 uA and VIN 1.8 V, divided by beta.
   * - Load
     - The change of Vos from 10 uA to the load, at VIN 1.8 V, divided by beta.
   * - Line
     - The change of Vos from VIN 1.8 V to the corner's VIN, at the load, divided by beta.
   * - Random ratio
     - The largest change of VREF / beta over 40 mismatch samples.
   * - Random offset
     - The largest change of Vos / beta over the same 40 samples.
   * - Worst untrimmed
     - The magnitude of the systematic error (the sum of the first five terms less 1.2 V), plus the magnitudes of both random terms.

The output error is untrimmed, because the block has no trim. The worst untrimmed error is therefore the error that you must allow for.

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
     - -0.1473
     - 0.1298
     - 0
     - 0
     - 2.192
     - 6.458
     - 8.667
   * - typical
     - 1 mA
     - 1.2000
     - -0.1473
     - 0.1298
     - -0.03685
     - 0
     - 2.192
     - -5.78
     - 8.026
   * - typical
     - 10 mA
     - 1.2000
     - -0.1473
     - 0.1298
     - -0.06813
     - 0
     - 2.192
     - -7.938
     - 10.22
   * - typical
     - worst of the three
     -
     -
     -
     -
     -
     -
     -
     - 0.8513 %
   * - slow_cold
     - 10 uA
     - 1.2000
     - -0.1366
     - 0.06882
     - 0
     - -0.07071
     - 2.207
     - 6.534
     - 8.88
   * - slow_cold
     - 1 mA
     - 1.2000
     - -0.1366
     - 0.06882
     - -0.03181
     - -0.07933
     - 2.207
     - -5.759
     - 8.145
   * - slow_cold
     - 10 mA
     - 1.2000
     - -0.1366
     - 0.06882
     - -0.07767
     - -0.1208
     - 2.207
     - -8.051
     - 10.52
   * - slow_cold
     - worst of the three
     -
     -
     -
     -
     -
     -
     -
     - 0.8771 %
   * - slow_hot
     - 10 uA
     - 1.2000
     - -0.2216
     - 0.2212
     - 0
     - -0.07083
     - 2.141
     - 6.528
     - 8.74
   * - slow_hot
     - 1 mA
     - 1.2000
     - -0.2216
     - 0.2212
     - -0.07553
     - -0.0777
     - 2.141
     - -6.047
     - 8.341
   * - slow_hot
     - 10 mA
     - 1.2000
     - -0.2216
     - 0.2212
     - -0.1037
     - -0.1196
     - 2.141
     - -8.068
     - 10.43
   * - slow_hot
     - worst of the three
     -
     -
     -
     -
     -
     -
     -
     - 0.8694 %
   * - fast
     - 10 uA
     - 1.2000
     - -0.1972
     - 0.07172
     - 0
     - 0.2584
     - 2.164
     - 6.457
     - 8.754
   * - fast
     - 1 mA
     - 1.2000
     - -0.1972
     - 0.07172
     - -0.5273
     - 0.04812
     - 2.164
     - -6.346
     - 9.114
   * - fast
     - 10 mA
     - 1.2000
     - -0.1972
     - 0.07172
     - -0.1444
     - 0.06711
     - 2.164
     - -8.26
     - 10.63
   * - fast
     - worst of the three
     -
     -
     -
     -
     -
     -
     -
     - 0.8855 %

The worst untrimmed error over the four corners and the 40 samples is 0.886 % at fast.

Written by ``scripts/datasheet.py`` from ``signoff run signoff/nagel.toml`` (verdict PASS).

.. end budget

The model's VOUT is held against the extracted regulator's VOUT at the same corner and load, after a power-up with the load stepped from 10 uA to 1 mA and 10 mA. The specification holds the difference, dc_error, to at most 2 mV.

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
     - 0.0004855
     - met
   * - typical
     - 1 mA
     - 1.2
     - 1.2
     - 0.0006346
     - met
   * - typical
     - 10 mA
     - 1.2
     - 1.2
     - 0.004354
     - met
   * - slow_cold
     - 10 uA
     - 1.2
     - 1.2
     - 0.0004877
     - met
   * - slow_cold
     - 1 mA
     - 1.2
     - 1.2
     - 5.195e-05
     - met
   * - slow_cold
     - 10 mA
     - 1.2
     - 1.2
     - 0.006771
     - met
   * - slow_hot
     - 10 uA
     - 1.2
     - 1.2
     - 0.000189
     - met
   * - slow_hot
     - 1 mA
     - 1.2
     - 1.2
     - 0.000414
     - met
   * - slow_hot
     - 10 mA
     - 1.2
     - 1.2
     - 0.006376
     - met
   * - fast
     - 10 uA
     - 1.2
     - 1.2
     - 9.196e-05
     - met
   * - fast
     - 1 mA
     - 1.199
     - 1.199
     - 0.000375
     - met
   * - fast
     - 10 mA
     - 1.2
     - 1.2
     - 0.004292
     - met

Written by ``scripts/datasheet.py`` from ``signoff run signoff/nagel.toml`` (verdict PASS).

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
     - 29.59
     - 5.409
     - 11.37
     - 32.16
     - 32.07
     - 32.07
   * - slow_cold
     - 26.35
     - 4.759
     - 10.42
     - 28.74
     - 28.67
     - 28.67
   * - slow_hot
     - 36.5
     - 6.213
     - 14.19
     - 39.65
     - 39.38
     - 39.38
   * - fast
     - 35.41
     - 6.237
     - 12.59
     - 38.09
     - 37.96
     - 37.96

Written by ``scripts/datasheet.py`` from ``signoff run signoff/nagel.toml`` (verdict PASS).

.. end noise

Power-down and wake-up
----------------------

With EN low, series switches open every bias leg, the divider's foot opens, the start-up hold empties its capacitor and holds GATE at VIN, and an NMOS of about 1 mA at 1.2 V discharges VOUT. The under-voltage comparator compares a divider of VIN with VREF on a leg mirrored from IBIAS, so it powers the regulator down below its threshold and whenever IBIAS is lost. A wake-up repeats the start-up sequence with the amplifier's boost. The rows below are in the table of electrical characteristics.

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
   * - en_window_off, en_window_release
     - EN rising while VIN is held below the rising threshold, and the release once VIN rises
   * - uvlo_rising, uvlo_rising_mc, uvlo_falling
     - The VIN at which the under-voltage lockout releases and asserts
   * - brownout
     - Peak VOUT after VIN dips to 0.8 V or 1.2 V for 10 us
   * - bias_loss, bias_return
     - VOUT with IBIAS absent and EN high, and its peak when IBIAS returns

.. figure:: wake.png

   VOUT, EN and the current into the VIN pin through a wake-up with 10 uA load, at typical and slow_cold, on the extracted regulator, from bench wake of ``signoff run signoff/nagel.toml``.

Plots
-----

The plots are drawn by ``scripts/plots.py`` from the run folders of ``signoff run signoff/nagel.toml``. Each title names the run that it was drawn from and its source.

.. figure:: step.png

   Load step from 10 uA to 10 mA and back with 1 us edges and 200 pF, at the four corners, on the extracted regulator.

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
     - 1.629
     - 0.6202
     - missed (stretch)
     - stretch row psrr_1m is missed at every corner, best 1.63 dB at slow_cold and worst 0.62 dB at slow_hot on the extracted regulator, against 20 dB; Cc ties the gate to VOUT at 1 MHz, so this architecture cannot reach it
   * - output_noise
     - at most 60 uVrms
     - 28.67
     - 39.38
     - met (stretch)
     - a stretch row is printed and gates nothing

Written by ``scripts/datasheet.py`` from ``signoff run signoff/nagel.toml`` (verdict PASS), ``signoff run signoff/nagel_ldo.toml`` (verdict PASS), ``signoff run signoff/nagel_core.toml`` (verdict PASS), ``signoff run signoff/nagel_pass.toml`` (verdict PASS).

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
   * - trim
     - the output trim of the specification's later work (TRIM0 to TRIM4, the fine string and its switch tree) is not built yet; design-review findings 23 and 26 wait on it
   * - model_prediction
     - design-review finding 16 is open: the model's VOUT is a DC search of the same closed-loop transistors, so the model rows cannot see a fault that moves VOUT; the model is to be rebuilt from open-loop block runs
   * - current_limit
     - the current limit of the specification's later work is not built yet; design-review finding 18 is open: a 1 Ohm short from VOUT to VSS draws 227 mA at typical and 339 mA at fast

Written by ``scripts/datasheet.py`` from ``signoff/pending``.

.. end open items
