# NAGEL

NAGEL is a capacitor-less 1.2 V low-dropout regulator for a digital domain on SKY130. It delivers 10 uA to 10 mA from a 1.5 V to 1.98 V input, from -40 C to 125 C, with no output capacitor beyond the domain's own 200 pF. A pfet_01v8 common-source pass device is driven by an NMOS-input folded-cascode error amplifier. The loop is compensated by a Miller capacitor Cc from the pass gate to VOUT together with a feedback capacitor Cf across the upper divider resistor. A 50 uA bleed keeps the light-load output pole high, and a 1:250 sense finger of the pass array feeds adaptive bias into the amplifier. A large-error detector in the amplifier releases the gate and sinks VOUT on overshoot and boosts the gate down on undershoot. A start-up hold keeps the pass gate at VIN until the bias has settled, so a fast supply ramp cannot carry VOUT up with it. A current limit compares a copy of the sense current with a fixed current and lifts the pass gate above it, so a short on VOUT draws at most about 33 mA. EN is compared with VREF, so 1.2 V logic and VIN logic both drive it, and an open EN is held low. A power-good output PG compares a divider of VOUT with VREF through a filter of about 4 us each way, so it can hold the digital domain in reset.

The circuits are hand-written SPICE subcircuits in `spice/`, one block a file. The core (amplifier, bias, divider, Cc and Cf) and the pass array are drawn by two Magic scripts in `layout/`, and a third places them and wires them as the whole regulator, nagel_ldo. Every locked row is judged on the extraction of the drawn regulator by the project's sign-off command, `signoff`, on ngspice. A Python model in `model/` builds the DC error budget and the output noise from block simulations at each corner and is compared with the extracted regulator. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## Block diagram

```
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
              └── bleed, sink and discharge on VOUT ─────────────────────────────┤
                   ┌──────────────┐                                              │
PG ◄───────────────┤ nagel_pgood  │◄─────────────────────────────────────────────┘
IBIAS, VREF, PD ──►│ VOUT / VREF  │
                   └──────────────┘
```

VIN and VSS reach every block and are not drawn. The bleed, the overshoot sink, the power-down discharge, Cc and the pass drain meet at VOUT, and the divider senses it through VSENSE. REL carries the detector's overshoot current from the amplifier to the sink in the bias block. nagel_enable asserts PD, and lowers its complement PDB, while EN is low, while VIN is under its threshold, or while the leg that it mirrors from IBIAS carries no current. PD and PDB open every bias leg, hold GATE at VIN through the start-up hold, open the divider's foot and discharge VOUT. The divider's R1 ends at TOP and R2 begins at BOT. nagel_trim's fine string joins the two, and its switch tree connects the tap that the five TRIM bits pick to the amplifier's FB input. Cf runs from VSENSE to FB, so a fast VOUT edge reaches FB without passing the tree. A clamp from FB to TOP, gated by VREF, holds FB on the divider while VOUT is too low for the tree to conduct. The current limit sits in nagel_ea. A quarter of the sense current on ADPT is compared with 20 PMOS bias units, and the excess is mirrored eight times over, in terms of the sense current, into GATE. nagel_pgood compares a tap of its own divider of VOUT with VREF on a quarter-unit tail from IBIAS. The comparator fills and empties a 1.5 pF filter capacitor, and PG is high only while the capacitor is full. PG is pulled up from VOUT and down from the VIN side, and power-down empties the filter. nagel_enable, nagel_bias, nagel_ea, nagel_divider, nagel_trim and nagel_pgood together are the drawn cell nagel_core.

## Results

Every row is judged at the four corners of the locked limits: typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.5 V, -40 C), slow_hot (ss, 1.5 V, 125 C) and fast (ff, 1.98 V, 125 C), unless the row names fewer. "extracted" in the From column means Magic's capacitance extraction of the drawn regulator, with parallel fingers merged into one device each (`scripts/merge_parallel.py`). The loop bench breaks the loop between the core and the pass array, so it runs the two drawn cells' extractions with the wiring between them taken from the regulator's extraction, and the release bench runs the drawn core alone. The model rows compare the model's VOUT with the extracted regulator at each load. headroom_1m and headroom_10m read device saturation voltages, which an extraction renumbers, so their bench runs the schematic of the amplifier and bias with the extracted pass array. ea_offset also runs the amplifier and bias as schematic, because the drawn core holds them together with the divider.

