# NAGEL

NAGEL is a capacitor-less 1.2 V low-dropout regulator for a digital domain on SKY130. It delivers 10 uA to 10 mA from a 1.5 V to 1.98 V input, from -40 C to 125 C, with no output capacitor beyond the domain's own 200 pF. A pfet_01v8 common-source pass device is driven by an NMOS-input folded-cascode error amplifier. The loop is compensated by a Miller capacitor Cc from the pass gate to VOUT together with a feedback capacitor Cf across the upper divider resistor. A 50 uA bleed keeps the light-load output pole high, and a 1:250 sense finger of the pass array feeds adaptive bias into the amplifier. A large-error detector in the amplifier releases the gate and sinks VOUT on overshoot and boosts the gate down on undershoot. A start-up hold keeps the pass gate at VIN until the bias has settled, so a fast supply ramp cannot carry VOUT up with it.

The circuits are hand-written SPICE subcircuits in `spice/`, one block a file. The core (amplifier, bias, divider, Cc and Cf) and the pass array are drawn by two Magic scripts in `layout/`, and every locked row is judged on their extracted netlists by the project's sign-off command, `signoff`, on ngspice. The wiring between the two cells is still an estimate until the regulator top is drawn.

## Block diagram

```
                                                          ┌──────── Cc ──────────┐
           ┌────────────┐               ┌────────────┐    │   ┌─────────────┐    │
IBIAS ────►│ nagel_bias ├──────────────►│  nagel_ea  ├────┴──►│ nagel_pass  ├────┴───► VOUT
           └──┬───────▲─┘ BP BPC BNC BN └─┬──┬───┬─┬─┘ GATE   └──────┬──────┘    │
              │ bleed │      REL          │  │FB │ │ ADPT            │ SENSE     │
              │ sink  └───────────────────┘  │   │ └─────────────────┘           │
              │                       VREF ──┘   │                               │
              │                            ┌─────┴────────┐                      │
              │                            │nagel_divider │◄──────── VSENSE ─────┤
              │                            │ R1 ‖ Cf, R2  │                      │
              │                            └──────────────┘                      │
              └──────────────────────────────────────────────────────────────────┘
```

VIN and VSS reach every block and are not drawn. The bleed, the overshoot sink, Cc and the pass drain meet at VOUT, and the divider senses it through VSENSE. REL carries the detector's overshoot current from the amplifier to the sink in the bias block. nagel_bias, nagel_ea and nagel_divider together are the drawn cell nagel_core.

## Results

Every row is judged at the four corners of the locked limits: typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.5 V, -40 C), slow_hot (ss, 1.5 V, 125 C) and fast (ff, 1.98 V, 125 C), unless the row names fewer. "extracted" in the From column means the extraction of the drawn core and pass array, with the wiring between them estimated. The Python model is not built yet, so its three rows are not measured. headroom_1m and headroom_10m read device saturation voltages, which an extraction renumbers, so their bench runs the schematic of the amplifier and bias with the extracted pass array. ea_offset also runs the amplifier and bias as schematic, because the drawn core holds them together with the divider.

