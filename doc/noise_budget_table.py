"""Write doc/noise_budget.md from the output of `signoff sim ... noise_budget`."""

import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
ROWS = [
    ("lna", "LNA inverter and switches"),
    ("feedback", "LNA feedback resistor"),
    ("transducer", "Transducer, 30 kohm"),
    ("follower", "Follower"),
    ("pulser", "Pulser resistor and diodes"),
    ("load", "Load, 50 ohm"),
    ("limiter", "Limiter"),
    ("control", "Control logic"),
    ("bias", "Bias"),
    ("total", "Total"),
]
LINE = re.compile(r"^noise_budget (\w+): (.*)$")


def read(log):
    corners = {}
    for line in log.splitlines():
        match = LINE.match(line.strip())
        if match:
            pairs = (item.split("=") for item in match.group(2).split(", "))
            corners[match.group(1)] = {key.strip(): float(value) for key, value in pairs}
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        sys.exit(f"noise_budget_table: no figures at {', '.join(missing)}")
    return corners


def table(corners, date):
    lines = [
        "# Noise budget",
        "",
        f"Written by `make noise-budget` ({date}) from `signoff sim signoff/etaclamp.toml noise_budget",
        "--schematic` at the five corners. The core is simulated from its blocks' schematics, so",
        "that the LNA and the limiter can be told apart. Each figure is the rms noise at the 50 ohm",
        "load from 10 to 120 MHz, in uV, that the named devices make. The powers add up to the",
        "total. Schematic figures.",
        "",
        "| Source | " + " | ".join(CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
    ]
    for key, label in ROWS:
        values = [corners[corner].get(f"noise_{key}_uv") for corner in CORNERS]
        if any(value is None for value in values):
            sys.exit(f"noise_budget_table: noise_{key}_uv is missing")
        lines.append(f"| {label} | " + " | ".join(f"{value:.1f}" for value in values) + " |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    log, target, date = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    target.write_text(table(read(log.read_text()), date))