<!-- results table, written by scripts/results_table.py -->
| Row | Limit | Typical | Worst | Worst at | From | Status |
|---|---|---|---|---|---|---|
| function_typical | at most 3 % | 0.00675 | 0.00675 | typical | extracted | met |
| function | at most 3 % | 0.00675 | 0.05108 | fast | extracted | met |
| startup | at most 20 us | 10.52 | 13.06 | slow_cold | extracted | met |
| phase_margin_10u | at least 45 deg | 55.9 | 55.9 | typical | extracted | met |
| phase_margin_1m | at least 45 deg | 86.7 | 86.24 | fast | extracted | met |
| phase_margin_10m | at least 45 deg | 85.77 | 85.72 | fast | extracted | met |
| recovery_rise | at most 2 us | 1.012 | 1.097 | slow_hot | extracted | met |
| recovery_fall | at most 2 us | 1.448 | 1.597 | slow_hot | extracted | met |
| undershoot | at most 250 mV | 157.3 | 182.6 | slow_hot | extracted | met |
| overshoot | at most 250 mV | 57.76 | 77.48 | slow_hot | extracted | met |
| output_error_mc | at most 3 % |  | 0.5017 | slow_cold sample 35 | extracted | met |
| psrr_1k | at least 40 dB | 56.31 | 52.87 | slow_hot | extracted | met |
| psrr_1m | at least 20 dB | 1.197 | 0.3691 | slow_hot | extracted | missed (stretch) |
| quiescent_current | at most 100 uA | 95.05 | 95.05 | typical | extracted | met |
| output_noise | at most 60 uVrms | 32.47 | 39.81 | slow_hot | extracted | met (stretch) |
| model_dc_10u | at most 2 mV | 0.001356 | 0.01681 | slow_hot | model against extracted | met |
| model_dc_1m | at most 2 mV | 0.0007454 | 0.02345 | fast | model against extracted | met |
| model_dc_10m | at most 2 mV | 0.834 | 0.834 | typical | model against extracted | met |
| pass_drive | at least 10.04 mA |  | 10.89 | slow_cold | extracted | met |
| ea_offset | at most 10 mV |  | 4.974 | slow_cold sample 9 | schematic amplifier and bias, extracted pass | met |
| rebound_rise | at most 250 mV | 0 | 0.000249 | fast | extracted | met |
| dip_fall | at most 250 mV | 9.085 | 9.588 | fast | extracted | met |
| release_sink | at least 0.05 mA | 0.4151 | 0.3075 | slow_hot | extracted | met |
| release_pullup | at least 10 uA | 28.31 | 22.72 | slow_hot | extracted | met |
| release_rest | at most 3 uA | 0.034 | 0.0368 | fast | extracted | met |
| recovery_fall_mc | at most 2 us |  | 1.942 | fast sample 15 | extracted | met |
| startup_mc | at most 20 us |  | 13.37 | slow_cold sample 12 | extracted | met |
| pg_step | at least 0.9 V | 1.091 | 1.036 | fast | extracted | met |
| recovery_fall_partial | at most 2 us |  | 1.758 | slow_cold step_high=0.3m | extracted | met |
| startup_peak | at most 1.32 V |  | 1.21 | fast ramp=100u ref_ramp=0 | extracted | met |
| pg_startup | at most 0.1 V |  | 0.02132 | slow_cold ramp=1u ref_ramp=0 | extracted | met |
| restart_peak | at most 1.32 V |  | 1.202 | fast restart=1 | extracted | met |
| headroom_1m | at least 50 mV | 120.3 | 93.13 | slow_cold | schematic amplifier and bias, extracted pass | met |
| headroom_10m | at least 50 mV | 81.26 | 61.63 | slow_cold | schematic amplifier and bias, extracted pass | met |
| function_ibias | at most 3 % |  | 0.3744 | fast bias_current=1.4u | extracted | met |
| phase_margin_ibias | at least 45 deg |  | 54.75 | typical bias_current=2.6u | extracted | met |
| wake_up | at most 10 us |  | 6.576 | slow_cold load_ohms=0 | extracted | met |
| wake_peak | at most 1.32 V |  | 1.202 | fast load_ohms=0 | extracted | met |
| pg_wake | at most 0.1 V |  | 0.0001132 | fast load_ohms=0 | extracted | met |
| off_current_typical | at most 1 uA | 0.4597 | 0.4597 | typical | extracted | met |
| off_current | at most 10 uA | 0.4597 | 3.647 | fast | extracted | met |
| off_vout | at most 50 mV |  | 3.939 | fast load_ohms=120k low_time=30u | extracted | met |
| en_glitch | at most 1.32 V |  | 1.202 | fast load_ohms=0 low_time=1u | extracted | met |
| en_glitch_return | at most 12 us |  | 6.541 | slow_cold load_ohms=0 low_time=10u | extracted | met |
| uvlo_rising | at most 1.49 V | 1.411 | 1.415 | fast | extracted | met |
| uvlo_rising_mc | at most 1.49 V |  | 1.426 | fast sample 25 | extracted | met |
| uvlo_falling | at least 1.1 V | 1.311 | 1.306 | slow_cold | extracted | met |
| en_high_level | at most 0.7 VIN | 0.5229 | 0.6278 | slow_hot | schematic enable block | met |
| en_low_level | at least 0.3 VIN | 0.4639 | 0.4158 | fast | schematic enable block | met |
| en_high_volts | at most 1.0 V |  | 0.9196 | fast en_supply=1.98 | schematic enable block | met |
| en_window_off | at most 50 mV |  | 25.08 | slow_hot hold_v=1.25 | extracted | met |
| en_window_release | at least 1.188 and at most 1.212 V |  | 1.2 | slow_cold hold_v=1.25 | extracted | met |
| brownout | at most 1.32 V |  | 1.202 | fast dip_v=1.2 load_ohms=0 | extracted | met |
| bias_loss | at most 50 mV | 0.001123 | 3.936 | fast | extracted | met |
| bias_return | at most 1.32 V | 1.201 | 1.202 | fast | extracted | met |
| trimmed_error | at most 0.5 % |  | 0.2905 | fast sample 35 | extracted | met |
| trim_step_min | at least 0.1 % | 0.1969 | 0.1969 | typical | extracted | met |
| trim_step_max | at most 0.3 % | 0.2233 | 0.2269 | slow_cold | extracted | met |
| trim_low | at least 3 % | 3.25 | 3.191 | fast | extracted | met |
| trim_high | at least 2.9 % | 3.251 | 3.189 | fast | extracted | met |
| model_trimmed_10u | at most 2 mV | 0.001356 | 0.01681 | slow_hot | model against extracted | met |
| model_trimmed_1m | at most 2 mV | 0.0007454 | 0.02345 | fast | model against extracted | met |
| model_trimmed_10m | at most 2 mV | 0.834 | 0.834 | typical | model against extracted | met |
| model_trimmed_worst | at most 0.5 % | 0.3475 | 0.376 | slow_cold | model | met |
| phase_margin_trim_10u | at least 45 deg |  | 55.5 | typical code=0 | extracted | met |
| phase_margin_trim_1m | at least 45 deg |  | 85.45 | fast code=0 | extracted | met |
| phase_margin_trim_10m | at least 45 deg |  | 85.48 | fast code=0 | extracted | met |
| release_sink_trim | at least 0.05 mA |  | 0.3053 | slow_hot code=0 | extracted | met |
| release_pullup_trim | at least 10 uA |  | 22.65 | slow_hot code=0 | extracted | met |
| release_rest_trim | at most 3 uA |  | 0.046 | slow_cold code=0 | extracted | met |
| short_current | at most 40 mA | 30.73 | 33.19 | fast | extracted | met |
| short_return | at most 20 us | 1.195 | 2.372 | slow_cold | extracted | met |
| short_return_peak | at most 1.32 V | 1.201 | 1.228 | fast | extracted | met |
| short_return_trim | at most 20 us |  | 3.033 | slow_hot code=31 | extracted | met |
| short_return_peak_trim | at most 1.32 V |  | 1.24 | typical code=31 | extracted | met |
| overload_return | at most 20 us | 1.478 | 2.011 | slow_hot | extracted | met |
| overload_return_peak | at most 1.32 V | 1.324 | 1.368 | slow_hot | extracted | missed |
| overload | at most 10 mV | 0 | 0 | typical | extracted | met |
| overload_deep | at most 10 mV | 0 | 0 | typical | extracted | met |
| limit_quiet | at most 0.1 % | 0.006417 | 0.02725 | fast | extracted | met |
| limit_quiet_mc | at most 0.1 % |  | 0.3484 | slow_cold sample 12 | extracted | missed |
| limit_onset | at least 12 mA | 16.39 | 15.27 | fast | extracted | met |
| limit_onset_mc | at least 12 mA |  | 14.17 | slow_cold sample 31 | extracted | met |
| limit_onset_trim | at least 12 mA |  | 14.9 | fast code=31 | extracted | met |
| en_open | at most 50 mV |  | 188.9 | slow_hot ramp=1u | extracted | missed |
| en_open_current | at most 1 uA |  | 0.4588 | typical ramp=100u | extracted | met |
| iq_en_logic | at most 1 uA | -0.4755 | -0.472 | slow_hot | extracted | met |
| pg_off | at most 0.1 V | 0.02795 | 0.04012 | slow_hot | extracted | met |
| pg_bias_fade | at most 20 us | 0 | 0.2 | slow_hot | extracted | met |
| pg_bias_fade_peak | at most 1.32 V | 1.201 | 1.222 | fast | extracted | met |
| pg_rising | at least 0.925 and at most 0.967 4/3 VREF | 0.9456 | 0.9428 | fast | schematic power-good block | met |
| pg_falling | at least 0.9 4/3 VREF | 0.9226 | 0.9193 | fast | schematic power-good block | met |
| pg_hysteresis | at least 10 mV | 27.79 | 26.92 | slow_cold | schematic power-good block | met |
| pg_filter_low | at most 20 us | 4.135 | 4.211 | fast | schematic power-good block | met |
| pg_filter_hold | at least 0.9 V | 1 | 1 | fast | schematic power-good block | met |
| pg_sink | at most 0.1 V | 0.02771 | 0.03988 | slow_hot | schematic power-good block | met |
| pg_collapse | at most 0.1 V | 0.0001078 | 0.0001331 | fast | schematic power-good block | met |
| pg_rising_mc | at least 0.925 and at most 0.967 4/3 VREF |  | 0.9462 | slow_cold sample 4 | schematic power-good block | met |
| pg_falling_mc | at least 0.9 4/3 VREF |  | 0.9168 | fast sample 4 | schematic power-good block | met |

