"""NAGEL model bench"""

# Runs once a corner under signoff. It simulates the blocks, fits the model's
# parameters, predicts VOUT at the three loads, simulates the whole regulator
# at the same loads and prints both, with the noise of each.

import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import nagel_model as model  # noqa: E402

ROOT = os.getcwd()
VREF = 0.9
REF_RESISTANCE = 10e3
NOMINAL_VIN = 1.8
SAMPLES = 40
SEARCH_SPAN = 0.02
GATE_SPAN = 0.8
STEPS = 19
GATE_STEPS = 16
SAMPLE_GATE_SPAN = 0.05
SAMPLE_GATE_STEPS = 12
GATE_STEP = 1e-4
GAIN_STEP = 2e-6
NOISE_LOAD = 1e-3
START_NODES = ("adpt", "ibias", "en", "ref")


# Simulator runs

def run_deck(folder, name, text):
    """Write a deck into the run folder, run ngspice on it, return its output."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}.sp, exit {result.returncode}")
    for line in output.splitlines():
        if re.match(r"\s*error", line, re.IGNORECASE) or "no such vector" in line:
            raise RuntimeError(f"ngspice error in {name}.sp: {line.strip()}")
    return output


def read_columns(path, count):
    """Columns of a wrdata file, x and y pairs, each vector's y kept."""
    if not os.path.exists(path):
        raise ValueError(f"{path}: simulator output is missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: unreadable line '{line.strip()}'") from None
            if len(values) != 2 * count:
                raise ValueError(f"{path}:{number}: {len(values)} columns, expected {2 * count}")
            rows.append(values)
    if not rows:
        raise ValueError(f"{path}: simulator output is empty")
    if len(rows) < 2:
        raise ValueError(f"{path}: simulator output holds one point, a curve needs two")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: simulator output holds a value that is not finite")
    return [table[:, 0]] + [table[:, 2 * index + 1] for index in range(count)]


def read_values(output, names, source):
    """Values printed as 'name = number' in a simulator's output."""
    values = {}
    for name in names:
        match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", output, re.MULTILINE)
        if not match:
            raise ValueError(f"{source}: no value for {name}")
        values[name] = float(match.group(1))
    return values


# Decks

def header(seed=None):
    """The corner's header, with mismatch switched on for a sample."""
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        text = handle.read()
    if seed is None:
        return text
    text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    text = re.sub(r"^\.option seed=\S*", f".option seed={seed}", text, flags=re.MULTILINE)
    seeded = re.search(rf"^\.option seed={seed}\s*$", text, flags=re.MULTILINE)
    if ".param MC_MM_SWITCH=1" not in text or not seeded:
        raise RuntimeError("cannot switch mismatch on in the corner's header")
    return text


def bisection(source, center, span, steps, measure, target, name):
    """Control lines that find the source value where measure falls to target.

    The measure falls as the source rises, so the loop keeps a bracket around
    the crossing and halves it a fixed number of times. DC sweeps run a
    hundred times slower than single operating points under the kit's
    compatibility mode, so the search is made of operating points. Each op
    opens a new plot, so the bracket is kept in shell variables, in uV from
    the centre because they hold six digits.
    """
    return f"""set low = {-span * 1e6:g}
set high = {span * 1e6:g}
repeat {steps}
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter {source} dc = {center} + middle * 1e-6
  op
  let measured = {measure}
  if measured > {target}
    set low = "$middle"
  else
    set high = "$middle"
  end
end
let {name} = {center} + ($low + $high) / 2 * 1e-6
alter {source} dc = {name}
op
let {name} = {center} + ($low + $high) / 2 * 1e-6
"""


def gate_bracket(vin, gates, load_name):
    """Centre, half span and steps of the GATE search for one load.

    A mismatch sample searches 50 mV either side of the nominal gate, in
    steps as fine as the first search's. Ops far out on the wide bracket need
    gmin stepping and took most of the bench's time.
    """
    if gates is None:
        return vin - GATE_SPAN, GATE_SPAN, GATE_STEPS
    return gates[load_name], SAMPLE_GATE_SPAN, SAMPLE_GATE_STEPS


