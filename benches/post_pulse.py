"""Input excursion, echo error and LNA output offset of the pulse runs."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

FOLDER = Path(os.environ["SIGNOFF_DIR"])
VDD = float(os.environ["SIGNOFF_VDD"])
CYCLE, STEP = 25e-9, 50e-12

times = measure.read_values(FOLDER / "run.log", ("pulse_start_ns", "echo_start_ns"))
PULSE, ECHO = times["pulse_start_ns"] * 1e-9, times["echo_start_ns"] * 1e-9


def load(run):
    table = measure.read_table(FOLDER / f"pulse{run}.txt")
    return {name: measure.column(table, name).real for name in ("time", "v(in)", "v(load)", "v(xtop.lna_out)")}


runs = {run: load(run) for run in range(1, 6)}
pulsed = range(1, 5)

# excursion while the pulse and its ringing last
lowest, highest = [], []
for run in pulsed:
    wave = runs[run]
    during = (wave["time"] > PULSE) & (wave["time"] < ECHO)
    lowest.append(float(np.min(wave["v(in)"][during])))
    highest.append(float(np.max(wave["v(in)"][during])))

# echo against the silent pulser
silent = runs[5]
reference = abs(measure.tone(silent["time"], silent["v(load)"], 40e6, ECHO, ECHO + 4 * CYCLE))
errors = []
for plus, minus in ((1, 2), (3, 4)):
    grid, echo = measure.inverted_pair(runs[plus]["time"], runs[plus]["v(load)"], runs[minus]["time"], runs[minus]["v(load)"], STEP)
    errors.append(abs(measure.gain_db(abs(measure.tone(grid, echo, 40e6, ECHO, ECHO + 4 * CYCLE)) / reference)))

# LNA output at the echo start against its level just before the pulse
offsets = []
for run in pulsed:
    wave = runs[run]
    before, at_echo = measure.resample(wave["time"], wave["v(xtop.lna_out)"], [PULSE - CYCLE / 5, ECHO])
    offsets.append(abs(at_echo - before))

print(f"vin_min_v = {measure.worst(lowest, 'min'):.4f}")
print(f"vin_over_v = {measure.worst(highest, 'max') - VDD:.4f}")
print(f"echo_error_db = {measure.worst(errors, 'max'):.4f}")
print(f"echo_silent_mv = {reference * 1e3:.4f}")
print(f"lna_offset_600ns_mv = {measure.worst(offsets, 'max') * 1e3:.2f}")