Figures from `signoff run signoff/nagel.toml`, on the netlist that the From column names.
<!-- end of results table -->

The rows after the model's three are the project's own. pass_drive holds the pass array at its weak end, and ea_offset holds the amplifier's offset budget over 40 mismatch samples. rebound_rise and dip_fall hold the swing the other way after each load edge. The three release rows hold the overshoot sink and the gate pull-up with VOUT held 100 mV high, and the sink at rest. recovery_fall_mc and startup_mc run the step and power-up over 40 mismatch samples at every corner, because the release and boost paths close only on large signals and the loop bench cannot see them. recovery_fall_partial runs the step to 0.15, 0.2, 0.3, 1, 2 and 3 mA. startup_peak holds VOUT while VIN ramps in 1 us or 100 us, with the reference present or ramping with VIN. headroom_1m and headroom_10m hold the amplifier's PMOS stack and NMOS mirror at least 50 mV above saturation. The rows from wake_up on hold power-down and its modes, with EN driven from a source through 1 kOhm with 10 ns edges. wake_up and wake_peak time the wake-up from EN crossing VIN/2 until VOUT stays within 12 mV of its final value, at 10 uA and into 120 Ohm. off_current_typical and off_current take the VIN pin current with EN low, IBIAS excluded, and off_vout holds VOUT 20 us after EN falls. en_glitch and en_glitch_return pulse EN low for 100 ns, 1 us and 10 us. uvlo_rising, uvlo_rising_mc and uvlo_falling find where PD releases and asserts on a 100 us VIN ramp, brownout dips VIN to 0.8 V and 1.2 V for 10 us, and bias_loss and bias_return take IBIAS away and bring it back. en_high_level and en_low_level give EN's switching levels as fractions of VIN, from the enable block alone on its schematic, and en_window_off and en_window_release raise EN while VIN sits in the under-voltage window. trimmed_error trims each of 40 mismatch samples at 27 C, VIN 1.8 V and 1 mA and judges it at the corner at three loads, trim_step_min, trim_step_max, trim_low and trim_high read VOUT at all 32 codes at 1 mA, and the rows ending in _trim run the loop and release benches at codes 0 and 31. model_trimmed_10u, model_trimmed_1m and model_trimmed_10m set the model's trimmed VOUT against the extracted regulator trimmed the same way, and model_trimmed_worst is the model's own bound over its 40 samples, from block runs with the extracted pass array. The rows from short_current on hold the current limit. Bench short closes 80 Ohm, 40 Ohm, 18 Ohm and then 1 Ohm from VOUT to VSS through switches in the bench that close and open in 10 ns, each for 50 us after start-up. short_current is the settled supply current into the short, short_return and short_return_peak time the return after it, at codes 16 and 31, overload_return and overload_return_peak time the returns after the 40 Ohm and 18 Ohm loads, and overload and overload_deep hold the ripple into 80 Ohm and 40 Ohm. Bench limit ramps the load conductance from 10 mA to 40 mA at 1.2 V over 200 us. limit_quiet compares VOUT at 10 mA with VOUT at 10 uA, and limit_onset finds the load where VOUT first falls 1 %, at every corner, over 40 mismatch samples at slow_cold, and at code 31. en_high_volts gives EN's rising threshold in volts with VIN at 1.5 V and 1.98 V, from the enable block alone on its schematic. en_open leaves EN connected only to 1 pF on 1 us and 100 us VIN ramps, and en_open_current takes the VIN pin current then. iq_en_logic compares the supply current with EN at 1.2 V and at VIN. function_ibias and phase_margin_ibias run the regulation and loop benches with IBIAS at 1.4 uA and 2.6 uA. The rows from pg_rising to pg_falling_mc hold the power-good block alone on its schematic, bench pgood. VOUT ramps from 1.0 V to 1.25 V and back over 1 ms each way, and pg_rising, pg_falling and pg_hysteresis give the VOUT where PG crosses VOUT/2 as fractions of 4/3 VREF, with pg_rising_mc at slow_cold and pg_falling_mc at fast over 40 mismatch samples. pg_filter_low and pg_filter_hold step VOUT from 1.2 V to 1.0 V in 1 us, pg_sink holds PG sinking 10 uA in power-down with VOUT at 0 V while VIN rises from 0.9 V, and pg_collapse drops VOUT to 0 V. On the regulator, pg_step holds PG through the load step, pg_startup and pg_wake hold PG low until VOUT passes 1.110 V after power-up and after EN's rise, pg_off holds PG low sinking 10 uA with EN low, with VIN at 1.2 V and without IBIAS, and pg_bias_fade and pg_bias_fade_peak fade IBIAS from 2 uA to 0 over 1 ms and back with 120 kOhm on VOUT.

