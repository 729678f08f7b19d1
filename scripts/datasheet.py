"""NAGEL datasheet tables"""

import argparse
import csv
import functools
import hashlib
import json
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import bench as model_bench  # noqa: E402
import nagel_model  # noqa: E402
import results_table  # noqa: E402

DATASHEET = pathlib.Path("doc/datasheet.rst")
PENDING = pathlib.Path("signoff/pending")
LIMITS = pathlib.Path("signoff/nagel.limits.toml")
LOADS = list(nagel_model.LOADS)
LOAD_NAMES = {"10u": "10 uA", "1m": "1 mA", "10m": "10 mA"}

# Configurations, in the order of the electrical characteristics
CONFIGS = ["nagel", "nagel_ldo", "nagel_core", "nagel_pass"]

# Netlists behind the rows of signoff/nagel.toml, by bench
BENCH_SOURCES = {
    "loop": "extracted core and pass array, wiring from the extracted regulator",
    "release": "extracted core",
    "pass_drive": "extracted pass array",
    "model": "model, against the extracted regulator",
}
SCHEMATIC_SOURCES = {
    "ea_offset": "schematic amplifier and bias, extracted pass array",
    "headroom": "schematic amplifier, bias and divider, extracted pass array",
    "enable": "schematic enable block",
    "en_level": "schematic enable block",
    "pgood": "schematic power-good block",
    "pgood_filter": "schematic power-good block",
}
CONFIG_SOURCES = {
    "nagel": "extracted regulator",
    "nagel_ldo": "extracted regulator",
    "nagel_core": "extracted core, schematic pass array",
    "nagel_pass": "extracted pass array",
}

# Model log lines, per corner
MODEL_NAMES = (
    ["beta", "r1_kohm", "r2_kohm", "cf_pf", "worst_error_pct"]
    + [f"{quantity}_{load}_{unit}" for load in LOADS for quantity, unit in (
        ("vos", "mv"), ("gain", "db"), ("ratio", "mv"), ("offset", "mv"), ("load", "mv"),
        ("line", "mv"), ("model_vout", "v"), ("regulator_vout", "v"), ("dc_error", "mv"),
        ("random_ratio", "mv"), ("random_offset", "mv"), ("worst_error", "mv"))]
    + [f"noise_{term}_uvrms" for term in ("amplifier", "reference", "divider", "model", "regulator")]
    + ["model_trimmed_worst_pct"] + [f"trimmed_dc_error_{load}_mv" for load in LOADS]
)
MODEL_LIMIT_MV = 2
TRIM_CODES = 32
TRIM_MIDDLE = 16


