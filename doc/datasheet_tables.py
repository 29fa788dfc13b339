"""Write the datasheet's table of every row at each corner from a sign-off run's values.csv."""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
BEGIN = "<!-- rows: written by doc/datasheet_tables.py -->"
END = "<!-- end of rows -->"

# Where each bench's figures come from
SOURCES = {
    "op": "schematic",
    "release": "schematic",
    "limiter_cin": "schematic",
    "startup": "schematic",
    "model": "model against extracted",
    "ctrl_bench": "RTL and netlist, Icarus",
    "ctrl_reset": "RTL and netlist, Icarus",
    "ctrl_flow": "OpenROAD, routed",
}


class TableError(ValueError):
    pass


def rows_of(config):
    """Every [[spec]] of a configuration and the files it includes, in order."""
    data = tomllib.loads((ROOT / config).read_text())
    rows = []
    if "include" in data:
        rows += rows_of(data["include"])
    return rows + data.get("spec", [])


def limit(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g} {unit}".strip())
    if "max" in row:
        parts.append(f"at most {row['max']:g} {unit}".strip())
    return " and ".join(parts)


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            try:
                value = float(entry["value"])
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{path}: unreadable line {entry}") from None
            values.setdefault(entry["row"], []).append((entry["where"], value))
    if not values:
        raise TableError(f"{path} holds no values")
    return values


def worst(row, found):
    """The found (where, value) that is closest to failing the row."""
    if "min" in row:
        return min(found, key=lambda item: item[1])
    return max(found, key=lambda item: item[1])


def table(rows, values):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Worst elsewhere | Source |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in rows:
        found = values.get(row["name"])
        if not found:
            raise TableError(f"no values for row {row['name']}")
        plain = dict(found)
        cells = [f"{plain[corner]:.4g}" if corner in plain else "" for corner in CORNERS]
        others = [item for item in found if item[0] not in CORNERS]
        elsewhere = ""
        if others:
            where, value = worst(row, others)
            elsewhere = f"{value:.4g} ({where}, {len(others)} runs)"
        bench = row["figure"].split(".")[0]
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {name} | {limit(row)} | " + " | ".join(cells) + f" | {elsewhere} | {SOURCES.get(bench, 'extracted')} |")
    return "\n".join(lines)


def replace_block(text, block):
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise TableError("the datasheet needs one pair of row markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{block}\n{END}{tail}"


if __name__ == "__main__":
    config, values_csv, datasheet = sys.argv[1], Path(sys.argv[2]), Path(sys.argv[3])
    try:
        block = table(rows_of(config), read_values(values_csv))
        datasheet.write_text(replace_block(datasheet.read_text(), block))
    except (TableError, OSError) as error:
        sys.exit(f"datasheet_tables: {error}")
