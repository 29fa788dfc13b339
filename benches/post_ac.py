"""Gain at 40 MHz and flatness from 20 to 80 MHz, from the ac run's table."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

table = measure.read_table(Path(os.environ["SIGNOFF_DIR"]) / "ac.txt")
frequency = measure.column(table, "frequency").real
load = measure.column(table, "v(load)")
gain = measure.gain_db(np.abs(load))
print(f"gain_db = {np.interp(40e6, frequency, gain):.4f}")

print(f"flatness_db = {measure.flatness_db(frequency, gain, 40e6, 20e6, 80e6):.4f}")