class Sources:
    """Reports, figures and model logs of the sign-off runs."""

    def __init__(self, runs, partial):
        self.runs = runs
        self.partial = partial
        self.missing = []
        self.changed = []
        self.reports = {}
        self.values = {}
        self.logs = {}
        self.summaries = {}

    def problem(self, text):
        """Stop on anything missing, unless a partial run was asked for."""
        if not self.partial:
            sys.exit(f"datasheet: {text}")
        print(f"datasheet: not final, {text}", flush=True)
        self.missing.append(text)

    def folder(self, config):
        return self.runs / config

    def report(self, config):
        if config in self.reports:
            return self.reports[config]
        path = self.folder(config) / "report.json"
        print(f"datasheet: reading {path}", flush=True)
        report = None
        try:
            report = json.loads(path.read_text())
            report["checks"]["spec"]["items"]
        except FileNotFoundError:
            self.problem(f"{path} is missing; run `signoff run signoff/{config}.toml` first")
            report = None
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            self.problem(f"{path} is unreadable ({error})")
            report = None
        if report is not None:
            self.check_inputs(config, report)
        self.reports[config] = report
        return report

    def check_inputs(self, config, report):
        """Inputs whose file has changed since the run."""
        for name, digest in sorted(report.get("inputs", {}).items()):
            path = pathlib.Path(name)
            if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
                print(f"datasheet: warning, {name} has changed since the run of {config}", flush=True)
                self.changed.append((config, name))

    def figures(self, config):
        """Figures by row, as (where, value, netlist), from the run's values.csv."""
        if config in self.values:
            return self.values[config]
        path = self.folder(config) / "spec" / "values.csv"
        print(f"datasheet: reading {path}", flush=True)
        table = {}
        try:
            with path.open() as stream:
                for record in csv.DictReader(stream):
                    try:
                        value = float(record["value"])
                    except (KeyError, TypeError, ValueError):
                        self.problem(f"unreadable line in {path}: {record}")
                        continue
                    table.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
        except FileNotFoundError:
            self.problem(f"{path} is missing; run `signoff run signoff/{config}.toml` first")
        self.values[config] = table
        return table

    def log_figures(self, path, names, missing):
        """The 'name = number' lines of a run log, each name once."""
        print(f"datasheet: reading {path}", flush=True)
        found = {}
        try:
            text = path.read_text()
        except FileNotFoundError:
            self.problem(f"{path} is missing; {missing}")
            return found
        for name in names:
            match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
            if not match:
                self.problem(f"{path} has no line '{name} = number'")
                continue
            try:
                found[name] = float(match.group(1))
            except ValueError:
                self.problem(f"{path}: unreadable value in '{match.group(0)}'")
        return found

    def bench_log(self, bench, corner, names):
        """A bench's figures at one corner, no mismatch."""
        path = self.folder("nagel") / "spec" / bench / corner / "run.log"
        return self.log_figures(path, names, f"bench {bench} has not run at {corner}")

    def model(self, corner):
        """The model bench's figures at one corner."""
        if corner not in self.logs:
            path = self.folder("nagel") / "spec" / "model" / corner / "command.log"
            self.logs[corner] = self.log_figures(path, MODEL_NAMES, f"the model bench has not run at {corner}")
        return self.logs[corner]
    def model(self, corner):
        """The model bench's 'name = number' lines at one corner."""
        if corner in self.logs:
            return self.logs[corner]
        path = self.folder("nagel") / "spec" / "model" / corner / "command.log"
        print(f"datasheet: reading {path}", flush=True)
        found = {}
        try:
            text = path.read_text()
        except FileNotFoundError:
            self.problem(f"{path} is missing; the model bench has not run at {corner}")
            self.logs[corner] = found
            return found
        for name in MODEL_NAMES:
            match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
            if not match:
                self.problem(f"{path} has no line '{name} = number'")
                continue
            try:
                found[name] = float(match.group(1))
            except ValueError:
                self.problem(f"{path}: unreadable value in '{match.group(0)}'")
        self.logs[corner] = found
        return found


# Configurations

def config_file(config):
    return pathlib.Path(f"signoff/{config}.toml")


def config_rows(config):
    """Every [[spec]] row of a configuration and of the limits that it includes."""
    path = config_file(config)
    text = tomllib.loads(path.read_text())
    found = []
    if "include" in text:
        found += tomllib.loads(pathlib.Path(text["include"]).read_text()).get("spec", [])
    return found + text.get("spec", [])


def corners():
    return tomllib.loads(LIMITS.read_text())["corner"]


def corner_names():
    return [corner["name"] for corner in corners()]


def run_name(config):
    return f"``signoff run signoff/{config}.toml``"


# Figures

def number(value):
    return "" if value is None else f"{value:.4g}"


def percent(value):
    return "" if value is None else f"{value:.4g} %"


def source(config, row, netlist):
    """Model, schematic or extracted layout, and which netlist."""
    kind = results_table.SOURCES.get(netlist, netlist)
    if kind != "extracted":
        return kind
    bench = row["figure"].split(".")[0]
    if row["name"] in results_table.SCHEMATIC_BLOCKS | results_table.SCHEMATIC_ENABLE:
        return SCHEMATIC_SOURCES.get(bench, "schematic amplifier and bias, extracted pass array")
    if row["name"] in results_table.MODEL_BUDGET:
        return "model, from block runs"
    if config == "nagel":
        return BENCH_SOURCES.get(bench, CONFIG_SOURCES[config])
    return CONFIG_SOURCES[config]


def report_item(report, name):
    if report is None:
        return None
    for item in report["checks"]["spec"]["items"]:
        if item.get("name") == name:
            return item
    return None


