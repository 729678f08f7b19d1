"""NAGEL model bench"""

# Runs once a corner under signoff. Every term of the model's budget comes from
# a block run that holds no closed regulation loop, and the whole regulator is
# simulated beside it at the same loads.
#
#   ratio, trim step      divider and trim (spice/nagel_divider, nagel_trim),
#                         VSENSE held at 1.2 V, foot switch on, every code
#   divider current       the same run
#   bias current at VOUT  amplifier and bias at rest (rest run), VOUT held
#   gate, gm, gds         pass array alone, nagel_pass as signoff gives it
#   offset, gain          amplifier and bias (spice/nagel_ea, nagel_bias), PD and
#                         PDB from sources, VOUT and GATE held, FB searched for
#                         zero output current, ADPT fed by the pass array's
#                         sense finger at the load's gate
#   load term             gate swing from gm, over the gain integrated along the
#                         swing, plus the adaptive bias's offset from a search
#                         with the sense finger held at the 1 mA gate
#   line term             gate swing beyond the supply step from gm and gds over
#                         the gain, plus the offset per volt with GATE following
#   random and trimmed    40 mismatch samples of the divider and amplifier runs
#   agreement             whole regulator (nagel_ldo as signoff gives it), by
#                         operating points at code 16 and after its own trim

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
SUPPLY_RESISTANCE = 1.0
NOMINAL_VIN = 1.8
TRIM_TEMP = 27.0
SAMPLES = 40
CODES = 32
NOMINAL_CODE = 16
TRIM_BITS = 5
SENSE_VOLTAGE = 1.2
PASS_STEPS = 26
CHORD_STEP = 0.5e-3
CHORD_STEPS = 5
RESIDUAL_LIMIT = 2e-6
GATE_STEP = 1e-3
SUPPLY_STEP = 10e-3
OUTPUT_STEP = 10e-3
SWEEP_POINTS = 9
OPERATING_ROUNDS = 2
FB_SPAN = 0.1
FB_STEPS = 12
SAMPLE_SPAN = 0.03
SAMPLE_STEPS = 7
NOISE_LOAD = 1e-3
VOUT_RANGE = (1.1, 1.3)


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
        match = re.search(rf"^\s*{name}\s*=\s*(\S+)\s*$", output, re.MULTILINE)
        if not match:
            raise ValueError(f"{source}: no value for {name}")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise ValueError(f"{source}: unreadable value '{match.group(1)}' for {name}") from None
        if not np.isfinite(values[name]):
            raise ValueError(f"{source}: {name} is not finite")
    return values


# Netlists

def header(seed=None):
    """The corner's header, with mismatch switched on for a sample."""
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        text = handle.read()
    if seed is None:
        return text
    text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    text = re.sub(r"^\.option seed=\S*", f".option seed={seed}", text, flags=re.MULTILINE)
    seeded = re.search(rf"^\.option seed={seed}(\s|$)", text, flags=re.MULTILINE)
    if ".param MC_MM_SWITCH=1" not in text or not seeded:
        raise RuntimeError("cannot switch mismatch on in the corner's header")
    return text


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


def subcircuits(lines):
    """Each subcircuit's lines by its lower-case name, the first definition kept."""
    found = {}
    current = None
    for line in lines:
        fields = line.split()
        if fields[:1] and fields[0].lower() == ".subckt" and len(fields) > 1:
            current = [line]
            name = fields[1].lower()
        elif current is not None:
            current.append(line)
            if fields[:1] and fields[0].lower() == ".ends":
                found.setdefault(name, current)
                current = None
    return found


def subcircuit_text(lines, top):
    """A subcircuit and every subcircuit that it places, from one netlist."""
    found = subcircuits(lines)
    if top not in found:
        raise ValueError(f"no subcircuit {top} in the netlist that signoff gives")
    order, queue = [], [top]
    while queue:
        name = queue.pop()
        if name in order:
            continue
        order.append(name)
        for line in found[name][1:]:
            fields = line.split()
            if fields and fields[0][:1].lower() == "x":
                names = [field.lower() for field in fields[1:] if "=" not in field]
                queue += [field for field in names[-1:] if field in found]
    return "".join("".join(found[name]) for name in order)


def pass_netlist(folder):
    """nagel_pass as signoff gives it, extracted or schematic, in its own file."""
    path = os.path.join(folder, "pass_array.spice")
    with open(path, "w") as handle:
        handle.write(subcircuit_text(netlist_lines(os.environ["SIGNOFF_NETLIST"]), "nagel_pass"))
    return path


def block_includes(*names):
    """.include lines for schematic blocks in spice/."""
    lines = []
    for name in names:
        path = os.path.join(ROOT, "spice", name + ".spice")
        if not os.path.exists(path):
            raise ValueError(f"{path}: block netlist is missing")
        lines.append(f".include {path}")
    return "\n".join(lines)


def code_bits(code):
    """TRIM0 to TRIM4 levels of a code, 1 for high."""
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} outside 0 to {CODES - 1}")
    return [(code >> bit) & 1 for bit in range(TRIM_BITS)]


def keepers(names):
    """Spare sources whose dc values hold numbers between operating points.

    Control variables keep six digits, so searches keep their state in the
    dc value of a spare source, read back as @name[dc] at full precision.
    """
    return "\n".join(f"vkeep_{name} keep_{name} 0 dc 0" for name in names)