The drawn cells have configurations of their own, which run DRC, LVS and extraction on each cell, and the LEF check on the regulator.

| Configuration | Row | Limit | Figures, extracted |
|---|---|---|---|
| signoff/nagel_ldo.toml | top_function, the regulation error of the drawn regulator | at most 3 % | 0.0075 % typical, 0.0075 to 0.050 % over the corners, `signoff run signoff/nagel_ldo.toml` |
| signoff/nagel_core.toml | core_function, the regulation error with the core drawn and the pass array schematic | at most 3 % | 0.024 % typical, 0.012 to 0.038 % over the corners, `signoff run signoff/nagel_core.toml` |
| signoff/nagel_pass.toml | pass_drive, the drain current at VIN 1.49 V, GATE 0.35 V, VOUT 1.2 V | at least 10.04 mA | 10.89 mA at slow_cold, 42.26 mA at slow_hot, `signoff run signoff/nagel_pass.toml` |

The model's budget at the worst corner gives an untrimmed error of at most 0.89 % (fast), with 40 mismatch samples of the divider and the amplifier added in magnitude to the systematic error. This figure comes from the model, bench model of `signoff run signoff/nagel.toml`, with its parameters from the extracted core and pass array. The datasheet gives every term.

![Load step at four corners](doc/step.png)