def summary(sources, config, row):
    """Least, typical, greatest, source and status of one row, read once."""
    key = (config, row["name"])
    if key not in sources.summaries:
        sources.summaries[key] = summarize(sources, config, row)
    return sources.summaries[key]


def summarize(sources, config, row):
    report = sources.report(config)
    entries = sources.figures(config).get(row["name"], [])
    item = report_item(report, row["name"])
    # signoff reports a stretch row as a note, not as an item
    if report is not None and item is None and not row.get("stretch"):
        sources.problem(f"row {row['name']} is not in the report of signoff/{config}.toml")
    pending = item is not None and "pending" in item
    stretch = " (stretch)" if row.get("stretch") else ""
    if not entries:
        if report is not None and not pending:
            sources.problem(f"row {row['name']} has no figure in the run of signoff/{config}.toml")
        status = "not measured, pending" if pending else "not measured"
        if item is not None and item.get("status") == "error":
            status += ", run error"
        return None, None, None, source(config, row, "configured"), status + stretch, pending
    values = [value for _, value, _ in entries]
    typical = [entry for entry in entries if entry[0].split(" ")[0] == "typical" and "sample" not in entry[0]]
    typical_value = results_table.worst(row, typical)[1] if typical else None
    met = all(results_table.met(row, value) for value in values)
    if not met:
        status = ("missed, pending" if pending else "missed") + stretch
    elif stretch or (item is not None and item.get("status") == "pass"):
        status = "met" + stretch
    elif item is None:
        status = "met, no report"
    else:
        status = f"failed in the report, {item.get('text', '')}"
    netlists = sorted({source(config, row, netlist) for _, _, netlist in entries})
    return min(values), typical_value, max(values), ", ".join(netlists), status, pending


def characteristics(sources):
    table = []
    for config in CONFIGS:
        print(f"datasheet: rows of signoff/{config}.toml", flush=True)
        for row in config_rows(config):
            least, typical, greatest, origin, status, _ = summary(sources, config, row)
            table.append([row["name"], row.get("about", ""), results_table.limit(row), number(least),
                          number(typical), number(greatest), origin, f"{config}.toml", status])
    header = ["Row", "Conditions", "Limit", "Min", "Typical", "Max", "From", "Run", "Status"]
    return list_table(header, table, widths="12 30 10 7 7 7 13 8 8")


def corner_table():
    table = []
    for corner in corners():
        passives = corner.get("res", "typical")
        table.append([corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives])
    return list_table(["Corner", "Process", "VIN (V)", "Temperature (C)", "Resistors and capacitors"], table)


def model_parameters(sources):
    table = []
    for corner in corner_names():
        log = sources.model(corner)
        cells = [corner, log.get("beta"), log.get("r1_kohm"), log.get("r2_kohm"), log.get("cf_pf")]
        cells += [log.get(f"vos_{load}_mv") for load in LOADS]
        cells += [log.get(f"gain_{load}_db") for load in LOADS]
        table.append([cells[0]] + [number(value) for value in cells[1:]])
    header = ["Corner", "beta", "R1 (kOhm)", "R2 (kOhm)", "Cf (pF)"]
    header += [f"Vos at {LOAD_NAMES[load]} (mV)" for load in LOADS]
    header += [f"Gain at {LOAD_NAMES[load]} (dB)" for load in LOADS]
    return list_table(header, table)


def budget(sources):
    ideal = nagel_model.ideal_output(model_bench.VREF)
    table = []
    for corner in corner_names():
        log = sources.model(corner)
        for load in LOADS:
            terms = [log.get(f"{term}_{load}_mv") for term in
                     ("ratio", "offset", "load", "line", "random_ratio", "random_offset", "worst_error")]
            table.append([corner, LOAD_NAMES[load], f"{ideal:.4f}"] + [number(value) for value in terms])
        table.append([corner, "worst of the three", "", "", "", "", "", "", "",
                      percent(log.get("worst_error_pct"))])
    header = ["Corner", "Load", "Ideal (V)", "Ratio (mV)", "Offset (mV)", "Load (mV)", "Line (mV)",
              "Random ratio (mV)", "Random offset (mV)", "Worst untrimmed (mV)"]
    errors = {corner: sources.model(corner).get("worst_error_pct") for corner in corner_names()}
    if any(value is None for value in errors.values()):
        return list_table(header, table)
    corner, worst = nagel_model.worst_corner(errors)
    return list_table(header, table) + [
        "", f"The worst untrimmed error over the four corners and the 40 samples is {worst:.3g} % at {corner}."]