def core_deck(head, vin, nodeset="", control=None, gates=None):
    """Extracted core and pass, VOUT held at 1.2 V and GATE held for each load.

    GATE is held first where the pass array delivers the load, then the sense
    input is searched for zero amplifier output current, around VREF / beta. Holding GATE keeps
    the adaptive bias at its closed-loop value. With GATE free, the sense
    current's feedback into the amplifier folds the output current over at
    fast, and a search on VSENSE alone finds the fold instead of the load.
    The nodeset, the core's nominal operating point, halves the time of a
    sample. Most ops of a mismatch sample still need gmin stepping, which the
    enable block's latches bring on.
    """
    searches = [f"""op
let center = {VREF} / (v(xcore.fb) / 1.2)
set center = "$&center"
echo "search_center = $center"
"""]
    for load_name, load in model.LOADS.items():
        searches.append("alter vsense dc = $center\n")
        center, span, steps = gate_bracket(vin, gates, load_name)
        searches.append(bisection("vgate", f"{center:.9g}", span, steps,
                                  "i(vhold) + i(vsense)", load, f"gate_{load_name}"))
        searches.append(bisection("vsense", "$center", SEARCH_SPAN, STEPS, "-i(vgate)", 0,
                                  f"sense_{load_name}"))
        searches.append(f"""let fb_{load_name} = v(xcore.fb)
let gate_{load_name} = v(gate)
let divider_{load_name} = -i(vsense)
let delivered_{load_name} = i(vhold) + i(vsense)
let output_{load_name} = i(vgate)
print sense_{load_name} fb_{load_name} gate_{load_name} divider_{load_name}
print delivered_{load_name} output_{load_name}
alter vsense dc = sense_{load_name} + {GAIN_STEP}
op
let fb_upper_{load_name} = v(xcore.fb)
let output_upper_{load_name} = i(vgate)
print fb_upper_{load_name} output_upper_{load_name}
alter vgate dc = v(gate) + {GATE_STEP}
op
let output_gate_{load_name} = i(vgate)
print output_gate_{load_name}
""")
    return f"""* NAGEL model, core operating points
{head}
.include {os.environ['SIGNOFF_NETLIST']}

* supply, bias and reference as in the benches
vsup vin 0 dc {vin}
ibias vin ibias dc 2u
ribias vin ibias 100meg
vref refsrc 0 dc {VREF}
rref refsrc ref 10k

* output and gate held, sense input searched
vhold out 0 dc 1.2
vsense sense 0 dc 1.2
vgate gate 0 dc {vin - 0.5}
ren vin en 1k
xcore vin 0 ref ibias en gate out sense adpt nagel_core
xpass vin gate out adpt nagel_pass
{nodeset}
.control
set num_threads=1
set numdgt = 12
{control if control is not None else "".join(searches)}.endc
.end
"""


def amplifier_deck(head, vin, control):
    """Schematic amplifier and bias with the extracted pass, FB driven.

    GATE is held at DC through a large inductor, so the operating point is
    set as in the core's search while the gate is free for the noise run.
    """
    return f"""* NAGEL model, amplifier
{head}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/spice/nagel_bias.spice
.include {ROOT}/spice/nagel_ea.spice
.include {ROOT}/spice/nagel_enable.spice
.option sparse

vsup vin 0 dc {vin}
ibias vin ibias dc 2u
ribias vin ibias 100meg
vref ref 0 dc {VREF}
vfb fb 0 dc {VREF} ac 1
vhold out 0 dc 1.2
vgate hold 0 dc {vin - 0.5}
lgate hold gate 1e9
ren vin en 1k
xen vin 0 en ref ibias pd pdb nagel_enable
xbias vin 0 ibias out bp bpc bnc bn rel pd pdb nagel_bias
xea vin 0 ref fb gate adpt bp bpc bnc bn rel pdb nagel_ea
xpass vin gate out adpt nagel_pass

.control
set num_threads=1
{control}.endc
.end
"""