![Loop gain at typical](doc/loop.png)

![VOUT against load current to a short](doc/limit.png)

The first two plots are made by `make plots` from the run folders of `signoff run signoff/nagel.toml` on the extracted regulator, and the datasheet shows the PSRR, noise and start-up plots too. The third is made by `make limit-curve` on the extracted regulator, and shows where the current limit takes over.

![Layout of nagel_ldo](doc/nagel_ldo.png)

The layout picture is drawn by `make layout-png` from the GDS that `make layout` builds.

## Ports

| Block | Ports, in order | Contents |
|---|---|---|
| nagel_ldo | VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VOUT PG | nagel_core and nagel_pass, drawn as one cell, with the divider sensing VOUT at the pin |
| nagel_core | VIN VSS VREF IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 GATE VOUT VSENSE ADPT PG | nagel_enable, nagel_bias, nagel_ea, nagel_divider, nagel_trim and nagel_pgood, drawn as one cell |
| nagel_enable | VIN VSS EN VREF IBIAS PD PDB | EN comparator against VREF on a quarter-unit tail from IBIAS with about 50 mV of hysteresis and a quarter-unit pull-down on EN, under-voltage comparator of a 32-unit res_high_po divider of VIN against VREF on a tail mirrored from IBIAS, and the gates that make PD and PDB |
| nagel_bias | VIN VSS IBIAS VOUT BP BPC BNC BN REL PD PDB | cascoded mirrors from IBIAS with series switches in the IBIAS legs, the power-down clamps, the 50 uA bleed, the overshoot sink and the power-down discharge on VOUT |
| nagel_ea | VIN VSS REF FB OUT ADPT BP BPC BNC BN REL PDB | folded cascode with nfet_01v8_lvt inputs, adaptive bias, the large-error detector with its release and boost paths, the current limit on OUT, the start-up hold on OUT, which PDB resets |
| nagel_divider | VSENSE TOP BOT FB VOUT GATE VSS PDB | eight 30 kOhm res_high_po units, two for R1 from VSENSE to TOP and six for R2 from BOT, with a foot switch that PDB opens, Cf 5.9 pF from VSENSE to FB and Cc 11.8 pF on cap_mim_m3_1 |
| nagel_trim | VIN VSS VREF TOP BOT FB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 | 64 equal res_high_po segments of about 416 Ohm from TOP to BOT, and a binary tree of 62 pfet_01v8_lvt switches in an n-well on TOP that connects tap K(code) to FB, one level a bit, driven through two inverters a bit on VIN, and the feedback clamp from FB to TOP gated by VREF. Written by `scripts/trim_netlist.py` |
| nagel_pgood | VIN VSS VOUT VREF IBIAS PD PG | power-good output, a 31-unit res_high_po divider of VOUT against VREF on a quarter-unit tail from IBIAS with a switched tap for hysteresis, a 1.5 pF filter on the comparator output that power-down empties, and PG pulled up from VOUT through a PMOS and an NMOS and down from the VIN side |
| nagel_pass | VIN GATE VOUT SENSE | 250 fingers of 10 um by 0.18 um, and one more as the 1:250 sense finger, drawn as one cell |
| nagel_wires | VIN_PIN VIN VOUT_PIN VOUT GATE_TAP GATE SENSE ADPT VSENSE_TAP VSENSE VSS | wiring between the drawn cells for the loop and headroom benches, written by `scripts/wires_from_top.py` from the regulator's extraction, with the hand estimates of the strap and gate-bus resistance that extraction leaves out. spice/nagel_wires.spice is the estimate made before the top was drawn, and only the core's own configuration still uses it |