def agreement(sources):
    table = []
    for corner in corner_names():
        log = sources.model(corner)
        for load in LOADS:
            error = log.get(f"dc_error_{load}_mv")
            status = "" if error is None else ("met" if error <= MODEL_LIMIT_MV else "missed")
            table.append([corner, LOAD_NAMES[load], number(log.get(f"model_vout_{load}_v")),
                          number(log.get(f"regulator_vout_{load}_v")), number(error), status])
    header = ["Corner", "Load", "Model VOUT (V)", "Extracted regulator VOUT (V)", "dc_error (mV)",
              f"At most {MODEL_LIMIT_MV} mV"]
    return list_table(header, table)


def noise(sources):
    bench = {}
    for where, value, _ in sources.figures("nagel").get("output_noise", []):
        bench[where] = value
    table = []
    for corner in corner_names():
        log = sources.model(corner)
        if corner not in bench:
            sources.problem(f"row output_noise has no figure at {corner}")
        cells = [log.get(f"noise_{term}_uvrms") for term in
                 ("amplifier", "reference", "divider", "model", "regulator")]
        table.append([corner] + [number(value) for value in cells] + [number(bench.get(corner))])
    header = ["Corner", "Amplifier", "Reference", "Divider", "Model total", "Regulator .noise (model bench)",
              "Regulator .noise (row output_noise)"]
    return list_table(header, table)


def span(values, unit, digits=3):
    """Least to greatest of some figures, with a unit."""
    values = [value for value in values if value is not None]
    if not values:
        return "not measured"
    low, high = min(values), max(values)
    if f"{low:.{digits}g}" == f"{high:.{digits}g}":
        return f"{low:.{digits}g} {unit}"
    return f"{low:.{digits}g} to {high:.{digits}g} {unit}"


def row_values(sources, row, samples=None):
    """Every figure of a row of signoff/nagel.toml, or those of its mismatch samples only."""
    entries = sources.figures("nagel").get(row, [])
    if samples is not None:
        entries = [entry for entry in entries if ("sample" in entry[0]) == samples]
    if not entries:
        sources.problem(f"row {row} has no figure in the run of signoff/nagel.toml")
    return [value for _, value, _ in entries]


def at_logs(sources, bench, names, conditions):
    """A bench's figures at each corner and each condition folder, such as ramp_1u.

    signoff may write a whole-number condition as 0 or as 0.0, so both are tried.
    """
    found = []
    for corner in corner_names():
        for condition in conditions:
            folder = sources.folder("nagel") / "spec" / bench
            path = folder / f"{corner}_{condition}" / "run.log"
            if not path.exists() and condition.endswith("_0"):
                path = folder / f"{corner}_{condition}.0" / "run.log"
            found.append(sources.log_figures(path, names, f"bench {bench} has not run at {corner} {condition}"))
    return found


def en_levels(sources):
    falls = at_logs(sources, "en_level", ["en_fall_v"], ["en_supply_1.5", "en_supply_1.98"])
    delays = [sources.bench_log("enable", corner, ["en_on_delay_ns", "en_off_delay_ns"]) for corner in corner_names()]
    table = [
        ["Rising threshold", span(row_values(sources, "en_high_volts"), "V"),
         "with VIN at 1.5 V and 1.98 V, bench en_level"],
        ["Falling threshold", span([log.get("en_fall_v") for log in falls], "V"),
         "with VIN at 1.5 V and 1.98 V, bench en_level"],
        ["Rising threshold as a fraction of VIN", span(row_values(sources, "en_high_level"), "VIN"),
         "row en_high_level, bench enable"],
        ["Falling threshold as a fraction of VIN", span(row_values(sources, "en_low_level"), "VIN"),
         "row en_low_level, bench enable"],
        ["Turn-on delay", span([log.get("en_on_delay_ns") for log in delays], "ns"),
         "EN's rising crossing of VIN/2 to PD's falling crossing, bench enable"],
        ["Power-down delay", span([log.get("en_off_delay_ns") for log in delays], "ns"),
         "EN's falling crossing of VIN/2 to PD's rising crossing, bench enable"],
        ["Supply current with EN at 1.2 V, less that with EN at VIN", span(row_values(sources, "iq_en_logic"), "uA"),
         "row iq_en_logic, no load, extracted regulator"],
    ]
    return list_table(["EN figure", "Over the four corners", "Note"], table, widths="35 25 40")