# Control snippets

def bisection(source, low, high, steps, measure, target):
    """Find the source value where measure, falling as the source rises, meets target."""
    return f"""alter vkeep_low dc = {low}
alter vkeep_high dc = {high}
repeat {steps}
  alter {source} dc = (@vkeep_low[dc] + @vkeep_high[dc]) / 2
  op
  if {measure} > {target}
    alter vkeep_low dc = @{source}[dc]
  else
    alter vkeep_high dc = @{source}[dc]
  end
end
alter {source} dc = (@vkeep_low[dc] + @vkeep_high[dc]) / 2
op
"""


def chord_search(source, center, measure, label):
    """Find the source value where measure is zero, by a chord from a fixed slope.

    The slope is taken once from two points CHORD_STEP apart and kept, so a
    nearly flat step never divides by a vanishing difference. The residual is
    printed, and the bench refuses a search that did not converge.
    """
    return f"""alter {source} dc = {center}
op
alter vkeep_first dc = {measure}
alter {source} dc = @{source}[dc] + {CHORD_STEP}
op
alter vkeep_slope dc = ({measure} - @vkeep_first[dc]) / {CHORD_STEP}
repeat {CHORD_STEPS}
  alter {source} dc = @{source}[dc] - ({measure}) / @vkeep_slope[dc]
  op
end
let fb_{label} = @{source}[dc]
let residual_{label} = {measure}
let slope_{label} = @vkeep_slope[dc]
print fb_{label} residual_{label} slope_{label}
"""


def slope(source, step, measure, name, others=()):
    """Slope of measure against a source stepped and put back, others moved with it."""
    moved = [source] + list(others)
    up = "".join(f"alter {item} dc = @{item}[dc] + {step}\n" for item in moved)
    down = "".join(f"alter {item} dc = @{item}[dc] - {step}\n" for item in moved)
    return f"""alter vkeep_first dc = {measure}
{up}op
let {name} = ({measure} - @vkeep_first[dc]) / {step}
print {name}
{down}op
"""


def control_block(body):
    return f""".control
set num_threads=1
set numdgt = 12
{body}.endc
.end
"""


def temperature(temp):
    return f"option temp = {temp:g}\n"


# Divider and trim

def divider_circuit(vin, code=NOMINAL_CODE):
    """Divider and trim, VSENSE held at 1.2 V and the foot switch on."""
    bits = code_bits(code)
    trims = "\n".join(f"vtrim{bit} dtrimsrc{bit} 0 dc {level * vin:g}\n"
                      f"rtrim{bit} dtrimsrc{bit} dtrim{bit} 1k" for bit, level in enumerate(bits))
    return f"""* divider and trim
vdsup dvin 0 dc {vin:g}
vdsense dsense 0 dc {SENSE_VOLTAGE}
vdout dout 0 dc {SENSE_VOLTAGE}
vdgate dgate 0 dc {vin - 0.5:g}
vdpdb dpdb 0 dc {vin:g}
vdref dref 0 dc {VREF}
{trims}
xdiv dsense dtop dbot dfb dout dgate 0 dpdb nagel_divider
xtrim dvin 0 dref dtop dbot dfb dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 nagel_trim
"""


def set_code(code, vin):
    return "".join(f"alter vtrim{bit} dc = {level * vin:g}\n" for bit, level in enumerate(code_bits(code)))


def divider_control(vin, temp, codes, label):
    """beta at each code, and the divider current at code 16."""
    lines = [temperature(temp)]
    for code in codes:
        lines.append(set_code(code, vin))
        lines.append(f"op\nlet beta_{label}_{code} = v(dfb) / v(dsense)\nprint beta_{label}_{code}\n")
        if code == NOMINAL_CODE:
            lines.append(f"let divider_{label} = -i(vdsense)\nprint divider_{label}\n")
    lines.append(set_code(NOMINAL_CODE, vin))
    return "".join(lines)


def divider_run(folder, head, vin, temps):
    """beta at every code and the divider current, at each temperature."""
    body = "".join(divider_control(vin, temp, range(CODES), label)
                   for label, temp in temps.items())
    deck = f"""* NAGEL model, divider and trim
{head}
{block_includes("nagel_divider", "nagel_trim")}
{divider_circuit(vin)}
{control_block(body)}"""
    output = run_deck(folder, "divider", deck)
    result = {}
    for label in temps:
        names = [f"beta_{label}_{code}" for code in range(CODES)] + [f"divider_{label}"]
        values = read_values(output, names, "divider.log")
        result[label] = {"beta": [values[f"beta_{label}_{code}"] for code in range(CODES)],
                         "current": values[f"divider_{label}"]}
        model.check_codes(result[label]["beta"], f"divider at {label}")
    return result


# Amplifier and bias