def amplifier_noise_control(vin, load, table):
    """Hold GATE for the load, find FB for zero output current, then the noise."""
    gate = bisection("vgate", vin - GATE_SPAN, GATE_SPAN, GATE_STEPS, "i(vhold)", load, "gate_noise")
    feedback = bisection("vfb", VREF, SEARCH_SPAN, STEPS, "-i(vgate)", 0, "fb_noise")
    return f"""set numdgt = 12
{gate}{feedback}print fb_noise
noise v(gate) vfb dec 50 10 100k
setplot previous
wrdata {table} inoise_spectrum
"""


def cf_deck(head, instances):
    """The Cf units alone, their capacitance from the current at 1 MHz."""
    lines = "\n".join(f"xcf{index} top 0 {model_name} {size}"
                      for index, (model_name, size) in enumerate(instances))
    return f"""* NAGEL model, feedback capacitor
{head}
vtop top 0 dc 0 ac 1
{lines}

.control
ac lin 1 1meg 1meg
let cf = -imag(i(vtop)) / (2 * pi * 1e6)
print cf
.endc
.end
"""


def regulator_deck(head):
    """The whole regulator, powered up, at 10 uA, 1 mA and 10 mA."""
    return f"""* NAGEL model, whole regulator
{head}
.include {os.environ['SIGNOFF_NETLIST']}

vsup sup 0 pwl(0 0 10u {{vdd}})
rsup sup vin 1
ibias vin ibias pwl(0 0 10u 2u)
ribias vin ibias 100meg
vref refsrc 0 pwl(0 0 10u {VREF})
rref refsrc ref 10k
iload out 0 pwl(0 0 10u 10u 40u 10u 41u 1m 60u 1m 61u 10m 80u 10m)
cload out 0 200p
ren vin en 1k
xdut vin 0 ref ibias en out nagel_ldo

.control
set num_threads=1
save v(out)
tran 20n 80u
meas tran vout_10u avg v(out) from=36u to=40u
meas tran vout_1m avg v(out) from=56u to=60u
meas tran vout_10m avg v(out) from=76u to=80u
meas tran ripple_10m pp v(out) from=76u to=80u
set numdgt = 12
print vout_10u vout_1m vout_10m ripple_10m
.endc
.end
"""


def regulator_noise_deck(head):
    """The whole regulator at 1 mA, noise at VOUT over 10 Hz to 100 kHz."""
    return f"""* NAGEL model, whole regulator noise
{head}
.include {os.environ['SIGNOFF_NETLIST']}
.option sparse

vsup sup 0 dc {{vdd}}
rsup sup vin 1
ibias vin ibias dc 2u
ribias vin ibias 100meg
vref refsrc 0 dc {VREF} ac 1
rref refsrc ref 10k
iload out 0 dc {NOISE_LOAD}
cload out 0 200p
ren vin en 1k
xdut vin 0 ref ibias en out nagel_ldo

.control
op
print v(out)
noise v(out) vref dec 50 10 100k
set numdgt = 12
let total = onoise_total
print total
.endc
.end
"""


# Block results

def read_start_point(path):
    """Nodeset lines from an ngspice 'print all' file of node voltages.

    Only the core's and the pass array's own nodes and the undriven top nodes
    are kept, so no nodeset fights a source that the searches move.
    """
    if not os.path.exists(path):
        raise ValueError(f"{path}: simulator output is missing")
    lines = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
            if not match:
                raise ValueError(f"{path}:{number}: unreadable line '{line.strip()}'")
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}:{number}: unreadable value '{text}'") from None
            if not np.isfinite(value):
                raise ValueError(f"{path}:{number}: value is not finite")
            if "#" in name:
                continue
            if name.startswith(("xcore.", "xpass.")) or name in START_NODES:
                lines.append(f".nodeset v({name})={value:.9g}")
    if not lines:
        raise ValueError(f"{path}: no node of the core")
    return "\n".join(lines) + "\n"


def start_point(folder, name, head, vin):
    """The core's nominal operating point, as nodeset lines for its searches."""
    control = f"op\nset numdgt = 12\nprint all > {name}.txt\n"
    run_deck(folder, name, core_deck(head, vin, control=control))
    return read_start_point(os.path.join(folder, name + ".txt"))