def pg_levels(sources):
    startup = at_logs(sources, "startup", ["pg_delay_us"], ["ramp_1u_ref_ramp_0", "ramp_100u_ref_ramp_0"])
    wake = at_logs(sources, "wake", ["pg_delay_us"], ["load_ohms_0", "load_ohms_120"])
    current = sources.bench_log("pgood_filter", "typical", ["pg_vin_current_ua", "pg_vout_current_ua"])
    total = None
    if len(current) == 2:
        total = current["pg_vin_current_ua"] + current["pg_vout_current_ua"]
    table = [
        ["Rising threshold", span(row_values(sources, "pg_rising", False), "of 4/3 VREF"),
         "VOUT ramping up at 0.25 V/ms, row pg_rising"],
        ["Rising threshold, 40 mismatch samples at slow_cold", span(row_values(sources, "pg_rising_mc", True), "of 4/3 VREF"),
         "row pg_rising_mc"],
        ["Falling threshold", span(row_values(sources, "pg_falling", False), "of 4/3 VREF"),
         "VOUT ramping down at 0.25 V/ms, row pg_falling"],
        ["Falling threshold, 40 mismatch samples at fast", span(row_values(sources, "pg_falling_mc", True), "of 4/3 VREF"),
         "row pg_falling_mc"],
        ["Hysteresis", span(row_values(sources, "pg_hysteresis"), "mV"), "in VOUT, row pg_hysteresis"],
        ["Delay to low", span(row_values(sources, "pg_filter_low"), "us"),
         "VOUT stepped from 1.2 V to 1.0 V in 1 us, to PG at 0.1 V, row pg_filter_low"],
        ["Delay to high", span([log.get("pg_delay_us") for log in startup + wake], "us"),
         "VOUT passing 1.110 V to PG crossing VOUT/2, on 1 us and 100 us VIN ramps and on EN's wake-up"],
        ["Lowest PG through the load step", span(row_values(sources, "pg_step"), "V"),
         "10 uA to 10 mA and back with 1 us edges, row pg_step"],
        ["PG while off, sinking 10 uA", span(row_values(sources, "pg_off"), "V"),
         "EN low, VIN held at 1.2 V, or IBIAS absent, row pg_off"],
        ["Supply current at typical", span([total], "uA"), "divider from VOUT and tail from VIN, bench pgood_filter"],
    ]
    return list_table(["PG figure", "Over the four corners", "Note"], table, widths="35 25 40")


def loop_table(sources):
    # A gain margin is printed only where the phase crosses -180 degrees or
    # stays above it to the top of the sweep, so its absence is not a failure.
    names = [f"{quantity}_{point}_{load}_{unit}" for point in ("vsense", "gate") for load in LOADS
             for quantity, unit in (("crossover", "mhz"), ("pm", "deg"))]
    table = []
    for corner in corner_names():
        log = sources.bench_log("loop", corner, names)
        path = sources.folder("nagel") / "spec" / "loop" / corner / "run.log"
        text = path.read_text() if path.exists() else ""
        for match in re.finditer(r"^(gm_\w+_db) = (\S+)$", text, re.MULTILINE):
            try:
                log[match.group(1)] = float(match.group(2))
            except ValueError:
                sources.problem(f"{path}: unreadable value in '{match.group(0)}'")
        for load in LOADS:
            cells = [corner, LOAD_NAMES[load]]
            for point in ("vsense", "gate"):
                cells += [number(log.get(f"{quantity}_{point}_{load}_{unit}"))
                          for quantity, unit in (("crossover", "mhz"), ("pm", "deg"), ("gm", "db"))]
            table.append(cells)
    header = ["Corner", "Load", "Crossover at VSENSE (MHz)", "Phase margin at VSENSE (deg)",
              "Gain margin at VSENSE (dB)", "Crossover at GATE (MHz)", "Phase margin at GATE (deg)",
              "Gain margin at GATE (dB)"]
    return list_table(header, table)