The regulator pins are those of nagel_ldo. EN high turns the regulator on and EN low powers it down, with VOUT pulled to VSS by a discharge that sinks 0.44 mA at 1.2 V at typical. Tie EN to VIN if you do not use it, but only where VREF has settled before VIN reaches the lockout's rising threshold, about 1.41 V. Otherwise drive EN high only after VREF has settled, since every threshold of the regulator, PG's among them, is a ratio to VREF. TRIM0 to TRIM4 are static CMOS inputs referred to VIN, TRIM0 the least significant bit. Code 16 (TRIM4 high, the others low) is the untrimmed setting, and each code up raises VOUT by about 0.2 %. Every bench sets code 16 through 1 kOhm unless it drives the trim. EN is compared with VREF, so its rising threshold is 0.908 to 0.920 V at every corner with VIN at 1.5 V and 1.98 V (bench en_level on the schematic of nagel_enable), and an open EN is held low by a pull-down of about 0.45 uA. PG is at VOUT's level while VOUT is good and is pulled low, sinking 10 uA at under 0.1 V, while VOUT is below its threshold, in power-down, under the lockout and without IBIAS. On the schematic of the block (bench pgood of `signoff run signoff/nagel.toml`) it rises at 0.943 to 0.949 and falls at 0.919 to 0.927 of 4/3 VREF. On the extracted regulator it rises 2.1 to 3.2 us after VOUT passes 1.110 V (benches startup and wake), and on the block it falls 4.0 to 4.2 us after VOUT steps to 1.0 V (bench pgood_filter). The datasheet gives EN's and PG's levels and timing. The regulator also stays powered down while VIN is below the under-voltage threshold and while IBIAS is absent, so IBIAS may arrive before or after VIN. Each wake-up, whether from EN, from VIN or from IBIAS, repeats the start-up sequence, since power-down empties the start-up hold's capacitor. Every bench ties EN to VIN through 1 kOhm unless it drives EN, and loads PG with 1 pF. The bench supplies VIN from {vdd} through 1 Ohm, VREF at 0.9 V through 10 kOhm and IBIAS as 2 uA drawn from VIN with 100 MOhm across the source. The load is a current source in parallel with 200 pF, with 1 us edges.

Every current ratio is a count of whole unit fingers of one width and length, so each mirror stays in one model bin. The NMOS unit is w=4 l=2 at 2 uA and the PMOS unit w=8 l=2.5 at 1 uA. doc/layout.rst gives the floorplan of the three drawn cells, their pins and the hand estimate of the strap resistance. An integrator places the regulator from its LEF abstract, which `make layout` writes to build/lef/nagel_ldo.lef.

## Model

`model/nagel_model.py` holds the model's equations, one function a term, with the symbols of the datasheet. The output is VOUT = (VREF + Vos) / beta, where beta is the divider ratio FB/VSENSE at the code in use and Vos the amplifier's input error. Vos is the offset at 1 mA and VIN 1.8 V, plus a load term and a line term. The load term is the gate swing that the load step needs, from the pass array's gm, divided by the amplifier's gain along that swing, plus the offset that the adaptive bias adds at the new load. The line term is the gate swing beyond the supply step, from gm and gds, over the gain, plus the amplifier's own offset per volt of supply. The random part takes the worst of 40 mismatch samples of beta and of Vos. After a trim at 27 C, VIN 1.8 V and 1 mA, what remains is the drift of the offset and ratio terms from 27 C to the corner, the adaptive bias's load-dependent offset, the load and line terms and half a step. The output noise adds the amplifier's noise referred to its input and the 10 kOhm reference source's noise, each with the noise gain |1 + Z1/R2|, and both divider resistors' noise currents through Z1, where Z1 is R1 in parallel with Cf.

The bench `model` (`model/bench.py`) runs once at each corner under `signoff`, and none of its block runs holds a closed regulation loop. Beta and the trim step come from the schematic divider and trim alone with VSENSE held, at every code. The gate, gm and gds at each load come from the extracted pass array alone with VOUT held at 1.2 V. The offset and gain come from the schematic amplifier and bias with PD and PDB driven from sources, VOUT and GATE held, ADPT fed by the pass array's sense finger, and FB searched for zero output current. It repeats the divider and amplifier runs for 40 mismatch samples with seeds 1 to 40, and measures Cf in the extracted core. It then simulates the extracted regulator at 10 uA, 1 mA and 10 mA at code 16 and prints the difference from the model at each load (rows model_dc_10u, model_dc_1m and model_dc_10m). It trims the extracted regulator at 27 C, VIN 1.8 V and 1 mA as bench trimmed_error does, and sets the model's trimmed VOUT against it (rows model_trimmed_10u, model_trimmed_1m and model_trimmed_10m). Row model_trimmed_worst holds the model's worst trimmed error over its 40 samples to 0.5 %, beside row trimmed_error on the regulator. A corner takes 2 to 4 minutes. The datasheet shows the budget term by term and names the run behind each term.