def core_operating_points(folder, name, head, vin, nodeset="", gates=None):
    """beta, divider resistance, input offset and gain at each load, and the gates."""
    output = run_deck(folder, name, core_deck(head, vin, nodeset, gates=gates))
    center = read_values(output, ["search_center"], name + ".log")["search_center"]
    result = {"offset": {}, "gain": {}, "beta": {}, "r_total": {}, "gate": {}}
    quantities = ("sense", "fb", "gate", "divider", "delivered", "output",
                  "fb_upper", "output_upper", "output_gate")
    for load_name, load in model.LOADS.items():
        values = read_values(output, [f"{quantity}_{load_name}" for quantity in quantities],
                             name + ".log")
        value = {quantity: values[f"{quantity}_{load_name}"] for quantity in quantities}
        where = f"{name}, {load_name} load"
        gate_center, gate_span, _ = gate_bracket(vin, gates, load_name)
        model.check_bracket(value["gate"] - gate_center, (-gate_span, gate_span), where)
        model.check_bracket(value["sense"] - center, (-SEARCH_SPAN, SEARCH_SPAN), where)
        if abs(value["delivered"] - load) > 0.01 * load:
            raise ValueError(f"{where}: delivers {value['delivered']:g} A, not {load:g} A")
        transconductance = (value["output_upper"] - value["output"]) / (value["fb_upper"] - value["fb"])
        conductance = -(value["output_gate"] - value["output_upper"]) / GATE_STEP
        result["offset"][load_name] = value["fb"] - VREF
        result["gain"][load_name] = transconductance / conductance
        result["beta"][load_name] = value["fb"] / value["sense"]
        result["r_total"][load_name] = value["sense"] / value["divider"]
        result["gate"][load_name] = value["gate"]
    result["beta"] = result["beta"]["1m"]
    result["r_total"] = result["r_total"]["1m"]
    return result


def netlist_lines(path):
    """Lines of a netlist with its .include lines read in place."""
    lines = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields[:1] == [".include"] and len(fields) == 2:
                lines += netlist_lines(fields[1].strip('"'))
            else:
                lines.append(line)
    return lines


def feedback_capacitance(folder, head):
    """Cf from the capacitors between FB and VSENSE in the core's netlist."""
    instances = []
    inside = False
    for line in netlist_lines(os.environ["SIGNOFF_NETLIST"]):
        fields = line.split()
        if fields[:2] == [".subckt", "nagel_core"]:
            inside = True
        elif fields[:1] == [".ends"]:
            inside = False
        elif inside and len(fields) >= 4 and "cap_mim" in fields[3]:
            if {fields[1].lower(), fields[2].lower()} == {"fb", "vsense"}:
                instances.append((fields[3], " ".join(fields[4:])))
    if not instances:
        raise ValueError("no capacitor between fb and VSENSE in nagel_core")
    output = run_deck(folder, "feedback_capacitor", cf_deck(head, instances))
    return read_values(output, ["cf"], "feedback_capacitor.log")["cf"], len(instances)


def amplifier_noise_density(folder, head, vin, load):
    """The amplifier's noise referred to FB, at the FB that holds the load."""
    control = amplifier_noise_control(vin, load, "amplifier_noise.txt")
    output = run_deck(folder, "amplifier_noise", amplifier_deck(head, vin, control))
    fb = read_values(output, ["fb_noise"], "amplifier_noise.log")["fb_noise"]
    model.check_bracket(fb - VREF, (-SEARCH_SPAN, SEARCH_SPAN), "amplifier noise point")
    frequency, density = read_columns(os.path.join(folder, "amplifier_noise.txt"), 1)
    return frequency, density, fb


def regulator(folder, head):
    """Whole regulator's VOUT at each load and its output noise at 1 mA."""
    output = run_deck(folder, "regulator", regulator_deck(head))
    values = read_values(output, ["vout_10u", "vout_1m", "vout_10m", "ripple_10m"], "regulator.log")
    if values["ripple_10m"] > 1e-3:
        raise RuntimeError(f"VOUT moves {values['ripple_10m'] * 1e3:.2f} mV at 10 mA, not settled")
    noise = run_deck(folder, "regulator_noise", regulator_noise_deck(head))
    total = read_values(noise, ["total"], "regulator_noise.log")["total"]
    return {name: values["vout_" + name] for name in model.LOADS}, total