def amplifier_circuit(vin, pass_path):
    """Amplifier and bias open loop, with the pass array's sense finger on ADPT.

    PD and PDB come from sources, so the enable block's chain to PD is not in the
    run. The pass array here only feeds ADPT: its gate has its own source, set
    to the gate that the load needs, and its drain goes to a held node.
    """
    return f"""* amplifier and bias, FB driven, VOUT and GATE held
vasup avin 0 dc {vin:g}
iabias avin aibias dc 2u
rabias avin aibias 100meg
varef arefsrc 0 dc {VREF}
raref arefsrc aref 10k
vafb afb 0 dc {VREF} ac 1
vaout aout 0 dc 1.2
vagate agate 0 dc {vin - 0.5:g}
vapd apd 0 dc 0
vapdb apdb 0 dc {vin:g}
xbias avin 0 aibias aout abp abpc abnc abn arel apd apdb nagel_bias
xea avin 0 aref afb agate aadpt abp abpc abnc abn arel apdb nagel_ea

* sense finger, gate at the load's value, drain into ADPT
vasgate asgate 0 dc {vin - 0.5:g}
vasout asout 0 dc 1.2
vasense aadpt asense dc 0
xsense avin asgate asout asense nagel_pass
.include {pass_path}
"""


def amplifier_deck(head, vin, pass_path, body, extra=""):
    return f"""* NAGEL model, amplifier and bias
{head}
{block_includes("nagel_bias", "nagel_ea")}
{amplifier_circuit(vin, pass_path)}{extra}
{keepers(["low", "high", "first", "slope"])}
{control_block(body)}"""


def set_point(supply, gate, sense_gate):
    """Supply, PDB, GATE and the sense finger's gate for one search."""
    return (f"alter vasup dc = {supply:.9g}\nalter vapdb dc = {supply:.9g}\n"
            f"alter vagate dc = {gate:.9g}\nalter vasgate dc = {sense_gate:.9g}\n")


def rest_run(folder, head, pass_path, points):
    """Supply current and the bias block's current from VOUT, at rest, at each point."""
    body = []
    for label, (supply, temp) in points.items():
        body.append(temperature(temp) + set_point(supply, supply - 0.5, supply - 0.5))
        body.append(f"op\nlet bias_{label} = -i(vaout)\nlet supply_{label} = -i(vasup)\n"
                    f"print bias_{label} supply_{label}\n")
    output = run_deck(folder, "rest", amplifier_deck(head, NOMINAL_VIN, pass_path, "".join(body)))
    result = {}
    for label in points:
        values = read_values(output, [f"bias_{label}", f"supply_{label}"], "rest.log")
        result[label] = {"bias": values[f"bias_{label}"], "supply": values[f"supply_{label}"]}
    return result


# Pass array

def pass_deck(head, pass_path, body):
    return f"""* NAGEL model, pass array
{head}
.include {pass_path}
vpsup pvin 0 dc {NOMINAL_VIN}
vpgate pgate 0 dc 1
vpout pout 0 dc 1.2
vpsense psense 0 dc 1.2
xpass pvin pgate pout psense nagel_pass
{keepers(["low", "high", "first", "slope"])}
{control_block(body)}"""


def pass_run(folder, name, head, pass_path, points):
    """Gate that delivers each point's current into VOUT at 1.2 V, with gm and gds.

    points maps a label to (supply, temperature, current). The measured current
    is the main array's alone, since the sense finger's drain goes to ADPT.
    """
    body = []
    for label, (supply, temp, current) in points.items():
        body.append(temperature(temp) + f"alter vpsup dc = {supply:.9g}\n")
        body.append(bisection("vpgate", 0, supply, PASS_STEPS, "i(vpout)", f"{current:.9g}"))
        body.append(f"let gate_{label} = @vpgate[dc]\nlet current_{label} = i(vpout)\n"
                    f"print gate_{label} current_{label}\n")
        body.append(slope("vpgate", GATE_STEP, "i(vpout)", f"gm_{label}"))
        body.append(slope("vpout", OUTPUT_STEP, "i(vpout)", f"gds_{label}"))
    output = run_deck(folder, name, pass_deck(head, pass_path, "".join(body)))
    result = {}
    for label, (supply, _, current) in points.items():
        names = [f"{name}_{label}" for name in ("gate", "current", "gm", "gds")]
        values = read_values(output, names, name + ".log")
        if abs(values[f"current_{label}"] - current) > 1e-3 * current:
            raise ValueError(f"{name}.log: pass array at {label}: delivers {values[f'current_{label}']:g} A, "
                             f"not {current:g} A")
        model.check_bracket(values[f"gate_{label}"], (0, supply), f"pass array gate at {label}")
        result[label] = {"gate": values[f"gate_{label}"], "gm": -values[f"gm_{label}"],
                         "gds": -values[f"gds_{label}"]}
    return result


# Amplifier searches

def search_control(label, temp, supply, gate, sense_gate, center, slopes=(), span=FB_SPAN,
                   steps=FB_STEPS):
    """One FB search for zero output current, with the slopes that the terms need.

    A bisection over span either side of the centre comes first, since an
    offset of tens of mV puts the chord's start where the pair has tipped
    over, or where the large-error detector has taken over, and the chord
    then runs away.
    """
    lines = [temperature(temp), set_point(supply, gate, sense_gate)]
    if steps:
        lines.append(bisection("vafb", f"{center} - {span}", f"{center} + {span}", steps,
                               "-i(vagate)", 0))
        center = "@vafb[dc]"
    lines += [chord_search("vafb", center, "i(vagate)", label),
             f"let sense_{label} = -i(vasense)\nlet bias_{label} = -i(vaout)\n"
             f"print sense_{label} bias_{label}\n"]
    if "gate" in slopes:
        lines.append(slope("vagate", GATE_STEP, "i(vagate)", f"output_gate_{label}"))
    if "supply" in slopes:
        lines.append(slope("vasup", SUPPLY_STEP, "i(vagate)", f"output_supply_{label}",
                           others=("vapdb", "vasgate", "vagate")))
    return "".join(lines)