## Running it

You need the tools below on PATH. The chip machine kind of this project ships all of them.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command, which builds nothing and judges every row, DRC, LVS, extraction and the LEF |
| ngspice 45 | every bench and the model's block runs |
| Magic 8.3 | the layout scripts, with the kit's device generators, and the LEF abstract |
| SKY130 kit under `$PDK_ROOT` | device models and Magic's technology |
| Python 3 with numpy, scipy, pytest and matplotlib | the model, tests, tables and plots, installed into `build/venv` by `.ci/run` |
| `$PYTHON_EXE` with the klayout module | the layout pictures |

To run the regulator at typical and print its main figures, use:

```
make typical
```

To pass the tests, use:

```
make test
```

`make test` builds the GDS of the core, the pass array and the regulator and the regulator's LEF (`make layout`), extracts the three cells and merges their parallel fingers (`make extracted`), runs the pytest tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. `.ci/run` installs the Python packages and calls `make test`. Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that everything which failed is on the pending list, so the design is not signed off yet.

The pytest tests check the project's own measurement code. `tests/test_benches.py` runs every committed bench deck on a stand-in circuit from `tests/cases/` whose answer is known, tight enough to catch a factor of 2, a swapped edge or a wrong sign, and a broken stand-in for each bench must leave its figure out. `tests/test_model.py` checks the model's budget and noise terms against hand-computed answers, its worst-case picks with unequal inputs in both orders, and the model bench's readers on missing, empty and garbled simulator output. `tests/test_netlists.py` checks the finger merge and the wiring script on small netlists. None of them tests the checks that `signoff` makes.

Eight planted faults are patches in `tests/faults/` that `signoff` applies to a copy of the project. cc_to_ground ties Cc to VSS instead of VOUT in the schematic and the layout, and must fail phase_margin_10u. divider_unit leaves one of the six R2 units out of the divider in the schematic and the layout, and must fail function_typical. cf_flipped draws the Cf array turned over, and must fail the core's LVS. discharge_on_pdb gates the output discharge from PDB instead of PD in the schematic and the layout, so VOUT stays charged in power-down and the discharge loads VOUT while the regulator runs, and must fail off_vout. trim_bits_swapped swaps the gates of the tree's first two levels in the schematic and the layout, so the codes step through taps 0, 2, 1, 3, and must fail trim_step_max. ea_pair_split draws the amplifier's FB input device at half the width of its REF device, in the schematic and the layout, and must fail ea_offset. Run once outside CI on a patched copy of the schematic at typical, before the injectors were lengthened and Cf moved to FB, it moved the model's VOUT to 1.22658, 1.22708 and 1.23009 V at 10 uA, 1 mA and 10 mA and the regulator's to 1.22659, 1.22712 and 1.23009 V, so the model follows a fault in the amplifier. limit_pullup_units draws the current limit's pull-up with 4 fingers instead of 32, in the schematic and the layout, and must fail short_current. pgood_tap_off takes the power-good comparator's input one unit of the divider above its tap in the schematic, and must fail pg_rising.

While you design, run one bench at one corner with `signoff sim signoff/nagel.toml BENCH --corner typical`. `make layout` builds the GDS and the LEF, `make extracted` the netlists that signoff/nagel.toml simulates, `make layout-png` redraws the layout pictures, and `make plots`, `make results` and `make datasheet` redraw the plots, the results table and the datasheet's tables from the last `make signoff`. Four targets run once outside CI and keep their records: `make crossings` runs the regulation, loop, step, release, start-up, headroom, PSRR, wake-up, EN glitch, under-voltage, brown-out, bias-loss, EN window, trim step, trimmed error, short and limit benches at thirteen crossings of the ranges and writes doc/crossings.rst, `make startup-slow` runs the start-up bench with a 1 ms ramp, and `make wire-margin` runs the step with 50 fF more on REL, FB and X. `make limit-curve` ramps the load from 120 kOhm to a 1 Ohm short at typical and fast and draws doc/limit.png.

## Open items