def say(text):
    print(f"model: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# Main

def main():
    folder = os.environ["SIGNOFF_DIR"]
    vin = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    head = header()

    say(f"core start point at VIN {vin} V")
    nodeset = start_point(folder, "start_point", head, vin)
    say(f"core sweep at VIN {vin} V")
    corner = core_operating_points(folder, "core_sweep", head, vin, nodeset)
    if abs(vin - NOMINAL_VIN) > 1e-9:
        say(f"core start point at VIN {NOMINAL_VIN} V")
        nominal_nodeset = start_point(folder, "start_point_nominal", head, NOMINAL_VIN)
        say(f"core sweep at VIN {NOMINAL_VIN} V")
        nominal = core_operating_points(folder, "core_sweep_nominal", head, NOMINAL_VIN,
                                        nominal_nodeset)
    else:
        nominal = corner
    beta = corner["beta"]

    # budget terms at each load
    terms = {}
    for load in model.LOADS:
        terms[load] = model.budget(VREF, beta, nominal["offset"]["10u"],
                                   nominal["offset"][load], corner["offset"][load])

    say(f"{SAMPLES} mismatch samples of the core sweep")
    beta_samples = []
    offset_samples = {load: [] for load in model.LOADS}
    for seed in range(1, SAMPLES + 1):
        sample = core_operating_points(folder, f"core_sweep_sample_{seed}", header(seed), vin,
                                       nodeset, corner["gate"])
        beta_samples.append(sample["beta"])
        for load in model.LOADS:
            offset_samples[load].append(sample["offset"][load])

    say("feedback capacitor")
    cf, cf_units = feedback_capacitance(folder, head)
    r2 = beta * corner["r_total"]
    r1 = corner["r_total"] - r2

    say("amplifier noise at 1 mA")
    target = NOISE_LOAD + 1.2 / corner["r_total"]
    frequency, density, fb_noise = amplifier_noise_density(folder, head, vin, target)
    noise = model.output_noise(frequency, density, REF_RESISTANCE, r1, r2, cf, temp)

    say("whole regulator")
    measured, noise_regulator = regulator(folder, head)

    # parameters
    figure("beta", beta)
    figure("r1_kohm", r1 / 1e3)
    figure("r2_kohm", r2 / 1e3)
    figure("cf_pf", cf * 1e12)
    for load in model.LOADS:
        figure(f"vos_{load}_mv", corner["offset"][load] * 1e3)
        figure(f"gain_{load}_db", 20 * np.log10(abs(corner["gain"][load])))

    # budget and agreement
    for load in model.LOADS:
        predicted = model.output_voltage(terms[load])
        for term in ("ratio", "offset", "load", "line"):
            figure(f"{term}_{load}_mv", terms[load][term] * 1e3)
        figure(f"model_vout_{load}_v", predicted)
        figure(f"regulator_vout_{load}_v", measured[load])
        figure(f"dc_error_{load}_mv", abs(predicted - measured[load]) * 1e3)

    # untrimmed error with the mismatch spread
    worst = {}
    for load in model.LOADS:
        random_terms = {
            "ratio": model.random_ratio_error(VREF, beta, beta_samples),
            "offset": model.random_offset_error(corner["offset"][load], offset_samples[load], beta),
        }
        figure(f"random_ratio_{load}_mv", model.worst_magnitude(random_terms["ratio"]) * 1e3)
        figure(f"random_offset_{load}_mv", model.worst_magnitude(random_terms["offset"]) * 1e3)
        worst[load] = model.worst_untrimmed_error(terms[load], random_terms)
        figure(f"worst_error_{load}_mv", worst[load] * 1e3)
    figure("worst_error_pct", max(worst.values()) / model.VOUT_TARGET * 100)

    # noise side by side
    for term in ("amplifier", "reference", "divider"):
        figure(f"noise_{term}_uvrms", noise[term] * 1e6)
    figure("noise_model_uvrms", noise["total"] * 1e6)
    figure("noise_regulator_uvrms", noise_regulator * 1e6)
    say(f"done, Cf from {cf_units} units, amplifier noise at FB {fb_noise:.6f} V")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        sys.exit(1)