def trim_codes(sources):
    names = [f"trim_vout_{code}_v" for code in range(TRIM_CODES)]
    log = sources.bench_log("trim_steps", "typical", names)
    middle = log.get(f"trim_vout_{TRIM_MIDDLE}_v")
    table = []
    for code in range(TRIM_CODES):
        vout = log.get(f"trim_vout_{code}_v")
        bits = " ".join(str((code >> bit) & 1) for bit in reversed(range(5)))
        change = None if vout is None or middle is None else (vout / middle - 1) * 100
        table.append([code, bits, "" if vout is None else f"{vout:.5f}", "" if change is None else f"{change:+.3f}"])
    return list_table(["Code", "TRIM4 to TRIM0", "VOUT (V)", "From code 16 (%)"], table)


def trimmed(sources):
    rows = {"trimmed_error": {}, "output_error_mc": {}}
    for row in rows:
        for where, value, _ in sources.figures("nagel").get(row, []):
            corner = where.split(" ")[0]
            rows[row][corner] = max(value, rows[row].get(corner, value))
    table = []
    for corner in corner_names():
        log = sources.model(corner)
        cells = [rows["output_error_mc"].get(corner), rows["trimmed_error"].get(corner),
                 log.get("model_trimmed_worst_pct")]
        agreement = [log.get(f"trimmed_dc_error_{load}_mv") for load in LOADS]
        worst = None if None in agreement else max(agreement)
        table.append([corner] + [percent(value) for value in cells] + [number(worst)])
    header = ["Corner", "Untrimmed, row output_error_mc", "Trimmed, row trimmed_error",
              "Trimmed, model budget", "Model against the trimmed regulator, nominal part (mV)"]
    return list_table(header, table)


# Open items

