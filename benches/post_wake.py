"""Settle time of the gain after enable, against the settled .ac gain, and settled supply power."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

FOLDER = Path(os.environ["SIGNOFF_DIR"])
VDD = float(os.environ["SIGNOFF_VDD"])
TONE = 40e6

deck = measure.read_values(FOLDER / "run.log", ("wake_enable_ns", "wake_tone_mv", "wake_final_gain_db"))
enable = deck["wake_enable_ns"] * 1e-9
final = deck["wake_tone_mv"] * 1e-3 * 10 ** (deck["wake_final_gain_db"] / 20)

plus = measure.read_table(FOLDER / "wake1.txt")
minus = measure.read_table(FOLDER / "wake2.txt")
time_plus = measure.column(plus, "time").real
grid, tone = measure.inverted_pair(time_plus, measure.column(plus, "v(load)").real,
                                   measure.column(minus, "time").real, measure.column(minus, "v(load)").real, 50e-12)

# The last window against the settled gain shows how far from settled the record ends
_, amplitude = measure.tone_windows(grid, tone, TONE, enable)
end_error = measure.gain_db(amplitude[-1] / final)
settle = measure.settle_time_to(grid, tone, TONE, enable, final)

# power over the last 300 ns, taken from the run with the tone in phase
window = time_plus > time_plus[-1] - 300e-9
current = -measure.column(plus, "i(vdd)").real
power = VDD * np.trapezoid(current[window], time_plus[window]) / (time_plus[window][-1] - time_plus[window][0])

ready = measure.rise_time_after(time_plus, measure.column(plus, "v(ready)").real, VDD / 2, enable)

print(f"settle_ns = {settle * 1e9:.2f}")
print(f"ready_ns = {ready * 1e9:.2f}")
print(f"wake_end_error_db = {end_error:.4f}")
print(f"power_mw = {power * 1e3:.4f}")