def read_search(output, label, source, slopes=(), sense=True):
    """FB, residual, slopes and sense current of one search, refused if it did not converge."""
    names = [f"fb_{label}", f"residual_{label}", f"slope_{label}"]
    names += [f"output_{name}_{label}" for name in slopes]
    names += [f"sense_{label}", f"bias_{label}"] if sense else []
    values = read_values(output, names, source)
    result = {"fb": values[f"fb_{label}"], "transconductance": values[f"slope_{label}"],
              "sense": values.get(f"sense_{label}"), "bias": values.get(f"bias_{label}")}
    for name in slopes:
        result[name] = values[f"output_{name}_{label}"]
    if result["transconductance"] == 0:
        raise ValueError(f"{source}: {label} search found no slope")
    miss = abs(values[f"residual_{label}"] / result["transconductance"])
    if miss > RESIDUAL_LIMIT:
        raise ValueError(f"{source}: {label} search ended {miss * 1e6:.3g} uV from its zero")
    model.check_bracket(result["fb"] - VREF, (-0.1, 0.1), f"{source}: {label} search")
    return result


def gate_sweep_control(label, temp, supply, gates, sense_gate, fb):
    """Slopes against FB and GATE at evenly spaced gates, FB held near its zero."""
    lines = [temperature(temp)]
    for index, gate in enumerate(gates):
        lines.append(set_point(supply, gate, sense_gate) + f"alter vafb dc = {fb:.9g}\nop\n")
        lines.append(slope("vafb", CHORD_STEP, "i(vagate)", f"sweep_fb_{label}_{index}"))
        lines.append(slope("vagate", GATE_STEP, "i(vagate)", f"sweep_gate_{label}_{index}"))
    return "".join(lines)


def read_gate_sweep(output, label, count, source):
    """Gain at each gate of a sweep."""
    names = [f"sweep_{kind}_{label}_{index}" for index in range(count) for kind in ("fb", "gate")]
    values = read_values(output, names, source)
    return [model.amplifier_gain(values[f"sweep_fb_{label}_{index}"], values[f"sweep_gate_{label}_{index}"])
            for index in range(count)]


# Start point

def driven_nodes(deck):
    """Nodes that the deck's voltage sources drive, which no nodeset may fight."""
    nodes = set()
    for line in deck.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0][0].lower() == "v":
            nodes |= {fields[1].lower(), fields[2].lower()}
    return nodes - {"0"}


def read_start_point(path, excluded):
    """Nodeset lines from an ngspice 'print all' file of node voltages."""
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
            if "#" in name or name.lower() in excluded:
                continue
            lines.append(f".nodeset v({name})={value:.9g}")
    if not lines:
        raise ValueError(f"{path}: no node left for a start point")
    return "\n".join(lines) + "\n"


# Whole regulator

def regulator_deck(head):
    """The whole regulator at code 16, powered up, at 10 uA, 1 mA and 10 mA."""
    trims = "\n".join(f"rtrim{bit} {'sup' if level else '0'} trim{bit} 1k"
                      for bit, level in enumerate(code_bits(NOMINAL_CODE)))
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
{trims}
xdut vin 0 ref ibias en trim0 trim1 trim2 trim3 trim4 out pg nagel_ldo
cpg pg 0 1p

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


def set_regulator_code(level):
    """TRIM sources from the bits held in the spare sources, high at level."""
    return "".join(f"alter vtrim{bit} dc = @vkeep_bit{bit}[dc] * {level:.9g}\n"
                   for bit in range(TRIM_BITS))


