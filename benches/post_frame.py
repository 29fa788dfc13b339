"""Echo gain at the load in the whole frame, and the input's excursions, over both pulse polarities."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

FOLDER = Path(os.environ["SIGNOFF_DIR"])
VDD = float(os.environ["SIGNOFF_VDD"])
CYCLE, STEP = 25e-9, 50e-12

times = measure.read_values(FOLDER / "run.log", ("enable_ns", "pulse_start_ns", "echo_start_ns"))
ENABLE, PULSE, ECHO = (times[name] * 1e-9 for name in ("enable_ns", "pulse_start_ns", "echo_start_ns"))
if not ENABLE < PULSE < ECHO:
    raise SystemExit(f"frame: enable {ENABLE * 1e9:g} ns, pulse {PULSE * 1e9:g} ns and echo {ECHO * 1e9:g} ns are out of order")

# The echo is a Hann burst of 1 mV peak, so the same window read on the EMF gives
# the reference, not 1 mV.
emf_time = np.linspace(ECHO, ECHO + 4 * CYCLE, 4001)
emf = 1e-3 * 0.5 * (1 - np.cos(2 * np.pi * (emf_time - ECHO) / (4 * CYCLE))) * np.sin(2 * np.pi * 40e6 * (emf_time - ECHO))
reference = abs(measure.tone(emf_time, emf, 40e6, ECHO, ECHO + 4 * CYCLE))

gains, lowest, highest = [], [], []
for plus, minus in ((1, 2), (3, 4)):
    tables = [measure.read_table(FOLDER / f"frame{run}.txt") for run in (plus, minus)]
    time = [measure.column(table, "time").real for table in tables]
    load = [measure.column(table, "v(load)").real for table in tables]
    grid, echo = measure.inverted_pair(time[0], load[0], time[1], load[1], STEP)
    gains.append(measure.gain_db(abs(measure.tone(grid, echo, 40e6, ECHO, ECHO + 4 * CYCLE)) / reference))

    for table, run_time in zip(tables, time):
        vin = measure.column(table, "v(in)").real[run_time >= PULSE]
        lowest.append(float(vin.min()))
        highest.append(float(vin.max()))

print(f"echo_gain_db = {measure.worst(gains, 'min'):.4f}")
print(f"frame_vin_min_v = {measure.worst(lowest, 'min'):.4f}")
print(f"frame_vin_over_v = {measure.worst(highest, 'max') - VDD:.4f}")
