"""Input excursion of the two pulse polarities, from STEM1.txt and STEM2.txt."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

if len(sys.argv) not in (2, 3):
    raise SystemExit("usage: post_excursion.py STEM [FIGURE_PREFIX]")
STEM = sys.argv[1]
PREFIX = sys.argv[2] if len(sys.argv) == 3 else ""
FOLDER = Path(os.environ["SIGNOFF_DIR"])
VDD = float(os.environ["SIGNOFF_VDD"])
PULSE = measure.read_values(FOLDER / "run.log", ("pulse_start_ns",))["pulse_start_ns"] * 1e-9

lowest, highest = [], []
for run in (1, 2):
    table = measure.read_table(FOLDER / f"{STEM}{run}.txt")
    time = measure.column(table, "time").real
    vin = measure.column(table, "v(in)").real
    after = time >= PULSE
    if not np.any(after):
        raise SystemExit(f"{STEM}{run}.txt ends at {time[-1] * 1e9:.4g} ns, before the pulse")
    lowest.append(float(vin[after].min()))
    highest.append(float(vin[after].max()))

print(f"{PREFIX}vin_min_v = {measure.worst(lowest, 'min'):.4f}")
print(f"{PREFIX}vin_over_v = {measure.worst(highest, 'max') - VDD:.4f}")