def regulator_trim_deck(head, vdd, temp):
    """VOUT at code 16, then a trim at 27 C, 1.8 V and 1 mA, judged at the corner.

    Successive approximation finds the highest code whose VOUT is at most 1.2 V,
    since VOUT rises with the code, and the code above it is taken when it lies
    nearer. The bits are kept in spare sources. The regulator's operating points
    go through gmin stepping, and one that fails falls back to a transient op,
    so VOUT is printed at every step and the bench checks each one.
    """
    steps = [f"alter vkeep_bit{bit} dc = {level}\n" for bit, level in enumerate(code_bits(NOMINAL_CODE))]
    steps.append(temperature(temp) + set_regulator_code(vdd))
    for name, load in model.LOADS.items():
        steps.append(f"alter iload dc = {load:g}\nop\nlet untrimmed_{name} = v(out)\nprint untrimmed_{name}\n")
    steps += [temperature(TRIM_TEMP), f"alter vsup dc = {NOMINAL_VIN}\nalter iload dc = 1m\n"]
    steps += [f"alter vkeep_bit{bit} dc = 0\n" for bit in range(TRIM_BITS)]
    for bit in reversed(range(TRIM_BITS)):
        steps.append(f"alter vkeep_bit{bit} dc = 1\n" + set_regulator_code(NOMINAL_VIN))
        steps.append(f"op\nlet search_{bit} = v(out)\nprint search_{bit}\n"
                     f"if v(out) > {model.VOUT_TARGET}\n  alter vkeep_bit{bit} dc = 0\nend\n")
    code = " + ".join(f"@vkeep_bit{bit}[dc] * {1 << bit}" for bit in range(TRIM_BITS))
    steps.append(f"""alter vkeep_code dc = {code}
{set_regulator_code(NOMINAL_VIN)}op
let below = v(out)
print below
alter vkeep_below dc = v(out)
if @vkeep_code[dc] < {CODES - 1}
  alter vkeep_code dc = @vkeep_code[dc] + 1
""")
    for bit in range(TRIM_BITS):
        steps.append(f"  alter vkeep_bit{bit} dc = floor(@vkeep_code[dc] / {1 << bit})"
                     f" - 2 * floor(@vkeep_code[dc] / {2 << bit})\n")
    steps.append(f"""  {set_regulator_code(NOMINAL_VIN).replace(chr(10), chr(10) + '  ').rstrip()}
  op
  let above = v(out)
  print above
  if abs(v(out) - {model.VOUT_TARGET}) >= abs(@vkeep_below[dc] - {model.VOUT_TARGET})
    alter vkeep_code dc = @vkeep_code[dc] - 1
  end
end
""")
    for bit in range(TRIM_BITS):
        steps.append(f"alter vkeep_bit{bit} dc = floor(@vkeep_code[dc] / {1 << bit})"
                     f" - 2 * floor(@vkeep_code[dc] / {2 << bit})\n")
    steps.append(f"let code = @vkeep_code[dc]\nprint code\n")
    steps.append(temperature(temp) + f"alter vsup dc = {vdd:.9g}\n" + set_regulator_code(vdd))
    for name, load in model.LOADS.items():
        steps.append(f"alter iload dc = {load:g}\nop\nlet trimmed_{name} = v(out)\nprint trimmed_{name}\n")
    trims = "\n".join(f"vtrim{bit} trimsrc{bit} 0 dc 0\nrtrim{bit} trimsrc{bit} trim{bit} 1k"
                      for bit in range(TRIM_BITS))
    return f"""* NAGEL model, whole regulator trimmed
{head}
.include {os.environ['SIGNOFF_NETLIST']}

vsup sup 0 dc {vdd:.9g}
rsup sup vin 1
ibias vin ibias dc 2u
ribias vin ibias 100meg
vref refsrc 0 dc {VREF}
rref refsrc ref 10k
iload out 0 dc 1m
ren vin en 1k
{trims}
xdut vin 0 ref ibias en trim0 trim1 trim2 trim3 trim4 out pg nagel_ldo
cpg pg 0 1p
{keepers([f"bit{bit}" for bit in range(TRIM_BITS)] + ["code", "below"])}

{control_block("".join(steps))}"""


def regulator(folder, head):
    """Whole regulator's VOUT at code 16 at each load, from a power-up transient.

    The DC agreement is judged on operating points. The transient shows
    whether VOUT has settled to them 26 us after power-up and each load edge.
    """
    output = run_deck(folder, "regulator", regulator_deck(head))
    values = read_values(output, ["vout_10u", "vout_1m", "vout_10m", "ripple_10m"], "regulator.log")
    if values["ripple_10m"] > 1e-3:
        raise RuntimeError(f"VOUT moves {values['ripple_10m'] * 1e3:.2f} mV at 10 mA, not settled")
    return {name: values["vout_" + name] for name in model.LOADS}


def regulator_trimmed(folder, head, vdd, temp):
    """Code found on the whole regulator at the trim point, and its VOUT at the corner."""
    output = run_deck(folder, "regulator_trim", regulator_trim_deck(head, vdd, temp))
    names = [f"search_{bit}" for bit in range(TRIM_BITS)] + ["below", "code"]
    names += [f"{kind}_{name}" for name in model.LOADS for kind in ("untrimmed", "trimmed")]
    values = read_values(output, names, "regulator_trim.log")
    for name in names:
        if name != "code" and not VOUT_RANGE[0] < values[name] < VOUT_RANGE[1]:
            raise ValueError(f"regulator_trim.log: {name} = {values[name]:.6g} V, not regulating")
    code = int(round(values["code"]))
    return (code, {name: values[f"untrimmed_{name}"] for name in model.LOADS},
            {name: values[f"trimmed_{name}"] for name in model.LOADS})


# Noise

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


def feedback_capacitance(folder, head):
    """Cf from the capacitors between FB and VSENSE, in the core or its divider.

    An extracted core whose FB net is not labelled leaves only the schematic
    divider, and the bench's last line names the cell that Cf came from.
    """
    found = subcircuits(netlist_lines(os.environ["SIGNOFF_NETLIST"]))
    found.update({name: lines for name, lines in
                  subcircuits(netlist_lines(os.path.join(ROOT, "spice", "nagel_divider.spice"))).items()
                  if name not in found})
    instances = []
    for cell in ("nagel_core", "nagel_divider"):
        for line in found.get(cell, [])[1:]:
            fields = line.split()
            if len(fields) >= 4 and "cap_mim" in fields[3]:
                if {fields[1].lower(), fields[2].lower()} == {"fb", "vsense"}:
                    instances.append((fields[3], " ".join(fields[4:])))
        if instances:
            break
    if not instances:
        raise ValueError("no capacitor between FB and VSENSE in nagel_core or nagel_divider")
    output = run_deck(folder, "feedback_capacitor", cf_deck(head, instances))
    return read_values(output, ["cf"], "feedback_capacitor.log")["cf"], f"{len(instances)} units of {cell}"