@functools.cache
def pending_entries():
    """Keys and reasons of signoff/pending, in order."""
    print(f"datasheet: reading {PENDING}", flush=True)
    entries = []
    for line_number, line in enumerate(PENDING.read_text().splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            sys.exit(f"datasheet: {PENDING}:{line_number} has no reason")
        entries.append((parts[0], parts[1].strip()))
    return tuple(entries)


def best(row, values):
    """The figure nearest to meeting the row's bound."""
    if "min" in row:
        return max(values)
    return min(values)


def unmet(sources):
    entries = pending_entries()
    table = []
    for config in CONFIGS:
        if sources.report(config) is None:
            table.append([f"every row of signoff/{config}.toml", "", "", "", "not measured",
                          "the run has no report yet, so its unmet rows are not known"])
            continue
        for row in config_rows(config):
            status, pending = summary(sources, config, row)[4:]
            if status == "met":
                continue
            values = [value for _, value, _ in sources.figures(config).get(row["name"], [])]
            best_value = best(row, values) if values else None
            worst_value = results_table.worst(row, [(None, value, None) for value in values])[1] if values else None
            reasons = [reason for key, reason in entries
                       if key.split(":")[-1] == row["name"] or key.startswith(row["name"] + "_")]
            if not reasons and row.get("stretch") and status.startswith("met"):
                reasons = ["a stretch row is printed and gates nothing"]
            item = report_item(sources.report(config), row["name"])
            if item is not None and item.get("status") == "error":
                reasons.append(f"The run gave no figure: {item.get('text', '')}")
            if not reasons or (item is not None and item.get("status") == "error" and not pending):
                sources.problem(f"row {row['name']} of signoff/{config}.toml is {status} and has no entry in {PENDING}")
            table.append([row["name"], results_table.limit(row), number(best_value), number(worst_value),
                          status, " ".join(reasons)])
    header = ["Row", "Limit", "Best", "Worst", "Status", "Reason"]
    return list_table(header, table, widths="12 10 7 7 10 54")


def open_items():
    table = [[key, reason] for key, reason in pending_entries() if ":" not in key]
    return list_table(["Item", "Reason"], table, widths="20 80")


# Writing

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {widths}")
    lines.append("")
    for record in [header] + rows:
        cells = [str(cell) for cell in record]
        lines.append(f"   * - {cells[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return lines


def note(sources, runs_used, final):
    """Which run each table comes from, and whether it is final."""
    runs = ", ".join(f"{run_name(config)} ({verdict(sources, config)})" for config in runs_used)
    text = f"Written by ``scripts/datasheet.py`` from {runs}."
    if not final:
        text = "Not final. " + text
    return text


def verdict(sources, config):
    report = sources.report(config)
    return "no report" if report is None else f"verdict {report.get('verdict', 'missing')}"


def replace(text, name, lines):
    begin = f".. begin {name}, written by scripts/datasheet.py"
    end = f".. end {name}"
    if text.count(begin) != 1 or text.count(end) != 1:
        sys.exit(f"datasheet: {DATASHEET} needs one pair of markers for {name}")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + "\n\n" + "\n".join(lines) + "\n\n" + end + tail


def main():
    parser = argparse.ArgumentParser(description="Write the tables of doc/datasheet.rst from the sign-off runs.")
    parser.add_argument("--partial", action="store_true",
                        help="write what a run has so far, with every table marked as not final")
    parser.add_argument("--runs", default="build/signoff", help="folder that holds the sign-off runs")
    arguments = parser.parse_args()
    sources = Sources(pathlib.Path(arguments.runs), arguments.partial)
    if not DATASHEET.exists():
        sys.exit(f"datasheet: {DATASHEET} is missing")

    tables = {}
    print("datasheet: corners", flush=True)
    tables["corners"] = (corner_table(), None)
    print("datasheet: electrical characteristics", flush=True)
    tables["characteristics"] = (characteristics(sources), CONFIGS)
    print("datasheet: model parameters", flush=True)
    tables["model parameters"] = (model_parameters(sources), ["nagel"])
    print("datasheet: DC error budget", flush=True)
    tables["budget"] = (budget(sources), ["nagel"])
    print("datasheet: model against the transistors", flush=True)
    tables["agreement"] = (agreement(sources), ["nagel"])
    print("datasheet: noise", flush=True)
    tables["noise"] = (noise(sources), ["nagel"])
    print("datasheet: EN levels", flush=True)
    tables["en levels"] = (en_levels(sources), ["nagel"])
    print("datasheet: power-good levels", flush=True)
    tables["pg levels"] = (pg_levels(sources), ["nagel"])
    print("datasheet: loop", flush=True)
    tables["loop"] = (loop_table(sources), ["nagel"])
    print("datasheet: trim codes", flush=True)
    tables["trim codes"] = (trim_codes(sources), ["nagel"])
    print("datasheet: trimmed error", flush=True)
    tables["trimmed"] = (trimmed(sources), ["nagel"])
    print("datasheet: unmet and stretch rows", flush=True)
    tables["unmet"] = (unmet(sources), CONFIGS)
    tables["open items"] = (open_items(), None)

    # The tables are written only after every figure has been read, so a
    # failed read leaves the datasheet as it was.
    final = not sources.missing
    text = DATASHEET.read_text()
    for name, (lines, runs_used) in tables.items():
        if runs_used is None:
            origin = LIMITS if name == "corners" else PENDING
            caption = f"Written by ``scripts/datasheet.py`` from ``{origin}``."
        else:
            caption = note(sources, runs_used, final)
            changed = sorted({path for config, path in sources.changed if config in runs_used})
            if changed:
                caption += " These inputs have changed since the run: " + ", ".join(
                    f"``{path}``" for path in changed) + "."
        if not final and runs_used is not None:
            caption += (" Figures, logs or reports were missing when the table was written, so an empty"
                        " cell was not measured.")
        text = replace(text, name, lines + ["", caption])
    DATASHEET.write_text(text)
    if final:
        print(f"datasheet: {DATASHEET} updated", flush=True)
    else:
        print(f"datasheet: {DATASHEET} updated from a partial run, marked as not final", flush=True)


if __name__ == "__main__":
    main()
