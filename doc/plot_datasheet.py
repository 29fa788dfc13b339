"""Datasheet plots from the run folders of signoff sim: gain at the five corners, one pulse, wake."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]


def gain_plot(folder, target):
    figure, axes = plt.subplots(figsize=(6.5, 3.6))
    for corner in CORNERS:
        table = measure.read_table(folder / corner / "ac.txt")
        frequency = measure.column(table, "frequency").real
        gain = measure.gain_db(np.abs(measure.column(table, "v(load)")))
        axes.semilogx(frequency / 1e6, gain, label=corner, linewidth=1)
    axes.axvspan(20, 80, color="0.92", zorder=0)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Gain, EMF to load (dB)")
    axes.set_title("Gain at the five corners, extracted core (signoff sim ac)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(ncol=5, fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def pulse_plot(folder, target):
    table = measure.read_table(folder / "pulse1.txt")
    time = measure.column(table, "time").real * 1e9
    figure, (top, middle, bottom, echo) = plt.subplots(4, 1, figsize=(6.5, 7.0))
    top.plot(time, measure.column(table, "v(in)").real, linewidth=0.7)
    top.set_ylabel("Input (V)")
    top.set_title(f"100 V pulse at 100 ns, 1 mV echo at 700 ns, {folder.name}, extracted core")
    middle.plot(time, measure.column(table, "v(xtop.lna_out)").real, linewidth=0.7, color="tab:green")
    middle.set_ylabel("LNA output (V)")
    bottom.plot(time, measure.column(table, "v(load)").real * 1e3, linewidth=0.7, color="tab:orange")
    bottom.set_ylabel("Load (mV)")
    window = time > 650
    echo.plot(time[window], measure.column(table, "v(load)").real[window] * 1e3, linewidth=0.7, color="tab:orange")
    echo.set_ylabel("Load, echo (mV)")
    echo.set_xlabel("Time (ns)")
    for axes in (top, middle, bottom, echo):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def wake_plot(folder, target):
    plus = measure.read_table(folder / "wake1.txt")
    minus = measure.read_table(folder / "wake2.txt")
    time = measure.column(plus, "time").real
    grid, tone = measure.inverted_pair(time, measure.column(plus, "v(load)").real,
                                       measure.column(minus, "time").real, measure.column(minus, "v(load)").real, 50e-12)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.5, 4.2), sharex=True)
    top.plot(time * 1e9, measure.column(plus, "v(ready)").real, linewidth=0.8, label="ready")
    top.set_ylabel("ready (V)")
    top.set_title(f"Enable at 200 ns with a 1 mV, 40 MHz tone, {folder.name}, extracted core")
    bottom.plot(grid * 1e9, tone * 1e3, linewidth=0.5, color="tab:orange")
    bottom.set_ylabel("Tone at the load (mV)")
    bottom.set_xlabel("Time (ns)")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    runs, plots = Path(sys.argv[1]), Path(sys.argv[2])
    gain_plot(runs / "etaclamp.sim.ac" / "spec" / "ac", plots / "gain_corners.png")
    pulse_plot(runs / "etaclamp.sim.pulse" / "spec" / "pulse" / "tt", plots / "pulse_tt.png")
    wake_plot(runs / "etaclamp.sim.wake" / "spec" / "wake" / "tt", plots / "wake_tt.png")