<!-- results table, written by scripts/results_table.py -->
| Row | Limit | Typical | Worst | Worst at | From | Status |
|---|---|---|---|---|---|---|
| function_typical | at most 3 % | 0.03608 | 0.03608 | typical | extracted | met |
| function | at most 3 % | 0.03608 | 0.05483 | fast | extracted | met |
| startup | at most 20 us | 9.72 | 10.77 | slow_cold | extracted | met |
| phase_margin_10u | at least 45 deg | 55.91 | 55.91 | typical | extracted | met |
| phase_margin_1m | at least 45 deg | 89.37 | 89.21 | fast | extracted | met |
| phase_margin_10m | at least 45 deg | 86.35 | 86.26 | slow_cold | extracted | met |
| recovery_rise | at most 2 us | 1.028 | 1.133 | slow_hot | extracted | met |
| recovery_fall | at most 2 us | 1.442 | 1.597 | slow_hot | extracted | met |
| undershoot | at most 250 mV | 155.2 | 181.3 | slow_hot | extracted | met |
| overshoot | at most 250 mV | 56.4 | 75.09 | slow_hot | extracted | met |
| output_error_mc | at most 3 % |  | 0.7119 | slow_cold sample 35 | extracted | met |
| psrr_1k | at least 40 dB | 55.78 | 52.58 | slow_hot | extracted | met |
| psrr_1m | at least 20 dB | 1.579 | 0.597 | slow_hot | extracted | missed (stretch) |
| quiescent_current | at most 100 uA | 89.32 | 89.32 | typical | extracted | met |
| output_noise | at most 60 uVrms | 32.09 | 39.39 | slow_hot | extracted | met (stretch) |
| model_dc_10u | at most 2 mV | | | | | not measured |
| model_dc_1m | at most 2 mV | | | | | not measured |
| model_dc_10m | at most 2 mV | | | | | not measured |
| pass_drive | at least 10.04 mA |  | 10.89 | slow_cold | extracted | met |
| ea_offset | at most 10 mV |  | 3.746 | slow_cold sample 10 | schematic amplifier and bias, extracted pass | met |
| rebound_rise | at most 250 mV | 0 | 0.0003628 | fast | extracted | met |
| dip_fall | at most 250 mV | 7.455 | 7.904 | fast | extracted | met |
| release_sink | at least 0.05 mA | 0.4217 | 0.3163 | slow_hot | extracted | met |
| release_pullup | at least 10 uA | 28.47 | 23.14 | slow_hot | extracted | met |
| release_rest | at most 3 uA | 0.0014 | 0.0016 | slow_cold | extracted | met |
| recovery_fall_mc | at most 2 us |  | 1.722 | slow_hot sample 32 | extracted | met |
| startup_mc | at most 20 us |  | 11.1 | slow_cold sample 16 | extracted | met |
| recovery_fall_partial | at most 2 us |  | 1.913 | typical step_high=1m | extracted | met |
| startup_peak | at most 1.32 V |  | 1.242 | fast ramp=100u ref_ramp=0 | extracted | met |
| restart_peak | at most 1.32 V |  | 1.274 | slow_cold restart=1 | extracted | met |
| headroom_1m | at least 50 mV | 121.4 | 94.29 | slow_cold | schematic amplifier and bias, extracted pass | met |
| headroom_10m | at least 50 mV | 85.4 | 66.15 | slow_cold | schematic amplifier and bias, extracted pass | met |

Figures from `signoff run signoff/nagel.toml`, on the netlist that the From column names.
<!-- end of results table -->

The rows after the model's three are the project's own. pass_drive holds the pass array at its weak end, and ea_offset holds the amplifier's offset budget over 40 mismatch samples. rebound_rise and dip_fall hold the swing the other way after each load edge. The three release rows hold the overshoot sink and the gate pull-up with VOUT held 100 mV high, and the sink at rest. recovery_fall_mc and startup_mc run the step and power-up over 40 mismatch samples at every corner, because the release and boost paths close only on large signals and the loop bench cannot see them. recovery_fall_partial runs the step to 0.3, 1 and 3 mA. startup_peak holds VOUT while VIN ramps in 1 us or 100 us, with the reference present or ramping with VIN. headroom_1m and headroom_10m hold the amplifier's PMOS stack and NMOS mirror at least 50 mV above saturation.

The drawn cells have configurations of their own, which run DRC, LVS and extraction on each cell.

| Configuration | Row | Limit | Figures, extracted |
|---|---|---|---|
| signoff/nagel_core.toml | core_function, the regulation error with the core drawn and the pass array schematic | at most 3 % | 0.036 % typical, 0.023 to 0.055 % over the corners, `signoff run signoff/nagel_core.toml` |
| signoff/nagel_pass.toml | pass_drive, the drain current at VIN 1.49 V, GATE 0.35 V, VOUT 1.2 V | at least 10.04 mA | 10.89 mA at slow_cold, 42.26 mA at slow_hot, `signoff run signoff/nagel_pass.toml` |

![Load step at four corners](doc/step.png)

![Loop gain at typical](doc/loop.png)

Both plots are made by `make plots` from the run folders of `signoff run signoff/nagel.toml` on the extracted core and pass array.

## Ports

| Block | Ports, in order | Contents |
|---|---|---|
| nagel_ldo | VIN VSS VREF IBIAS VOUT | nagel_core, nagel_pass and nagel_wires |
| nagel_core | VIN VSS VREF IBIAS GATE VOUT VSENSE ADPT | nagel_bias, nagel_ea and nagel_divider, drawn as one cell |
| nagel_bias | VIN VSS IBIAS VOUT BP BPC BNC BN REL | cascoded mirrors from IBIAS, the 50 uA bleed and the overshoot sink on VOUT |
| nagel_ea | VIN VSS REF FB OUT ADPT BP BPC BNC BN REL | folded cascode with nfet_01v8_lvt inputs, adaptive bias, the large-error detector with its release and boost paths, the start-up hold on OUT |
| nagel_divider | VSENSE FB VOUT GATE VSS | eight 30 kOhm res_high_po units (two for R1, six for R2), Cf 5.9 pF and Cc 11.8 pF on cap_mim_m3_1 |
| nagel_pass | VIN GATE VOUT SENSE | 250 fingers of 10 um by 0.18 um, and one more as the 1:250 sense finger, drawn as one cell |
| nagel_wires | VIN_PIN VIN VOUT_PIN VOUT GATE_TAP GATE SENSE ADPT VSENSE_TAP VSENSE VSS | estimated wiring between the drawn cells, with the strap and gate-bus resistance that extraction leaves out |