def amplifier_noise_density(folder, head, vin, pass_path, gate, center):
    """The amplifier's noise referred to FB, at the FB that holds GATE at the 1 mA value.

    GATE is held at DC through a large inductor, so the operating point is that
    of the search while the gate is free for the noise run.
    """
    extra = f"\nlgate agatehold agate 1e9\n"
    body = (set_point(vin, gate, gate)
            + bisection("vafb", f"{center} - {SAMPLE_SPAN}", f"{center} + {SAMPLE_SPAN}", SAMPLE_STEPS,
                        "-i(vagate)", 0)
            + chord_search("vafb", "@vafb[dc]", "i(vagate)", "noise")
            + "noise v(agate) vafb dec 50 10 100k\nsetplot previous\n"
            + "wrdata amplifier_noise.txt inoise_spectrum\n")
    deck = amplifier_deck(head, vin, pass_path, body, extra)
    deck = deck.replace("vagate agate 0", "vagate agatehold 0")
    output = run_deck(folder, "amplifier_noise", deck)
    search = read_search(output, "noise", "amplifier_noise.log", sense=False)
    frequency, density = read_columns(os.path.join(folder, "amplifier_noise.txt"), 1)
    return frequency, density, search["fb"]


def regulator_noise_deck(head):
    """The whole regulator at 1 mA, noise at VOUT over 10 Hz to 100 kHz."""
    trims = "\n".join(f"rtrim{bit} {'vin' if level else '0'} trim{bit} 1k"
                      for bit, level in enumerate(code_bits(NOMINAL_CODE)))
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
{trims}
xdut vin 0 ref ibias en trim0 trim1 trim2 trim3 trim4 out pg nagel_ldo
cpg pg 0 1p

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