`signoff/pending` lists every unmet row and every part not built yet, and CI prints it. Two rows of the current limit are missed. limit_quiet_mc holds VOUT at 10 mA within 0.1 % of its 10 uA value in 40 samples at slow_cold, and reaches 0.35 %, but the spread is the adaptive bias's load-dependent offset and not the limit, whose pull-up is off at 10 mA in every sample. overload_return_peak holds the peak after a 40 Ohm overload is released to 1.32 V, and reaches 1.368 V at slow_hot, since that release is a 22 mA load step in 10 ns. doc/design_notes.rst gives both causes. Row en_open holds VOUT to 50 mV with EN open on 1 us and 100 us VIN ramps, and reaches 189 mV at slow_hot on the 1 us ramp. EN held low through 1 kOhm gives nearly the same, so the rise comes from the power-up itself, while the pass gate lags VIN below 0.9 V, and not from the EN input. Three changes to the gate's pull-up and the discharge were run and none reached 50 mV, as doc/design_notes.rst records. The PSRR at 1 MHz stretch row is missed at every corner, 0.62 dB at slow_hot to 1.63 dB at slow_cold on the extracted regulator, against 20 dB, as the plan review predicted for this architecture. It gates nothing and is printed with its figure.

The plan budgets 96.5 uA of quiescent current with EN and power-good in place. Row quiescent_current reads 95.05 uA at typical on the extracted regulator, 2.4 uA more than before the EN comparator, its pull-down and the power-good block were added.

The specification names schematic transistors for output_error_mc. Its 40-sample run here uses the extracted regulator, with the kit's mismatch on every merged finger, and the schematic Monte Carlo is not run.

These were not run. Antenna rules are not checked. The specification asks for output_noise from schematic .noise, and the noise bench runs .noise on the extracted regulator instead. The model's noise, built from the schematic amplifier and bias, agrees with it within 1 % at every corner. Magic extracts capacitance only here, so the resistance of the VIN and VOUT straps (about 0.2 Ohm each with the load spread along them) is in no simulated netlist except the loop and headroom benches, which take it from the hand estimate in nagel_wires. Mismatch is not simulated in the drawn cells' own configurations. The crossings run without mismatch, and `make crossings` does not yet run the EN level, open-EN, power-good and bias-fade benches. Mismatch is run on the PG thresholds only, not on the PG filter, sink and collapse rows. The start-up bench's 10 uA load is a current source, as the specification sets, so it pulls VOUT below ground while the start-up hold keeps the pass off, down to about -0.47 V at slow_cold on a 100 us ramp. A real digital load draws no current there. The loop bench at every corner and the headroom bench at typical and slow_cold reach their operating point only through ngspice's transient fallback, which the sign-off notes, since the high-gain chain from the enable block's comparators to PD defeats gmin and source stepping. The design review found the fallback still needed with the Schmitt trigger's feedback, its hysteresis switch and the leaker removed, and the operating point converging at once with PD and PDB held from sources, and it found the fallback's operating point at slow_cold to be the one that a 300 us transient reaches. Each prints VOUT at its operating point, and every one of those runs sits within 0.6 mV of 1.2 V. Bench trimmed_error now needs the same fallback for at least one of its operating points in 132 of its 160 runs on the extracted regulator. On the schematic at typical it needed it once with the feedback clamp and once without, with the same trimmed VOUT within 0.02 mV, so the clamp is not its cause. That bench prints the code that it finds and VOUT at each point.

`.ci/run` installs the Python packages, runs `make typical`, the layout, the extraction, the pytest tests and `signoff run` on the four configurations. Its CPU time, user plus system of `time bash .ci/run`, must stay under 200 minutes so that a 2-core machine ends it well within CI's 120-minute limit, and it is over that now. Clean-clone runs of `.ci/run` with an empty HOME on 8 otherwise idle cores took 68 min 34 s and 388.0 CPU minutes (384.3 user and 3.8 system) for the commit that added EN levels and power-good, and 82 min 12 s and 458.0 CPU minutes (453.6 user and 4.5 system) for the datasheet's later corrections, with no change to the circuits or benches between them. `make typical` took about 30 minutes of the first run's wall time, since it runs the 40 typical-corner samples of its benches on 2 jobs before `signoff run` runs them again. `make signoff` alone, the four configurations, took 47 min 14 s and 356.4 CPU minutes (352.9 user and 3.5 system). By the run folders, the step bench takes about 113 of those minutes, mostly the 40 samples of recovery_fall_mc at four corners, trimmed_error 42, the regulation bench 38, mostly the 40 samples of startup_mc at four corners, the model 20 and the enable block bench 17. The EN and power-good benches add about 19. signoff/pending carries this as item ci_cpu_time. The model bench takes 3 to 6 minutes a corner, and signoff/nagel.toml gives it a time-out of 15 minutes.

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | the regulator's pins, conditions and electrical characteristics, the model's budget and noise, and the plots |
| doc/design_review.rst | each finding of the plan reviews, with its fix and the run that covers it |
| doc/design_notes.rst | design failures met on the way, with cause and fix |
| doc/layout.rst | floorplan, matching, pins and strap resistance of the drawn cells |
| doc/crossings.rst | every row at thirteen crossings of the ranges that CI does not run, written by `make crossings` |