The regulator pins are those of nagel_ldo. IBIAS should be present no later than VIN. The start-up hold keeps GATE at VIN while the bias is down, so VOUT stays low while IBIAS is absent. Review runs outside CI, on the hold before its reset was added, peaked at 1.21 V with IBIAS up to 100 us late. The hold is released about 2 us after the bias comes up, and it is reset when the NMOS bias falls. The bench supplies VIN from {vdd} through 1 Ohm, VREF at 0.9 V through 10 kOhm and IBIAS as 2 uA drawn from VIN with 100 MOhm across the source. The load is a current source in parallel with 200 pF, with 1 us edges.

Every current ratio is a count of whole unit fingers of one width and length, so each mirror stays in one model bin. The NMOS unit is w=4 l=2 at 2 uA and the PMOS unit w=8 l=2.5 at 1 uA. doc/layout.rst gives the floorplan of both cells, their pins and the hand estimate of the strap resistance.

## Running it

You need the tools below on PATH. The chip machine kind of this project ships all of them.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command, which builds nothing and judges every row, DRC, LVS and extraction |
| ngspice 45 | every bench |
| Magic 8.3 | the layout scripts, with the kit's device generators |
| SKY130 kit under `$PDK_ROOT` | device models and Magic's technology |
| Python 3 with numpy, scipy, pytest and matplotlib | tests and plots, installed into `build/venv` by `.ci/run` |
| `$PYTHON_EXE` with the klayout module | the layout pictures |

To run the regulator at typical and print its main figures, use:

```
make typical
```

To pass the tests, use:

```
make test
```

`make test` builds both cells' GDS from the scripts in `layout/`, runs the pytest tests of the bench measurements, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. `.ci/run` installs the Python packages and calls `make test`. Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that everything which failed is on the pending list, so the design is not signed off yet.

The pytest tests in `tests/test_benches.py` check the measurement code of every bench. Each test runs the committed deck on a stand-in circuit from `tests/cases/` whose answer is known, tight enough to catch a factor of 2, a swapped edge or a wrong sign, and a broken stand-in for each bench must leave its figure out. They do not test the checks that `signoff` makes.

Two planted faults are patches in `tests/faults/` that `signoff` applies to a copy of the project. cc_to_ground ties Cc to VSS instead of VOUT in the schematic and the layout, and must fail phase_margin_10u. cf_flipped draws the Cf array turned over, and must fail the core's LVS.

While you design, run one bench at one corner with `signoff sim signoff/nagel.toml BENCH --corner typical`. `make layout` builds the GDS, `make layout-png` redraws the layout pictures, and `make plots` and `make results` redraw the plots and the results table from the last `make signoff`. Three targets run once outside CI and keep their records: `make crossings` runs the regulation, loop, step, release, start-up, headroom and PSRR benches at thirteen crossings of the ranges and writes doc/crossings.rst, `make startup-slow` runs the start-up bench with a 1 ms ramp, and `make wire-margin` runs the step with 50 fF more on REL, FB and X.

## Open items

`signoff/pending` lists every unmet row and every part not built yet, and CI prints it. Today it holds the Python model with its three rows and the circuit fault that must move a model figure, the drawn regulator top, and the datasheet. Every locked row runs on the extracted core and pass array, but the wiring between them is still an estimate until the top is drawn, and the list says so. It also holds two design misses that CI does not run. A power cycle at ss, 1.98 V and -40 C lifts VOUT to 1.343 V against 1.32 V, and a VIN dip below the specification's 1.5 V that returns within 1 us lifts VOUT to 1.24 to 1.52 V, because the start-up hold does not act again in a brown-out. The PSRR at 1 MHz stretch row is missed at every corner (0.6 dB to 1.6 dB on the extracted cells, against 20 dB), as the plan review predicted for this architecture. It gates nothing and is printed with its figure.

CI runs `signoff run` on three configurations in about 32 minutes on 8 cores, most of it in the 40-sample step and start-up runs on the extracted cells.

## Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | each finding of the plan reviews, with its fix and the run that covers it |
| doc/design_notes.rst | design failures met on the way, with cause and fix |
| doc/layout.rst | floorplan, matching, pins and strap resistance of the drawn cells |
| doc/crossings.rst | every row at thirteen crossings of the ranges that CI does not run, written by `make crossings` |
