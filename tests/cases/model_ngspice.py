#!/usr/bin/env python3
"""Stand-in for ngspice in the model bench's tests, writing each deck's tables from MODEL_KNOWN."""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.environ["MODEL_ROOT"])
from model import chain  # noqa: E402

KNOWN = json.loads(Path(os.environ["MODEL_KNOWN"]).read_text())
FAULT = os.environ.get("MODEL_FAULT", "")
CHAIN_ERROR_DB = float(os.environ.get("MODEL_CHAIN_ERROR_DB", "0"))
REST = 0.83
deck_name = sys.argv[-1]
deck = Path(deck_name).read_text()
name = Path(deck_name).stem


def write(table, columns):
    if FAULT == f"missing {table}":
        return
    names, cells = [], []
    for column, values in columns.items():
        values = np.atleast_1d(values)
        if np.iscomplexobj(values):
            names += [column, column]
            cells += [values.real, values.imag]
        else:
            names.append(column)
            cells.append(values)
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(cells)]
    if FAULT == f"garbled {table}":
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    Path(table).write_text("\n".join(lines) + "\n")


def element(prefix):
    found = re.search(rf"(?m)^{prefix}\s+\S+\s+\S+\s+(\S+)", deck)
    return float(found[1])


frequency = np.logspace(6, 9, 121)
s = 2j * np.pi * frequency
cs, csrc = chain.source_capacitances(KNOWN["source"])
load = KNOWN["load"]
if FAULT == "timestep":
    print("doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-20: trouble with node in")
elif FAULT == "exit":
    sys.exit(1)

if name == "source":
    corner = chain.transducer_corner_hz(KNOWN["source"])
    write("source_short.txt", {"frequency": frequency, "i(vshort)": s * cs * chain.high_pass(frequency, corner)})
    write("source_admittance.txt", {"frequency": frequency, "i(vshort)": -s * csrc})
elif name == "core":
    series, shunt = element("csource"), element("cshunt")
    core = KNOWN["core"]
    current, voltage = chain.lna_noise_terms(frequency, core, series, series + shunt)
    write("core_op.txt", {"v(in)": REST, "v(lna_out)": REST})
    write("core_ac.txt", {"frequency": frequency, "v(in)": chain.lna_input(frequency, core, series, series + shunt),
                          "v(lna_out)": chain.lna_gain(frequency, core, series, series + shunt)})
    write("core_noise.txt", {"frequency": frequency, "onoise_spectrum": np.sqrt(
        np.abs(current) ** 2 * KNOWN["noise"]["input_a2hz"] + np.abs(voltage) ** 2 * KNOWN["noise"]["voltage_v2hz"])})
elif name == "follower":
    follower = KNOWN["follower"]
    external = load["rload_ohm"] + 1 / (s * load["cblock_f"])
    out = chain.follower_gain(frequency, follower) * external / (follower["rout_ohm"] + external)
    write("follower_ac.txt", {"frequency": frequency, "v(lna_out)": np.full(frequency.size, 0.5 + 0j),
                              "v(out)": 0.5 * out, "v(load)": 0.5 * out * load["rload_ohm"] / external})
    write("follower_zout.txt", {"frequency": frequency, "v(out)": 1 / (1 / follower["rout_ohm"] + 1 / external)
                                + 0j})
    write("follower_noise.txt", {"frequency": frequency,
                                 "onoise_spectrum": np.sqrt(chain.follower_noise(frequency, KNOWN))})
elif name == "pulse":
    start = float(re.search(r"tpulse=(\S+)", deck)[1])
    burst = re.search(r"time > (\S+)\) && \(time < (\S+)\) \? (\S+?)\*0\.5", deck)
    for run, polarity in (("up", 1), ("down", -1)):
        pulse = KNOWN[chain.POLARITIES[polarity]]
        time = np.arange(0, start + 1e-6, 200e-12)
        during = (time > start) & (time < start + 25e-9)
        wave = np.sin(2 * np.pi * 40e6 * (time - start)) * polarity
        node_in = np.where(during & (wave > 0), REST + wave * (pulse["in_max_v"] - REST), REST)
        node_in = np.where(during & (wave < 0), REST - wave * (pulse["in_min_v"] - REST), node_in)
        node_out = REST + chain.pulse_offset(time, [(start, polarity)], KNOWN)
        write(f"pulse_{run}.txt", {"time": time, "v(emf)": 0 * time, "v(in)": node_in, "v(lna_out)": node_out})
    begin, end, amplitude = (float(value) for value in burst.groups())
    step = 1 / (40e6 * 128)
    time = np.arange(0, end + 50e-9, step)
    inside = (time > begin) & (time < end)
    emf = np.where(inside, amplitude * 0.5 * (1 - np.cos(2 * np.pi * (time - begin) / (end - begin)))
                   * np.sin(2 * np.pi * 40e6 * (time - begin)), 0)
    swing = chain.respond(emf, step, KNOWN)[0]
    write("pulse_overload.txt", {"time": time, "v(emf)": emf, "v(in)": REST + 0 * time, "v(lna_out)": REST + swing})
elif name == "chain":
    scale = 10 ** (CHAIN_ERROR_DB / 20)
    write("chain_40mhz.txt", {"frequency": 40e6, "v(load)": complex(chain.gain(40e6, KNOWN)) * scale})
    write("chain_ac.txt", {"frequency": frequency, "v(load)": chain.gain(frequency, KNOWN) * scale})
    band = np.linspace(10e6, 120e6, 221)
    write("chain_noise.txt", {"frequency": band, "onoise_spectrum": np.sqrt(chain.output_noise(band, KNOWN))})
else:
    print(f"Error: no tables for deck {deck_name}")
print("Note: Simulation executed from .control section")
