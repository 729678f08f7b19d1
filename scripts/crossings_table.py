"""NAGEL crossings record"""

import csv
import pathlib
import sys
import tomllib

RUNS = pathlib.Path("build/crossings")
BENCHES = ["regulation", "loop", "step", "release", "startup", "headroom", "psrr", "wake", "glitch", "uvlo", "brownout", "bias_loss", "en_window",
           "trim_steps", "trimmed_error", "short", "limit"]
CONFIG = pathlib.Path("crossings/nagel_crossings.toml")
ROWS = [pathlib.Path("signoff/nagel.limits.toml"), pathlib.Path("signoff/nagel.toml")]
OUT = pathlib.Path("doc/crossings.rst")


def main():
    tables = [RUNS / bench / "spec" / "values.csv" for bench in BENCHES]
    for table in tables:
        print(f"crossings_table: reading {table}")
        if not table.exists():
            sys.exit(f"crossings_table: {table} is missing; run make crossings first")
    corners = [corner["name"] for corner in tomllib.loads(CONFIG.read_text())["corner"]]
    rows = []
    for path in ROWS:
        rows += tomllib.loads(path.read_text()).get("spec", [])
    # every value by row and corner, the worst kept where a row sweeps a parameter
    limits = {row["name"]: row for row in rows}
    figures = {}
    for table in tables:
        with table.open() as stream:
            for record in csv.DictReader(stream):
                corner = record["where"].split(" ")[0]
                value = float(record["value"])
                entry = figures.setdefault(record["row"], {})
                if corner in entry:
                    worse = min if "min" in limits.get(record["row"], {}) else max
                    value = worse(entry[corner], value)
                entry[corner] = value

    lines = [
        "Crossings",
        "=========",
        "",
        "This file is written by ``scripts/crossings_table.py`` from ``make crossings``, which runs",
        "``signoff sim crossings/nagel_crossings.toml BENCH --samples 0`` once, outside CI, for the",
        f"benches {', '.join(BENCHES)}, on the extracted regulator. Each",
        "crossing below is a corner of the specification's ranges that CI does not run. A figure",
        "marked MISS is outside its row's limit, and a row that sweeps a parameter shows its worst",
        "value. The mismatch runs, the accuracy, offset, quiescent-current, noise and pass-drive",
        "benches are not run at the crossings. Benches trim_steps and trimmed_error run there without",
        "mismatch, but rows trimmed_error (40 samples) and trim_step_min and trim_step_max (typical and",
        "slow_cold only) take no figure from them, so of their rows only trim_low and trim_high appear below.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
    ]
    lines += [f"     - {name}" for name in corners]
    misses = []
    for row in rows:
        name = row["name"]
        values = figures.get(name, {})
        if not any(corner in values for corner in corners):
            continue
        bound = " ".join(
            text for text in (f"min {row['min']}" if "min" in row else "", f"max {row['max']}" if "max" in row else "") if text
        )
        lines += [f"   * - {name}", f"     - {bound} {row.get('unit', '')}".rstrip()]
        for corner in corners:
            if corner not in values:
                lines.append("     -")
                continue
            value = values[corner]
            bad = ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])
            if bad and not row.get("stretch"):
                misses.append((name, corner, value))
            lines.append(f"     - {value:.4g}{' MISS' if bad else ''}")
    lines += ["", "Misses of binding and project rows:", ""]
    lines += [f"- {name} at {corner}: {value:.4g}" for name, corner, value in misses] or ["- none"]
    OUT.write_text("\n".join(lines) + "\n")
    print(f"crossings_table: wrote {OUT}, {len(misses)} misses")


if __name__ == "__main__":
    main()
