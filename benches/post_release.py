"""Clamp currents 600 ns after the pulse, clamp firings once it is over, clamp drain-source voltages,
and the pulse rate that the drawn clamp paths carry."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[0:0] = [str(ROOT / "benches"), str(ROOT / "layout")]
import electromigration  # noqa: E402
import etaclamp_core as layout  # noqa: E402
import measure  # noqa: E402

FOLDER = Path(os.environ["SIGNOFF_DIR"])
CYCLE, FIRING_A, SETTLE = 25e-9, 1e-3, 5e-9
CLAMP_N = "@m.xtop.xcore.xlim.xmcn.msky130_fd_pr__nfet_01v8[id]"
CLAMP_P = "@m.xtop.xcore.xlim.xmcp.msky130_fd_pr__pfet_01v8[id]"
DRAIN_N, DRAIN_P = "v(xtop.xcore.xlim.dn)", "v(xtop.xcore.xlim.dp)"
COLUMNS = ("time", "v(in)", CLAMP_N, CLAMP_P, DRAIN_N, DRAIN_P)

times = measure.read_values(FOLDER / "run.log", ("pulse_start_ns", "release_ns"))
PULSE, RELEASE = times["pulse_start_ns"] * 1e-9, times["release_ns"] * 1e-9


def firings(time, current):
    """Times a clamp's current rises through 1 mA once the pulse and the diodes' release are over."""
    after = time > PULSE + CYCLE + SETTLE
    above = np.abs(current[after]) > FIRING_A
    return int(np.count_nonzero(above[1:] & ~above[:-1]))


def load(run):
    path = FOLDER / f"release{run}.txt"
    table = measure.read_table(path)
    try:
        return {name: measure.column(table, name).real for name in COLUMNS}
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{path}: {error}") from None


runs = [load(run) for run in (1, 2)]

# magnitudes, because the sign follows the pulse
held = {side: [abs(float(measure.resample(wave["time"], wave[name], [RELEASE])[0])) for wave in runs]
        for side, name in (("n", CLAMP_N), ("p", CLAMP_P))}
clamp_firings = sum(firings(wave["time"], wave[name]) for wave in runs for name in (CLAMP_N, CLAMP_P))

# drain-source voltage from the pulse start to the release, source over drain for the PMOS
stress = {"n": [], "p": []}
for wave in runs:
    during = (wave["time"] >= PULSE) & (wave["time"] <= RELEASE)
    stress["n"].append(float(np.max(wave[DRAIN_N][during] - wave["v(in)"][during])))
    stress["p"].append(float(np.max(wave["v(in)"][during] - wave[DRAIN_P][during])))

# pulse rate that the drawn paths carry, from the larger charge and squared current of the two polarities
paths = layout.clamp_paths()
rate, peak = {}, []
for side, name in (("n", CLAMP_N), ("p", CLAMP_P)):
    integrals = [electromigration.pulse_integrals(wave["time"], wave[name]) for wave in runs]
    charge = measure.worst([value[0] for value in integrals], "max")
    square = measure.worst([value[1] for value in integrals], "max")
    rate[side] = electromigration.rate_limit_hz(paths[side], charge, square)[0]
    peak += [electromigration.poly_peak_ma_per_um(wave[name], layout.drain_poly_width()) for wave in runs]

print(f"clamp_n_600ns_ua = {measure.worst(held['n'], 'max') * 1e6:.4f}")
print(f"clamp_p_600ns_ua = {measure.worst(held['p'], 'max') * 1e6:.4f}")
print(f"clamp_firings_after_pulse = {clamp_firings}")
print(f"clamp_n_vds_max_v = {measure.worst(stress['n'], 'max'):.4f}")
print(f"clamp_p_vds_max_v = {measure.worst(stress['p'], 'max'):.4f}")
print(f"pulse_rate_n_khz = {rate['n'] * 1e-3:.1f}")
print(f"pulse_rate_p_khz = {rate['p'] * 1e-3:.1f}")
print(f"drain_poly_peak_ma_per_um = {measure.worst(peak, 'max'):.3f}")
