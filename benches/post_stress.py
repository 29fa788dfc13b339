"""Highest and lowest node of the macro through the pulse, and the follower's gates at the echo."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from netlist import nets_of, subcircuit  # noqa: E402

BLOCKS = ("etaclamp_follower", "etaclamp_bias")
RUNS = {1: "pulse up", 2: "pulse down"}
GATES = ("v(xtop.xfol.gn)", "v(xtop.xfol.gp)")
BEFORE = 5e-9


def macro_nodes(text, instance="xtop"):
    """Saved names of every net of etaclamp_top and of the follower and bias in it.

    The macro's ports go by the bench's nets on the instance line, every other net by its
    place in the hierarchy, as v(xtop.xfol.gn).
    """
    placed = re.findall(rf"(?im)^{instance}\s.*$", text)
    if len(placed) != 1:
        raise SystemExit(f"expected one instance {instance} of etaclamp_top, found {len(placed)}")
    ports, lines = subcircuit(text, "etaclamp_top")
    outer = nets_of(placed[0].split())
    if len(outer) != len(ports) or placed[0].split()[-1].lower() != "etaclamp_top":
        raise SystemExit(f"{instance} is not an etaclamp_top with its {len(ports)} ports: {placed[0]!r}")

    names = {f"v({net})" for net in outer if net != "0"}
    inside = {net for words in lines for net in nets_of(words)} - set(ports) - {"0"}
    names |= {f"v({instance}.{net})" for net in inside}
    for words in lines:
        if words[0][0].lower() != "x":
            continue
        block = [word for word in words[1:] if "=" not in word][-1].lower()
        if block in BLOCKS:
            block_ports, block_lines = subcircuit(text, block)
            inside = {net for line in block_lines for net in nets_of(line)} - set(block_ports) - {"0"}
            names |= {f"v({instance}.{words[0].lower()}.{net})" for net in inside}
    return sorted(names)


def load(path, names):
    """The table at PATH, which must hold every one of NAMES."""
    table = measure.read_table(path)
    have = {key.lower() for key in table}
    missing = [name for name in names if name.lower() not in have]
    if missing:
        raise SystemExit(f"{path.name} has no {', '.join(missing)}")
    return table


def extremes(tables, names, start):
    """(volts, node, run) of the highest and of the lowest of NAMES from START on, over every run.

    A tie goes to the first run and then the first name.
    """
    highest = lowest = None
    for run, table in tables.items():
        time = measure.column(table, "time").real
        after = time >= start
        if not np.any(after):
            raise SystemExit(f"run {run} ends at {time[-1] * 1e9:.4g} ns, before the pulse")
        for name in names:
            wave = measure.column(table, name).real[after]
            top, bottom = float(wave.max()), float(wave.min())
            if highest is None or top > highest[0]:
                highest = (top, name, run)
            if lowest is None or bottom < lowest[0]:
                lowest = (bottom, name, run)
    return highest, lowest


def gate_offset(table, name, rest_time, echo_time):
    """How far NAME is from its level at REST_TIME once the echo starts."""
    rest, later = measure.resample(measure.column(table, "time").real, measure.column(table, name).real,
                                   [rest_time, echo_time])
    return abs(later - rest)


if __name__ == "__main__":
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    times = measure.read_values(folder / "run.log", ("pulse_start_ns", "echo_start_ns"))
    pulse, echo = times["pulse_start_ns"] * 1e-9, times["echo_start_ns"] * 1e-9

    netlist = "\n".join((folder / name).read_text() for name in ("run.sp", "cells.spice"))
    names = macro_nodes(netlist)
    tables = {run: load(folder / f"stress{run}.txt", names) for run in RUNS}
    highest, lowest = extremes(tables, names, pulse)
    offset = max(gate_offset(table, gate, pulse - BEFORE, echo) for table in tables.values() for gate in GATES)

    print(f"node_over_v = {highest[0] - vdd:.4f}")
    print(f"node_min_v = {lowest[0]:.4f}")
    print(f"gate_offset_600ns_mv = {offset * 1e3:.2f}")
    print(f"highest: {highest[1]} at {highest[0]:.4f} V, {RUNS[highest[2]]}")
    print(f"lowest: {lowest[1]} at {lowest[0]:.4f} V, {RUNS[lowest[2]]}")