def say(text):
    print(f"model: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# Main

def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    head = header()
    pass_path = pass_netlist(folder)
    reference = model.REFERENCE_LOAD
    supplies = {"corner": vdd, "nominal": NOMINAL_VIN}

    # divider and trim at the corner and at the trim temperature
    say("divider and trim at every code")
    divider = divider_run(folder, head, vdd, {"corner": temp, "trim": TRIM_TEMP})
    beta = divider["corner"]["beta"][NOMINAL_CODE]
    step = model.trim_step(VREF, divider["corner"]["beta"], NOMINAL_CODE)

    # bias current from VOUT and supply current at rest
    say("amplifier and bias at rest")
    rest = rest_run(folder, head, pass_path, {
        "corner": (vdd, temp), "nominal": (NOMINAL_VIN, temp), "trim": (NOMINAL_VIN, TRIM_TEMP)})

    # pass array and amplifier, twice
    # The bias block's current from VOUT at the amplifier's own operating point
    # replaces its value at rest in the second round, since the large-error
    # detector's sink draws from VOUT once the offset reaches tens of mV.
    start = f"{reference}_nominal"
    bias = {}
    for supply_name in supplies:
        bias |= {f"{load_name}_{supply_name}": rest[supply_name]["bias"] for load_name in model.LOADS}
    bias["trim"] = rest["trim"]["bias"]
    for round_number in range(OPERATING_ROUNDS):
        say(f"pass array, round {round_number + 1}")
        points = {}
        for supply_name, supply in supplies.items():
            for load_name, load in model.LOADS.items():
                label = f"{load_name}_{supply_name}"
                current = load + divider["corner"]["current"] + bias[label]
                drop = SUPPLY_RESISTANCE * (current + rest[supply_name]["supply"])
                points[label] = (supply - drop, temp, current)
        current = model.LOADS[reference] + divider["trim"]["current"] + bias["trim"]
        points["trim"] = (NOMINAL_VIN - SUPPLY_RESISTANCE * (current + rest["trim"]["supply"]),
                          TRIM_TEMP, current)
        pass_array = pass_run(folder, f"pass_{round_number + 1}", head, pass_path, points)

        say(f"amplifier searches, round {round_number + 1}")
        body = []
        for label, (supply, point_temp, _) in points.items():
            gate = pass_array[label]["gate"]
            slopes = ("gate",) if label == "trim" else ("gate", "supply")
            body.append(search_control(label, point_temp, supply, gate, gate, VREF, slopes))
            if label == start:
                body.append("print all > start_point.txt\n")
        for load_name in model.LOADS:
            if load_name == reference:
                continue
            label = f"{load_name}_nominal"
            supply = points[label][0]
            body.append(search_control(f"adaptive_{load_name}", temp, supply, pass_array[label]["gate"],
                                       pass_array[start]["gate"], VREF, ("gate",)))
        name = f"amplifier_{round_number + 1}"
        output = run_deck(folder, name, amplifier_deck(head, NOMINAL_VIN, pass_path, "".join(body)))
        searches = {}
        for label in points:
            slopes = ("gate",) if label == "trim" else ("gate", "supply")
            searches[label] = read_search(output, label, name + ".log", slopes)
        for load_name in model.LOADS:
            if load_name != reference:
                searches[f"adaptive_{load_name}"] = read_search(output, f"adaptive_{load_name}",
                                                                name + ".log", ("gate",))
        bias = {label: searches[label]["bias"] for label in points}
    extra = f"\n{block_includes('nagel_divider', 'nagel_trim')}\n{divider_circuit(vdd)}"
    excluded = driven_nodes(amplifier_deck(head, NOMINAL_VIN, pass_path, "", extra))
    nodeset = read_start_point(os.path.join(folder, "start_point.txt"), excluded)

    # gain along the gate swing of each load step
    say("amplifier gain along the gate swing")
    references = f"{reference}_nominal"
    body, sweeps = [], {}
    for load_name in model.LOADS:
        if load_name == reference:
            continue
        label = f"{load_name}_nominal"
        gates = np.linspace(pass_array[references]["gate"], pass_array[label]["gate"], SWEEP_POINTS)
        body.append(gate_sweep_control(load_name, temp, points[label][0], gates,
                                       pass_array[references]["gate"],
                                       searches[f"adaptive_{load_name}"]["fb"]))
    output = run_deck(folder, "amplifier_gain",
                      amplifier_deck(head, NOMINAL_VIN, pass_path, "".join(body), nodeset))
    for load_name in model.LOADS:
        if load_name != reference:
            sweeps[load_name] = read_gate_sweep(output, load_name, SWEEP_POINTS, "amplifier_gain.log")

    # budget at each load
    def offset(label):
        return searches[label]["fb"] - VREF

    def gain(label):
        return model.amplifier_gain(searches[label]["transconductance"], searches[label]["gate"])

    def sensitivity(label):
        return model.supply_sensitivity(searches[label]["supply"], searches[label]["transconductance"])

    terms, direct = {}, {}
    for load_name, load in model.LOADS.items():
        nominal, corner = f"{load_name}_nominal", f"{load_name}_corner"
        if load_name == reference:
            adaptive, gains = 0.0, [gain(references)] * 2
        else:
            adaptive = offset(nominal) - offset(f"adaptive_{load_name}")
            gains = sweeps[load_name]
        swing = model.load_gate_swing(load - model.LOADS[reference], pass_array[references]["gm"],
                                      pass_array[nominal]["gm"])
        terms[load_name] = model.budget(
            VREF, beta, offset(references),
            load={"gate_swing": swing, "gains": gains, "adaptive_offset": adaptive},
            line={"supply_step": points[corner][0] - points[nominal][0], "gm": pass_array[nominal]["gm"],
                  "gds": pass_array[nominal]["gds"], "gains": [gain(nominal), gain(corner)],
                  "sensitivities": [sensitivity(nominal), sensitivity(corner)]})
        direct[load_name] = {"load": (offset(nominal) - offset(references)) / beta,
                             "line": (offset(corner) - offset(nominal)) / beta}

    # mismatch samples of the divider and amplifier runs
    say(f"{SAMPLES} mismatch samples of the divider and amplifier")
    labels = [f"{load_name}_nominal" for load_name in model.LOADS] + ["trim"]
    sample_body = divider_control(vdd, temp, [NOMINAL_CODE], "corner")
    sample_body += divider_control(vdd, TRIM_TEMP, [NOMINAL_CODE], "trim")
    for label in labels:
        supply, point_temp, _ = points[label]
        gate = pass_array[label]["gate"]
        sample_body += search_control(label, point_temp, supply, gate, gate,
                                      f"{searches[label]['fb']:.9g}", span=SAMPLE_SPAN,
                                      steps=SAMPLE_STEPS)
    samples = {"beta": [], "beta_trim": []} | {label: [] for label in labels}
    for seed in range(1, SAMPLES + 1):
        deck = amplifier_deck(header(seed), NOMINAL_VIN, pass_path, sample_body, extra + nodeset)
        name = f"sample_{seed}"
        sample_output = run_deck(folder, name, deck)
        values = read_values(sample_output, [f"beta_corner_{NOMINAL_CODE}", f"beta_trim_{NOMINAL_CODE}"],
                             name + ".log")
        samples["beta"].append(values[f"beta_corner_{NOMINAL_CODE}"])
        samples["beta_trim"].append(values[f"beta_trim_{NOMINAL_CODE}"])
        for label in labels:
            samples[label].append(read_search(sample_output, label, name + ".log")["fb"] - VREF)

    # nominal trim on the model
    trim_offset = searches["trim"]["fb"] - VREF
    code = model.trim_code([(VREF + trim_offset) / value for value in divider["trim"]["beta"]],
                           model.VOUT_TARGET)
    beta_trimmed = divider["corner"]["beta"][code]

    say("feedback capacitor")
    cf, cf_units = feedback_capacitance(folder, head)
    r_total = SENSE_VOLTAGE / divider["corner"]["current"]
    r2 = beta * r_total
    r1 = r_total - r2

    say("amplifier noise at 1 mA")
    frequency, density, fb_noise = amplifier_noise_density(
        folder, head, points[references][0], pass_path, pass_array[references]["gate"],
        f"{searches[references]['fb']:.9g}")
    noise = model.output_noise(frequency, density, REF_RESISTANCE, r1, r2, cf, temp)

    say("whole regulator, power-up")
    settled = regulator(folder, head)
    noise_output = run_deck(folder, "regulator_noise", regulator_noise_deck(head))
    noise_regulator = read_values(noise_output, ["total"], "regulator_noise.log")["total"]

    say("whole regulator, operating points at code 16 and trimmed at 27 C")
    regulator_code, measured, regulator_trim = regulator_trimmed(folder, head, vdd, temp)

    # parameters
    figure("beta", beta)
    figure("r1_kohm", r1 / 1e3)
    figure("r2_kohm", r2 / 1e3)
    figure("cf_pf", cf * 1e12)
    figure("trim_step_pct", step / model.VOUT_TARGET * 100)
    for load_name in model.LOADS:
        nominal = f"{load_name}_nominal"
        figure(f"vos_{load_name}_mv", offset(f"{load_name}_corner") * 1e3)
        figure(f"gain_{load_name}_db", 20 * np.log10(abs(gain(nominal))))
        figure(f"gate_{load_name}_v", pass_array[f"{load_name}_corner"]["gate"])
        figure(f"gm_{load_name}_ms", pass_array[nominal]["gm"] * 1e3)
        figure(f"gds_{load_name}_ms", pass_array[nominal]["gds"] * 1e3)
        figure(f"sense_{load_name}_ua", searches[f"{load_name}_corner"]["sense"] * 1e6)

    # budget and agreement
    for load_name in model.LOADS:
        predicted = model.output_voltage(terms[load_name])
        for term in ("ratio", "offset", "load", "line"):
            figure(f"{term}_{load_name}_mv", terms[load_name][term] * 1e3)
        figure(f"load_check_{load_name}_uv", (terms[load_name]["load"] - direct[load_name]["load"]) * 1e6)
        figure(f"line_check_{load_name}_uv", (terms[load_name]["line"] - direct[load_name]["line"]) * 1e6)
        figure(f"model_vout_{load_name}_v", predicted)
        figure(f"regulator_vout_{load_name}_v", measured[load_name])
        figure(f"regulator_settling_{load_name}_mv", (settled[load_name] - measured[load_name]) * 1e3)
        figure(f"dc_error_{load_name}_mv", abs(predicted - measured[load_name]) * 1e3)

    # untrimmed error with the mismatch spread
    worst = {}
    for load_name in model.LOADS:
        nominal = f"{load_name}_nominal"
        random_terms = {
            "ratio": model.random_ratio_error(VREF, beta, samples["beta"]),
            "offset": model.random_offset_error(offset(nominal), samples[nominal], beta),
        }
        figure(f"random_ratio_{load_name}_mv", model.worst_magnitude(random_terms["ratio"]) * 1e3)
        figure(f"random_offset_{load_name}_mv", model.worst_magnitude(random_terms["offset"]) * 1e3)
        worst[load_name] = model.worst_untrimmed_error(terms[load_name], random_terms)
        figure(f"worst_error_{load_name}_mv", worst[load_name] * 1e3)
    figure("worst_error_pct", max(worst.values()) / model.VOUT_TARGET * 100)

    # trimmed budget over the samples
    trimmed_worst = []
    for load_name in model.LOADS:
        nominal = f"{load_name}_nominal"
        adaptive = 0.0 if load_name == reference else offset(nominal) - offset(f"adaptive_{load_name}")
        trimmed = model.trimmed_terms(VREF, beta, {
            "beta": samples["beta"], "beta_trim": samples["beta_trim"],
            "vos_reference": samples[references], "vos_trim": samples["trim"],
            "vos_load": samples[nominal], "load_step": offset(nominal) - offset(references),
            "adaptive": adaptive}, terms[load_name]["load"], terms[load_name]["line"])
        for term, values in trimmed.items():
            figure(f"trimmed_{term}_{load_name}_mv", model.worst_magnitude(values) * 1e3)
        trimmed_worst.append(model.worst_trimmed_error(trimmed, step))
    figure("trimmed_half_step_mv", step / 2 * 1e3)
    figure("model_trimmed_worst_pct", max(trimmed_worst) / model.VOUT_TARGET * 100)

    # nominal trimmed VOUT, model against regulator
    figure("model_trim_code", code)
    figure("regulator_trim_code", regulator_code)
    for load_name, load in model.LOADS.items():
        trimmed = dict(terms[load_name])
        trimmed["trim"] = model.trim_error(
            VREF, (trimmed["offset"] + trimmed["load"] + trimmed["line"]) * beta, beta, beta_trimmed)
        vout_trimmed = model.output_voltage(trimmed)
        figure(f"model_trimmed_{load_name}_v", vout_trimmed)
        figure(f"regulator_trimmed_{load_name}_pct",
               (regulator_trim[load_name] - model.VOUT_TARGET) / model.VOUT_TARGET * 100)
        figure(f"trimmed_dc_error_{load_name}_mv", abs(vout_trimmed - regulator_trim[load_name]) * 1e3)

    # noise side by side
    for term in ("amplifier", "reference", "divider"):
        figure(f"noise_{term}_uvrms", noise[term] * 1e6)
    figure("noise_model_uvrms", noise["total"] * 1e6)
    figure("noise_regulator_uvrms", noise_regulator * 1e6)
    say(f"done, Cf from {cf_units}, amplifier noise at FB {fb_noise:.6f} V")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        sys.exit(1)
