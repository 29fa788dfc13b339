"""Input excursion, echo error, clamp firings and clamp currents of the pulse runs."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

FOLDER = Path(os.environ["SIGNOFF_DIR"])
VDD = float(os.environ["SIGNOFF_VDD"])
CYCLE, STEP = 25e-9, 50e-12
FIRING_A, SETTLE = 1e-3, 5e-9
CLAMP_N = "@m.xtop.xcore.xlim.xmcn.msky130_fd_pr__nfet_01v8[id]"
CLAMP_P = "@m.xtop.xcore.xlim.xmcp.msky130_fd_pr__pfet_01v8[id]"

times = measure.read_values(FOLDER / "run.log", ("pulse_start_ns", "echo_start_ns"))
PULSE, ECHO = times["pulse_start_ns"] * 1e-9, times["echo_start_ns"] * 1e-9


def load(run):
    table = measure.read_table(FOLDER / f"pulse{run}.txt")
    return {name: measure.column(table, name).real for name in ("time", "v(in)", "v(load)", CLAMP_N, CLAMP_P)}


def firings(time, current):
    """Times a clamp's current rises through 1 mA once the pulse and the diodes' release are over."""
    after = time > PULSE + CYCLE + SETTLE
    above = np.abs(current[after]) > FIRING_A
    return int(np.count_nonzero(above[1:] & ~above[:-1]))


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

clamp_firings = sum(firings(runs[run]["time"], runs[run][name]) for run in pulsed for name in (CLAMP_N, CLAMP_P))

# clamp currents as the echo starts, as magnitudes because the sign follows the pulse
held = {}
for side, name in (("n", CLAMP_N), ("p", CLAMP_P)):
    held[side] = [abs(float(measure.resample(runs[run]["time"], runs[run][name], [ECHO])[0])) for run in pulsed]

print(f"vin_min_v = {measure.worst(lowest, 'min'):.4f}")
print(f"vin_over_v = {measure.worst(highest, 'max') - VDD:.4f}")
print(f"echo_error_db = {measure.worst(errors, 'max'):.4f}")
print(f"echo_silent_mv = {reference * 1e3:.4f}")
print(f"clamp_firings_after_pulse = {clamp_firings}")
print(f"clamp_n_600ns_ua = {measure.worst(held['n'], 'max') * 1e6:.4f}")
print(f"clamp_p_600ns_ua = {measure.worst(held['p'], 'max') * 1e6:.4f}")
