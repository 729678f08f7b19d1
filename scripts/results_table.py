"""NAGEL results table"""

import csv
import pathlib
import sys
import tomllib

VALUES = pathlib.Path("build/signoff/nagel/spec/values.csv")
CONFIGS = [pathlib.Path("signoff/nagel.limits.toml"), pathlib.Path("signoff/nagel.toml")]
README = pathlib.Path("README.md")
BEGIN = "<!-- results table, written by scripts/results_table.py -->"
END = "<!-- end of results table -->"
RUN = "signoff run signoff/nagel.toml"
SOURCES = {"layout": "extracted", "configured": "extracted", "schematic": "schematic"}

# These benches place the amplifier and bias blocks themselves, from the schematic,
# with the extracted pass array.
SCHEMATIC_BLOCKS = {"ea_offset", "headroom_1m", "headroom_10m"}

# These rows come from the enable block alone, which its bench includes from the schematic.
SCHEMATIC_ENABLE = {"en_high_level", "en_low_level", "en_high_volts"}

# These rows come from the power-good block alone, which its bench includes from the schematic.
SCHEMATIC_PGOOD = {"pg_rising", "pg_falling", "pg_hysteresis", "pg_filter_low", "pg_filter_hold", "pg_sink",
                   "pg_collapse", "pg_rising_mc", "pg_falling_mc"}

# These rows compare the model with the extracted regulator.
MODEL_ROWS = {"model_dc_10u", "model_dc_1m", "model_dc_10m", "model_trimmed_10u", "model_trimmed_1m",
              "model_trimmed_10m"}

# This row is the model's own budget, from its block runs.
MODEL_BUDGET = {"model_trimmed_worst"}


def rows():
    """Every [[spec]] row of the locked limits and of the project's own configuration."""
    found = []
    for path in CONFIGS:
        found += tomllib.loads(path.read_text()).get("spec", [])
    return found


def values():
    """Figures by row, as (where, value, netlist)."""
    if not VALUES.exists():
        sys.exit(f"results_table: {VALUES} is missing; run make signoff first")
    table = {}
    with VALUES.open() as stream:
        for record in csv.DictReader(stream):
            try:
                value = float(record["value"])
            except ValueError:
                sys.exit(f"results_table: unreadable value in {VALUES}: {record}")
            table.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    return table


def worst(row, figures):
    """The figure farthest on the wrong side of the row's bound."""
    if "min" in row:
        return min(figures, key=lambda entry: entry[1])
    return max(figures, key=lambda entry: entry[1])


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']}")
    if "max" in row:
        parts.append(f"at most {row['max']}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def met(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def table():
    figures = values()
    lines = [
        "| Row | Limit | Typical | Worst | Worst at | From | Status |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows():
        name = row["name"]
        entries = figures.get(name)
        kind = " (stretch)" if row.get("stretch") else ""
        if not entries:
            lines.append(f"| {name} | {limit(row)} | | | | | not measured{kind} |")
            continue
        typical = [value for where, value, _ in entries if where == "typical"]
        where, value, netlist = worst(row, entries)
        status = ("met" if all(met(row, v) for _, v, _ in entries) else "missed") + kind
        typical_text = f"{typical[0]:.4g}" if typical else ""
        source = SOURCES.get(netlist, netlist)
        if name in SCHEMATIC_BLOCKS and source == "extracted":
            source = "schematic amplifier and bias, extracted pass"
        if name in SCHEMATIC_ENABLE:
            source = "schematic enable block"
        if name in SCHEMATIC_PGOOD:
            source = "schematic power-good block"
        if name in MODEL_ROWS:
            source = "model against extracted"
        if name in MODEL_BUDGET:
            source = "model"
        lines.append(f"| {name} | {limit(row)} | {typical_text} | {value:.4g} | {where} | {source} | {status} |")
    return "\n".join(lines)


def main():
    print(f"results_table: reading {VALUES}")
    text = README.read_text()
    if BEGIN not in text or END not in text:
        sys.exit("results_table: README.md has no results table markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    body = f"{BEGIN}\n{table()}\n\nFigures from `{RUN}`, on the netlist that the From column names.\n{END}"
    README.write_text(head + body + tail)
    print("results_table: README.md updated")


if __name__ == "__main__":
    main()
