#!/usr/bin/env python3
"""The datasheet's table of electrical characteristics, as reStructuredText, from a signoff run's values.csv."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
CONFIG = Path("signoff/umaveld.toml")

# What each row's figure was simulated on
SOURCES = {
    "model_settling": "model against transistors",
    "model_sndr": "model",
    "logic_bench": "shipped RTL, and routed netlist with weak keeper inverters, with the model, Icarus",
    "logic_reset": "shipped RTL, and routed netlist with weak keeper inverters, Icarus",
    "flow_routed": "flow",
    "flow_setup": "flow",
    "flow_hold": "flow",
    "dc_gain": "extracted ota",
    "drive_offset_dc": "extracted ota",
    "cm_static": "extracted ota",
    "pm_diff": "stage, extracted ota",
    "pm_cm1": "stage, extracted ota",
    "pm_cm2": "stage, extracted ota",
}
STAGE = "stage, extracted ota"


class TableError(Exception):
    pass


def rows_of(config):
    """Every [[spec]] row of the configuration and the files it includes, in their order."""
    data = tomllib.loads(config.read_text())
    rows = []
    for name in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += rows_of(Path(name))
    return rows + data.get("spec", [])


def number(text):
    return f"{text:.4g}"


def summary(row, values):
    """Least, typical and greatest figure over the corners (or samples), and a note on what was taken."""
    lower_is_worse = "min" in row
    picked = [v for v in values if v["where"].split(",")[0].split(" ")[0] in CORNERS]
    if not picked:
        return None
    numbers = [float(v["value"]) for v in picked]
    typical = [float(v["value"]) for v in picked if v["where"] == "tt" or v["where"].startswith("tt,")]
    if typical:
        typ = min(typical) if lower_is_worse else max(typical)
    else:
        typ = None
    return min(numbers), typ, max(numbers), len(picked)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']}")
    if "max" in row:
        parts.append(f"at most {row['max']}")
    return ", ".join(parts)


def table(rows, values, run):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 40 9 9 9 12 7 14",
        "",
        "   * - Characteristic",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Limit",
        "     - Unit",
        "     - Source",
    ]
    for row in rows:
        mine = [v for v in values if v["row"] == row["name"]]
        found = summary(row, mine)
        if found is None:
            least = typical = greatest = "not measured"
            count = 0
        else:
            least, typical, greatest = (number(x) if x is not None else "" for x in found[:3])
            count = found[3]
        about = row.get("about", row["name"])
        if row.get("stretch"):
            about += " (stretch)"
        if row.get("samples"):
            about += f", {row['samples']} mismatch samples"
        unit = row.get("unit", "")
        lines += [
            f"   * - {about} [{row['name']}]",
            f"     - {least}",
            f"     - {typical}",
            f"     - {greatest}",
            f"     - {limit_text(row)}",
            f"     - {unit}",
            f"     - {SOURCES.get(row['name'], STAGE)}",
        ]
        if count == 0 and mine:
            raise TableError(f"row {row['name']} has values at no known corner")
    lines += ["", f"Made by tools/datasheet_table.py from {run}."]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of a signoff run, such as build/signoff/umaveld")
    parser.add_argument("--label", default=None, help="how the table names the run")
    args = parser.parse_args(argv)
    path = args.run / "spec" / "values.csv"
    try:
        if not path.is_file():
            raise TableError(f"no {path}")
        with path.open(newline="") as handle:
            values = list(csv.DictReader(handle))
        print(table(rows_of(CONFIG), values, args.label or str(args.run)))
    except (TableError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_table.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
