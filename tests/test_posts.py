"""Known-answer and bad-input tests for the post scripts of the benches."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_measure import uneven_time

ROOT = Path(__file__).resolve().parents[1]
TONE, CYCLE = 40e6, 25e-9


# Tables and runs

def write_table(path, columns):
    # A complex column goes out as two columns of the same name, as ngspice writes it
    names, cells = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            cells += [values.real, values.imag]
        else:
            names.append(name)
            cells.append(values)
    np.savetxt(path, np.column_stack(cells), fmt="%.8e", header=" ".join(names), comments="")


def levels(time, base, spans):
    wave = np.full(time.size, float(base))
    for start, stop, value in spans:
        wave[(time >= start) & (time < stop)] = value
    return wave


def hann_burst(time, start, peak=1e-3):
    # The echo EMF of the decks
    fraction = (time - start) / (4 * CYCLE)
    inside = (fraction > 0) & (fraction < 1)
    shape = 0.5 * (1 - np.cos(2 * np.pi * fraction)) * np.sin(2 * np.pi * TONE * (time - start))
    return np.where(inside, peak * shape, 0.0)


def post(script, folder, vdd):
    # script may carry its arguments, as the post line of a bench does
    name, *arguments = script.split()
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd), OPENBLAS_NUM_THREADS="1")
    return subprocess.Popen([sys.executable, f"benches/{name}", *arguments], cwd=ROOT, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def figures(run):
    returncode, stdout, stderr = run
    assert returncode == 0, stdout + stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", stdout)}


# post_ac

def band_pass(frequency, gain, low, high):
    response = gain / (1 + 1j * frequency / high)
    if low:
        response *= (1j * frequency / low) / (1 + 1j * frequency / low)
    return response


def write_ac(folder, gain=2.0, low=None, high=100e6):
    frequency = np.logspace(6, 9, 121)
    write_table(folder / "ac.txt", {
        "frequency": frequency,
        "v(load)": band_pass(frequency, gain, low, high),
    })


# post_pulse

PULSE_VDD = 1.62

# The worst input sits in the first or last run, and swaps ends when the order is reversed
PULSE_LOWS = [-0.35, -0.21, -0.28, -0.30]
PULSE_HIGHS = [2.05, 1.95, 2.11, 2.30]

# LNA output offsets at the echo start, in mV; the worst magnitude is in the second run
LNA_OFFSETS_MV = [20.0, -130.0, 45.0, 60.0]


def write_pulse(folder, order=1, scales=(1.1, 0.85), load_gain=0.5, shift=0.0):
    # Every time moves by shift, which only the times printed in run.log tell the readout
    lows, highs, scales = PULSE_LOWS[::order], PULSE_HIGHS[::order], scales[::order]
    offsets = LNA_OFFSETS_MV[::order]
    echo = 700e-9 + shift
    (folder / "run.log").write_text(f"Circuit: * pulse\npulse_start_ns = {100 + shift * 1e9:g}\n"
                                    f"echo_start_ns = {700 + shift * 1e9:g}\nNo. of Data Rows : 16208\n")
    for run in range(1, 6):
        time = uneven_time(810e-9 + shift, 0.1e-9, 0.3e-9, seed=20 + run)
        if run == 5:
            vin = np.full(time.size, PULSE_VDD / 2)
            load = 0.02 + load_gain * hann_burst(time, echo)
            lna = np.full(time.size, 0.9)
        else:
            pulse = 5.0 if run <= 2 else -5.0
            sign = 1 if run % 2 else -1
            vin = levels(time, PULSE_VDD / 2, [(start + shift, stop + shift, value) for start, stop, value in [
                (40e-9, 90e-9, pulse), (300e-9, 320e-9, lows[run - 1]),
                (400e-9, 420e-9, highs[run - 1]), (720e-9, 740e-9, -4.0), (760e-9, 780e-9, 4.0),
            ]])
            recovery = np.sign(pulse) * 0.3 * np.exp(-np.clip(time - 100e-9 - shift, 0, None) / 200e-9)
            load = recovery + sign * scales[(run - 1) // 2] * load_gain * hann_burst(time, echo)
            lna = levels(time, 0.9, [(150e-9 + shift, 1.0, 0.9 + offsets[run - 1] * 1e-3)])
        write_table(folder / f"pulse{run}.txt", {"time": time, "v(in)": vin, "v(load)": load, "v(xtop.lna_out)": lna})


# post_release

# Clamp currents 600 ns after the pulse, in uA; the worst magnitude is in the second run for
# the NMOS and the first for the PMOS
RELEASE_N_UA = [3.0, -12.0]
RELEASE_P_UA = [7.5, -4.0]

# Clamp-current bursts in A: those before 130 ns must not count, nor those under 1 mA
BURSTS = {
    1: ([(50e-9, 80e-9, 5e-3), (200e-9, 210e-9, 5e-3), (300e-9, 310e-9, 0.5e-3), (500e-9, 515e-9, 2e-3)],
        [(260e-9, 270e-9, -3e-3), (600e-9, 610e-9, -0.5e-3)]),
    2: ([(710e-9, 1.0, 4e-3)], [(110e-9, 118e-9, -5e-3), (150e-9, 160e-9, -6e-3), (400e-9, 405e-9, 0.9e-3)]),
}
CLAMP_FIRINGS = 5

# Largest drain-source voltages in V while a clamp conducts; the worst is in the second run for
# the NMOS and the first for the PMOS
RELEASE_N_VDS = [1.71, 1.86]
RELEASE_P_VDS = [1.93, 1.64]


def clamp_current(time, at_release, release):
    # 40 mA through the pulse, then a ramp that passes the given value at the release time
    ramp = at_release * (1 + (time - release) / 100e-9)
    return np.where(time < release - 580e-9, 40e-3, ramp)


def drain_voltages(time, vds_n, vds_p, shift):
    # The input and both clamp drains, with each clamp conducting once in the pulse. Before the
    # pulse and after the release the input goes far past each rail, which must not count.
    vin = levels(time, PULSE_VDD / 2, [(start + shift, stop + shift, value) for start, stop, value in [
        (50e-9, 60e-9, -1.0), (110e-9, 115e-9, -0.3), (130e-9, 135e-9, 2.0), (705e-9, 715e-9, 3.0)]])
    drain_n = levels(time, PULSE_VDD, [(110e-9 + shift, 115e-9 + shift, vds_n - 0.3)])
    drain_p = levels(time, 0.0, [(130e-9 + shift, 135e-9 + shift, 2.0 - vds_p)])
    return vin, drain_n, drain_p


def write_release(folder, order=1, shift=0.0):
    clamp_n, clamp_p = RELEASE_N_UA[::order], RELEASE_P_UA[::order]
    vds_n, vds_p = RELEASE_N_VDS[::order], RELEASE_P_VDS[::order]
    bursts = {1: BURSTS[1], 2: BURSTS[2]} if order == 1 else {1: BURSTS[2], 2: BURSTS[1]}
    release = 700e-9 + shift
    (folder / "run.log").write_text(f"Circuit: * release\npulse_start_ns = {100 + shift * 1e9:g}\n"
                                    f"release_ns = {700 + shift * 1e9:g}\nNo. of Data Rows : 14408\n")
    for run in (1, 2):
        time = uneven_time(720e-9 + shift, 0.1e-9, 0.3e-9, seed=40 + run)
        currents = (clamp_current(time, clamp_n[run - 1] * 1e-6, release), clamp_current(time, clamp_p[run - 1] * 1e-6, release))
        spans = [[(start + shift, stop + shift, value) for start, stop, value in side] for side in bursts[run]]
        currents = [np.where(levels(time, 0.0, side) != 0, levels(time, 0.0, side), current) for side, current in zip(spans, currents)]
        vin, drain_n, drain_p = drain_voltages(time, vds_n[run - 1], vds_p[run - 1], shift)
        write_table(folder / f"release{run}.txt", {
            "time": time,
            "v(in)": vin,
            "@m.xtop.xcore.xlim.xmcn.msky130_fd_pr__nfet_01v8[id]": currents[0],
            "@m.xtop.xcore.xlim.xmcp.msky130_fd_pr__pfet_01v8[id]": currents[1],
            "v(xtop.xcore.xlim.dn)": drain_n,
            "v(xtop.xcore.xlim.dp)": drain_p,
        })


# post_excursion, on pulse_off and core_clamp

OFF_LOWS = [-0.74, -0.87]
OFF_HIGHS = [3.62, 3.41]
CORE_VDD = 1.62
CORE_LOWS = [-0.41, -0.46]
CORE_HIGHS = [2.04, 2.11]


def write_pulse_off(folder, order=1):
    # The spans at 400 ns come before the pulse and must not count
    (folder / "run.log").write_text("Circuit: * pulse_off\npulse_start_ns = 1000\nNo. of Data Rows : 26008\n")
    for run, (low, high) in enumerate(zip(OFF_LOWS[::order], OFF_HIGHS[::order]), start=1):
        time = uneven_time(1.3e-6, 0.1e-9, 0.3e-9, seed=50 + run)
        vin = levels(time, PULSE_VDD / 2, [(400e-9, 420e-9, -2.0), (450e-9, 470e-9, 5.0),
                                           (1005e-9, 1010e-9, low), (1015e-9, 1020e-9, high)])
        write_table(folder / f"pulse_off{run}.txt", {"time": time, "v(in)": vin})


def write_core_clamp(folder, order=1):
    # The first 20 ns come before the pulse, and their spans must not count
    (folder / "run.log").write_text("Circuit: * core_clamp\npulse_start_ns = 20\nNo. of Data Rows : 4012\n")
    for run, (low, high) in enumerate(zip(CORE_LOWS[::order], CORE_HIGHS[::order]), start=1):
        time = uneven_time(300e-9, 0.05e-9, 0.2e-9, seed=60 + run)
        vin = levels(time, 0.8, [(5e-9, 6e-9, -1.0), (10e-9, 11e-9, 3.0),
                                 (20.3e-9, 20.5e-9, high), (32.5e-9, 33e-9, low)])
        write_table(folder / f"core_clamp{run}.txt", {"time": time, "v(in)": vin})


# post_stress

STRESS_VDD = 1.8
STRESS_NODES = sorted(
    ["v(in)", "v(out)", "v(en)", "v(ready)", "v(vdd)"]
    + [f"v(xtop.{net})" for net in ("lna_out", "en_i", "en_n", "vbn", "vbp", "ready_b")]
    + [f"v(xtop.xfol.{net})" for net in ("top", "mid", "rep", "rpb", "fin", "gn", "gp", "src")]
    + [f"v(xtop.xbias.{net})" for net in ("ndeg", "copy", "sense", "low", "kick")])
# (node, volts) of the excursion after the pulse in each run, and the follower gates' shift at the echo
STRESS_HIGHS = [("v(xtop.xfol.gn)", 2.51), ("v(xtop.xfol.src)", 2.62)]
STRESS_LOWS = [("v(xtop.xfol.gp)", -0.45), ("v(in)", -0.38)]
STRESS_GATE_SHIFTS = [("v(xtop.xfol.gn)", 0.012), ("v(xtop.xfol.gp)", -0.030)]


def stress_netlist():
    # The macro as the bench places it, from the project's own blocks
    spice = ROOT / "spice"
    top = (spice / "etaclamp_top.spice").read_text() + "xtop in out en ready vdd 0 etaclamp_top\n"
    cells = "".join((spice / f"etaclamp_{name}.spice").read_text() for name in ("follower", "bias"))
    return top, cells


def write_stress(folder, order=1):
    # The spans at 40 ns come before the pulse and must not count
    (folder / "run.log").write_text("Circuit: * stress\npulse_start_ns = 100\necho_start_ns = 700\n")
    top, cells = stress_netlist()
    (folder / "run.sp").write_text(top)
    (folder / "cells.spice").write_text(cells)
    for run, (high, low, shift) in enumerate(zip(STRESS_HIGHS[::order], STRESS_LOWS[::order],
                                                 STRESS_GATE_SHIFTS[::order]), start=1):
        time = uneven_time(720e-9, 0.1e-9, 0.3e-9, seed=70 + run)
        columns = {"time": time}
        for node in STRESS_NODES:
            spans = [(40e-9, 45e-9, 3.5 if node == "v(xtop.vbn)" else -1.5)]
            if node == high[0]:
                spans.append((110e-9, 112e-9, high[1]))
            if node == low[0]:
                spans.append((130e-9, 132e-9, low[1]))
            if node == shift[0]:
                spans.append((650e-9, 720e-9, 0.9 + shift[1]))
            columns[node] = levels(time, 0.9, spans)
        write_table(folder / f"stress{run}.txt", columns)


# post_wake

ENABLE = 200e-9
WAKE_VDD = 1.98


READY_DELAY = 55e-9


def write_wake(folder, delay, settled_ma=2.5, enable=ENABLE, tone_mv=1.0, drift=None):
    # The .ac gain in the log puts the settled tone at 2 mV; with drift, the tone creeps
    # up to it from 0.4 of it with that time constant
    gain_db = 20 * np.log10(2 / tone_mv)
    (folder / "run.log").write_text(f"Circuit: * wake\nwake_final_gain_db = {gain_db:.10e}\n"
                                    f"wake_enable_ns = {enable * 1e9:.10e}\nwake_tone_mv = {tone_mv:.10e}\n")
    for run, sign in ((1, 1), (2, -1)):
        time = uneven_time(2e-6, 0.1e-9, 0.3e-9, seed=30 + run)
        baseline = 0.2 + 0.25 * (1 - np.exp(-np.clip(time - enable, 0, None) / 150e-9))
        envelope = 1 - 0.6 * np.exp(-np.clip(time - enable - delay, 0, None) / drift) if drift else 1.0
        tone = np.where(time >= enable + delay, 2e-3 * envelope * np.cos(2 * np.pi * TONE * time + 0.4), 0.0)

        # ngspice gives the supply current as negative while vdd delivers power
        current = -levels(time, settled_ma * 1e-3, [(0.0, enable, 1e-6), (enable, 1.68e-6, 8e-3)])
        current += 0.4e-3 * np.sin(2 * np.pi * TONE * time)
        columns = {"time": time, "v(load)": baseline + sign * tone, "i(vdd)": current}
        if run == 1:
            columns["v(ready)"] = WAKE_VDD * np.clip((time - enable - READY_DELAY) / 2e-9 + 0.5, 0, 1)
        write_table(folder / f"wake{run}.txt", columns)


# post_frame

FRAME_VDD = 1.8

# Input extremes after the pulse, a run each; the worst low is in a run with the pulse down
FRAME_LOWS = [0.12, 0.30, -0.25, -0.05]
FRAME_HIGHS = [2.05, 1.95, 1.90, 2.20]


def write_frame(folder, gains, order=1, shift=0.0):
    # gains are the echo's at the load for the pulse up and down; shift moves every time
    gains, lows, highs = gains[::order], FRAME_LOWS[::order], FRAME_HIGHS[::order]
    pulse, echo = 1100e-9 + shift, 1700e-9 + shift
    (folder / "run.log").write_text(f"Circuit: * frame\nenable_ns = {100 + shift * 1e9:g}\npulse_start_ns = {pulse * 1e9:g}\n"
                                    f"echo_start_ns = {echo * 1e9:g}\nNo. of Data Rows : 36208\n")
    for run in range(1, 5):
        sign = 1 if run % 2 else -1
        time = uneven_time(1810e-9 + shift, 0.1e-9, 0.3e-9, seed=40 + run)
        baseline = 0.45 + 0.3 * np.exp(-np.clip(time - pulse, 0, None) / 250e-9) * (time > pulse)
        load = baseline + sign * gains[(run - 1) // 2] * hann_burst(time, echo)
        vin = levels(time, FRAME_VDD / 2, [
            (pulse - 100e-9, pulse - 60e-9, 6.0), (pulse - 50e-9, pulse - 10e-9, -1.5),
            (pulse + 100e-9, pulse + 130e-9, lows[run - 1]), (pulse + 300e-9, pulse + 320e-9, highs[run - 1]),
        ])
        write_table(folder / f"frame{run}.txt", {"time": time, "v(in)": vin, "v(load)": load})


# Runs

def break_table(path, how):
    how = how.split(",")[0]
    if how == "missing":
        path.unlink()
        return
    if how.startswith("without "):
        lines = [line.split() for line in path.read_text().splitlines()]
        index = lines[0].index(how.split()[1])
        path.write_text("\n".join(" ".join(words[:index] + words[index + 1:]) for words in lines) + "\n")
        return
    if how == "garbled":
        text, count = re.subn(r"(?m)^(\w+_ns = )\S+$", r"\1n/a", path.read_text(), count=1)
        assert count == 1
        path.write_text(text)
        return
    lines = path.read_text().splitlines()
    cells = lines[20].split()
    cells[1] = "n/a"
    lines[20] = " ".join(cells)
    path.write_text("\n".join(lines) + "\n")


CASES = {
    "ac low pass": ("post_ac.py", 1.8, lambda folder: write_ac(folder, 2.0, None)),
    "ac band pass": ("post_ac.py", 1.8, lambda folder: write_ac(folder, 0.7, 10e6)),
    "pulse forward": ("post_pulse.py", PULSE_VDD, lambda folder: write_pulse(folder, 1)),
    "pulse reversed": ("post_pulse.py", PULSE_VDD, lambda folder: write_pulse(folder, -1)),
    "pulse equal echoes": ("post_pulse.py", PULSE_VDD, lambda folder: write_pulse(folder, 1, (1.0, 1.0), 1.3)),
    "pulse late": ("post_pulse.py", PULSE_VDD, lambda folder: write_pulse(folder, 1, shift=60e-9)),
    "release forward": ("post_release.py", PULSE_VDD, lambda folder: write_release(folder, 1)),
    "release reversed": ("post_release.py", PULSE_VDD, lambda folder: write_release(folder, -1)),
    "release late": ("post_release.py", PULSE_VDD, lambda folder: write_release(folder, 1, shift=60e-9)),
    "pulse_off forward": ("post_excursion.py pulse_off off_", PULSE_VDD, lambda folder: write_pulse_off(folder, 1)),
    "pulse_off reversed": ("post_excursion.py pulse_off off_", PULSE_VDD, lambda folder: write_pulse_off(folder, -1)),
    "core_clamp forward": ("post_excursion.py core_clamp", CORE_VDD, lambda folder: write_core_clamp(folder, 1)),
    "core_clamp reversed": ("post_excursion.py core_clamp", CORE_VDD, lambda folder: write_core_clamp(folder, -1)),
    "stress forward": ("post_stress.py", STRESS_VDD, lambda folder: write_stress(folder, 1)),
    "stress reversed": ("post_stress.py", STRESS_VDD, lambda folder: write_stress(folder, -1)),
    "wake 150 ns": ("post_wake.py", WAKE_VDD, lambda folder: write_wake(folder, 150e-9)),
    "wake 620 ns": ("post_wake.py", WAKE_VDD, lambda folder: write_wake(folder, 620e-9)),
    "wake late enable": ("post_wake.py", WAKE_VDD, lambda folder: write_wake(folder, 150e-9, enable=350e-9, tone_mv=0.5)),
    "wake drifting": ("post_wake.py", WAKE_VDD, lambda folder: write_wake(folder, 150e-9, drift=800e-9)),
    "wake unsettled": ("post_wake.py", WAKE_VDD, lambda folder: write_wake(folder, 150e-9, drift=1.5e-6)),
    "frame double": ("post_frame.py", FRAME_VDD, lambda folder: write_frame(folder, (2.0, 2.6))),
    "frame half": ("post_frame.py", FRAME_VDD, lambda folder: write_frame(folder, (0.5, 0.8), -1)),
    "frame late": ("post_frame.py", FRAME_VDD, lambda folder: write_frame(folder, (2.6, 2.0), 1, 40e-9)),
}

BROKEN = {
    "ac.txt missing": "ac low pass",
    "ac.txt text in a cell": "ac low pass",
    "pulse5.txt missing": "pulse forward",
    "pulse3.txt text in a cell": "pulse forward",
    "run.log missing, pulse": "pulse forward",
    "run.log garbled, pulse": "pulse forward",
    "release2.txt missing": "release forward",
    "release1.txt text in a cell": "release forward",
    "run.log garbled, release": "release forward",
    "release2.txt without v(xtop.xcore.xlim.dp)": "release forward",
    "pulse_off2.txt missing": "pulse_off forward",
    "pulse_off1.txt text in a cell": "pulse_off forward",
    "run.log garbled, pulse_off": "pulse_off forward",
    "core_clamp2.txt missing": "core_clamp forward",
    "core_clamp1.txt text in a cell": "core_clamp forward",
    "run.log garbled, core_clamp": "core_clamp forward",
    "stress2.txt missing": "stress forward",
    "stress1.txt text in a cell": "stress forward",
    "stress1.txt without v(xtop.xfol.gp)": "stress forward",
    "run.log garbled, stress": "stress forward",
    "cells.spice missing": "stress forward",
    "wake2.txt missing": "wake 150 ns",
    "wake1.txt text in a cell": "wake 150 ns",
    "run.log missing, wake": "wake 150 ns",
    "run.log garbled, wake": "wake 150 ns",
    "frame1.txt missing": "frame double",
    "frame4.txt text in a cell": "frame double",
    "run.log missing, frame": "frame double",
    "run.log garbled, frame": "frame double",
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    # Each script spends about half a second starting Python and numpy, so every run is started at once
    started, folders = {}, {}
    for key, (script, vdd, writer) in CASES.items():
        folders[key] = tmp_path_factory.mktemp(key.replace(" ", "_"))
        writer(folders[key])
        started[key] = post(script, folders[key], vdd)
    for key, base in BROKEN.items():
        script, vdd, _ = CASES[base]
        folder = tmp_path_factory.mktemp(key.replace(" ", "_"))
        shutil.copytree(folders[base], folder, dirs_exist_ok=True)
        name, how = key.split(" ", 1)
        break_table(folder / name, how)
        started[key] = post(script, folder, vdd)

    results = {}
    for key, process in started.items():
        stdout, stderr = process.communicate()
        results[key] = (process.returncode, stdout, stderr)
    return results


# Known answers

@pytest.mark.parametrize("case, gain_db, flatness_db", [
    ("ac low pass", 5.3760, 1.5039),
    ("ac band pass", -4.0059, 1.3079),
])
def test_ac_first_order_response(runs, case, gain_db, flatness_db):
    result = figures(runs[case])
    assert result["gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert result["flatness_db"] == pytest.approx(flatness_db, abs=0.01)


@pytest.mark.parametrize("case", ["pulse forward", "pulse reversed", "pulse late"])
def test_pulse_worst_of_runs_in_both_orders(runs, case):
    result = figures(runs[case])
    assert result["vin_min_v"] == pytest.approx(-0.35, abs=2e-4)
    assert result["vin_over_v"] == pytest.approx(2.30 - PULSE_VDD, abs=2e-4)

    # 0.85 of the silent echo is the larger error in dB, though 1.1 is the larger ratio
    assert result["echo_error_db"] == pytest.approx(1.4116, abs=0.01)
    assert result["echo_silent_mv"] == pytest.approx(0.375, abs=0.002)
    assert result["lna_offset_600ns_mv"] == pytest.approx(130.0, abs=0.01)


@pytest.mark.parametrize("case", ["release forward", "release reversed", "release late"])
def test_release_worst_of_runs_in_both_orders(runs, case):
    result = figures(runs[case])
    assert result["clamp_n_600ns_ua"] == pytest.approx(12.0, abs=0.01)
    assert result["clamp_p_600ns_ua"] == pytest.approx(7.5, abs=0.01)
    assert result["clamp_firings_after_pulse"] == CLAMP_FIRINGS

    # A swapped sign would read 0.38 or 0.3 V in the other clamp's span, and the spans outside
    # the pulse would read 2.62 and 3.0 V
    assert result["clamp_n_vds_max_v"] == pytest.approx(1.86, abs=2e-4)
    assert result["clamp_p_vds_max_v"] == pytest.approx(1.93, abs=2e-4)

    # Each clamp carries 40 mA for its first 120 ns (180 ns in the late case), so the larger run
    # holds about 4.84 nC and 1.92e-10 A^2 s, and the drain poly 40 mA over its 34.38 um
    held = 180e-9 if case == "release late" else 120e-9
    for side in ("n", "p"):
        expected = em.rate_limit_hz(layout.clamp_paths()[side], 40e-3 * held + 0.04e-9, 1.6e-3 * held)[0]
        assert result[f"pulse_rate_{side}_khz"] == pytest.approx(expected * 1e-3, rel=0.01)
    assert result["drain_poly_peak_ma_per_um"] == pytest.approx(40 / 34.38, abs=2e-3)


def test_pulse_equal_echoes(runs):
    result = figures(runs["pulse equal echoes"])
    assert abs(result["echo_error_db"]) < 0.01
    assert result["echo_silent_mv"] == pytest.approx(0.975, abs=0.005)


def drift_db(drift):
    # The last window is centred a cycle before the end of the record, 1625 ns after the tone starts
    return 20 * np.log10(1 - 0.6 * np.exp(-1625e-9 / drift))


@pytest.mark.parametrize("case, settle, end_error_db", [
    ("wake 150 ns", 150e-9, 0.0),
    ("wake 620 ns", 620e-9, 0.0),
    ("wake late enable", 150e-9, 0.0),
    # Against the last window this tone settles about 390 ns earlier
    ("wake drifting", 150e-9 + 800e-9 * np.log(0.6 / (1 - 10 ** (-1 / 20))), drift_db(800e-9)),
    ("wake unsettled", np.inf, drift_db(1.5e-6)),
])
def test_wake_settle_and_power(runs, case, settle, end_error_db):
    result = figures(runs[case])
    if np.isfinite(settle):
        assert abs(result["settle_ns"] - settle * 1e9) <= CYCLE * 1e9
    else:
        assert result["settle_ns"] == np.inf
    assert result["wake_end_error_db"] == pytest.approx(end_error_db, abs=0.02)
    assert result["power_mw"] == pytest.approx(WAKE_VDD * 2.5, abs=0.01)
    assert result["ready_ns"] == pytest.approx(READY_DELAY * 1e9, abs=0.5)


@pytest.mark.parametrize("case, prefix, lowest, highest", [
    ("pulse_off forward", "off_", -0.87, 3.62 - PULSE_VDD),
    ("pulse_off reversed", "off_", -0.87, 3.62 - PULSE_VDD),
    ("core_clamp forward", "", -0.46, 2.11 - CORE_VDD),
    ("core_clamp reversed", "", -0.46, 2.11 - CORE_VDD),
])
def test_excursion_worst_of_both_polarities(runs, case, prefix, lowest, highest):
    result = figures(runs[case])
    assert set(result) == {f"{prefix}vin_min_v", f"{prefix}vin_over_v"}
    assert result[f"{prefix}vin_min_v"] == pytest.approx(lowest, abs=2e-4)
    assert result[f"{prefix}vin_over_v"] == pytest.approx(highest, abs=2e-4)


def test_excursion_needs_its_stem(tmp_path):
    write_core_clamp(tmp_path)
    process = post("post_excursion.py", tmp_path, CORE_VDD)
    _, stderr = process.communicate()
    assert process.returncode != 0 and "usage" in stderr


@pytest.mark.parametrize("case, run", [("stress forward", "pulse down"), ("stress reversed", "pulse up")])
def test_stress_highest_and_lowest_node(runs, case, run):
    _, stdout, _ = runs[case]
    result = figures(runs[case])
    assert set(result) == {"node_over_v", "node_min_v", "gate_offset_600ns_mv"}
    assert result["node_over_v"] == pytest.approx(2.62 - STRESS_VDD, abs=2e-4)
    assert result["node_min_v"] == pytest.approx(-0.45, abs=2e-4)
    assert result["gate_offset_600ns_mv"] == pytest.approx(30.0, abs=0.01)
    other = "pulse up" if run == "pulse down" else "pulse down"
    assert f"highest: v(xtop.xfol.src) at 2.6200 V, {run}" in stdout
    assert f"lowest: v(xtop.xfol.gp) at -0.4500 V, {other}" in stdout


def test_stress_nodes_of_the_macro():
    top, cells = stress_netlist()
    assert post_stress.macro_nodes(top + cells) == STRESS_NODES


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("xtop in out", "xmacro in out"), "expected one instance xtop of etaclamp_top, found 0"),
    (lambda text: text + "xtop in out en ready vdd 0 etaclamp_top\n", "found 2"),
    (lambda text: text.replace("xtop in out en ready vdd 0", "xtop in out en vdd 0"), "is not an etaclamp_top"),
    (lambda text: text.replace(".subckt etaclamp_follower", ".subckt etaclamp_spare"), "expected one .subckt etaclamp_follower"),
], ids=["no instance", "two instances", "port missing", "no follower"])
def test_stress_nodes_reject(change, message):
    top, cells = stress_netlist()
    with pytest.raises(SystemExit, match=re.escape(message)):
        post_stress.macro_nodes(change(top + cells))


@pytest.mark.parametrize("case, gain_db", [("frame double", 6.02), ("frame half", -6.02), ("frame late", 6.02)])
def test_frame_worse_polarity_and_excursions(runs, case, gain_db):
    result = figures(runs[case])
    assert result["echo_gain_db"] == pytest.approx(gain_db, abs=0.05)
    assert result["frame_vin_min_v"] == pytest.approx(-0.25, abs=2e-4)
    assert result["frame_vin_over_v"] == pytest.approx(2.20 - FRAME_VDD, abs=2e-4)


# Bad input

@pytest.mark.parametrize("case", list(BROKEN))
def test_bad_table_fails(runs, case):
    returncode, stdout, stderr = runs[case]
    assert returncode != 0, stdout
    assert case.split()[0] in stderr


# loop: the probe copy of the extracted core

sys.path[0:0] = [str(ROOT / "benches"), str(ROOT / "layout")]
import electromigration as em  # noqa: E402
import etaclamp_core as layout  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import post_stress  # noqa: E402

CASES_FOLDER = ROOT / "tests" / "cases"
EXTRACTED = (CASES_FOLDER / "loop_core_extracted.spice").read_text()


@pytest.fixture(scope="module")
def schematic():
    return loop.schematic_devices(ROOT / "spice")


def elements(text):
    return [line.split() for line in text.splitlines() if line.strip() and line.strip()[0] not in "*.+"]


def core_lines(text, name):
    return [" ".join(words) for words in loop.subcircuit(text, name)[1]]


def test_schematic_devices_of_the_core(schematic):
    gates = {(device["block"], device["model"], device["l"]): device["width"] for device in schematic if device["gate"] == "in"}
    assert gates == {("etaclamp_lna", "sky130_fd_pr__nfet_01v8_lvt", 0.5): 120,
                     ("etaclamp_lna", "sky130_fd_pr__pfet_01v8_lvt", 0.5): 180}
    followers = [device for device in schematic if device["gate"] == "lna_out" and device["block"] == "etaclamp_limiter"]
    assert sorted((device["drain"], device["source"], device["width"]) for device in followers) == [
        ("vdd", "xlim_fn", 8), ("vss", "xlim_fp", 16)]
    clamps = [device for device in schematic if device["source"] == "in"]
    assert sorted((device["gate"], device["width"]) for device in clamps) == [("xlim_gn", 300), ("xlim_gp", 1000)]


def test_probe_core_moves_gates_and_rail_ends(schematic):
    copy = loop.probe_core("* other cells\n" + EXTRACTED, schematic)
    assert copy.splitlines()[0] == (".subckt etaclamp_core_probe in lna_out en en_n vdd vss "
                                    "probe_gate probe_sense probe_rail_n probe_rail_p")
    assert copy.splitlines()[-1] == ".ends etaclamp_core_probe"
    before = core_lines(EXTRACTED, "etaclamp_core")
    after = core_lines(copy, "etaclamp_core_probe")
    assert len(after) == len(before)
    changed = {words.split()[0]: (words.split(), moved.split()) for words, moved in zip(before, after) if words != moved}
    assert sorted(changed, key=lambda name: int(name[1:])) == [f"X{index}" for index in (0, 1, 2, 3, 4, 11, 12, 13, 14)]
    for name in ("X0", "X1", "X2", "X3", "X4"):
        words, moved = changed[name]
        assert moved == words[:2] + ["probe_gate"] + words[3:]
    assert changed["X11"][1][1:4] == ["probe_rail_n", "probe_sense", "net_20_5"]
    assert changed["X12"][1][1:4] == ["net_20_5", "probe_sense", "probe_rail_n"]
    assert changed["X13"][1][1:4] == ["net_20_8", "probe_sense", "probe_rail_p"]
    assert changed["X14"][1][1:4] == ["probe_rail_p", "probe_sense", "net_20_8"]


def finger(name, width):
    return lambda text: re.sub(rf"(?m)^({name} .*) w=\S+", rf"\1 w={width}", text)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("etaclamp_core", "etaclamp_spare"), "expected one .subckt etaclamp_core, found 0"),
    (lambda text: text + text, "expected one .subckt etaclamp_core, found 2"),
    (lambda text: text.replace(" lna_out en en_n vdd vss\n", " out en en_n vdd vss\n", 1), "no port lna_out"),
    (lambda text: re.sub(r"(?m)^(X\d+ \S+) in ", r"\1 net_4_1 ", text), "gate on in"),
    (lambda text: text.replace("X0 net_4_10 in ", "X0 net_4_10 in__1 "), "in__1, pieces of in or lna_out"),
    (lambda text: text.replace("X13 net_20_8 lna_out ", "X13 net_20_8 lna_out__2 "), "lna_out__2"),
    (finger("X1", 30), "gate on in are sky130_fd_pr__nfet_01v8_lvt l=0.5 w=90, sky130_fd_pr__pfet_01v8_lvt l=0.5 w=180 in"),
    (lambda text: text.replace("X3 lna_out in net_4_20 vdd sky130_fd_pr__pfet_01v8_lvt", "X3 lna_out in net_4_20 vdd sky130_fd_pr__pfet_01v8"),
     "sky130_fd_pr__pfet_01v8 l=0.5 w=60, sky130_fd_pr__pfet_01v8_lvt l=0.5 w=120"),
    (finger("X12", 2), "with the gate on lna_out"),
    (lambda text: text.replace("X12 net_20_5 lna_out vdd", "X12 net_20_5 lna_out net_20_6"), "follower X12 has 0 ends on vdd"),
    (lambda text: text.replace("X14 vss lna_out net_20_8", "X14 vss lna_out vss"), "follower X14 has 2 ends on vss"),
    (lambda text: text.replace("net_9_40", "probe_sense"), "already has a net probe_sense"),
    (lambda text: text.replace("w=0.42 l=20", "w=0.42u l=20"), "'w=0.42u', not KEY=NUMBER"),
    (lambda text: text.replace("\n+ w=60 l=0.5", ""), "X4 has no w or no l"),
], ids=["no core", "two cores", "no lna_out", "no gate on in", "piece of in", "piece of lna_out", "narrow finger",
        "wrong model", "narrow follower", "follower off the rail", "follower shorted", "port taken", "garbled width",
        "no width"])
def test_probe_core_rejects(schematic, change, message):
    with pytest.raises(SystemExit, match=re.escape(message)):
        loop.probe_core(change(EXTRACTED), schematic)


def test_probe_core_needs_followers_told_from_keepers(tmp_path):
    for name in ("etaclamp_core", "etaclamp_lna"):
        shutil.copy(ROOT / "spice" / f"{name}.spice", tmp_path)
    # followers drawn at the keepers' length
    limiter = (ROOT / "spice" / "etaclamp_limiter.spice").read_text()
    (tmp_path / "etaclamp_limiter.spice").write_text(limiter.replace("w=8 l=0.15", "w=8 l=20"))
    with pytest.raises(SystemExit, match="cannot be told from the others"):
        loop.probe_core(EXTRACTED, loop.schematic_devices(tmp_path))


def test_schematic_devices_rejects_wrong_port_count(tmp_path):
    for name in ("etaclamp_lna", "etaclamp_limiter"):
        shutil.copy(ROOT / "spice" / f"{name}.spice", tmp_path)
    core = (ROOT / "spice" / "etaclamp_core.spice").read_text()
    (tmp_path / "etaclamp_core.spice").write_text(core.replace("xlim in lna_out en vdd", "xlim in lna_out vdd"))
    with pytest.raises(SystemExit, match="xlim has 4 nets for the 5 ports of etaclamp_limiter"):
        loop.schematic_devices(tmp_path)


def test_grounded_core_holds_the_clamp_gates(schematic):
    copy = loop.grounded_core(EXTRACTED, schematic)
    assert copy.startswith(".subckt etaclamp_core_grounded in lna_out en en_n vdd vss\n")
    lines = core_lines(copy, "etaclamp_core_grounded")
    assert lines[:-2] == core_lines(EXTRACTED, "etaclamp_core")
    assert lines[-2:] == ["cgrounded_n net_30_1 vss 1u", "cgrounded_p net_30_2 vdd 1u"]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("X16 in net_30_1", "X16 in net_30_3"), "n clamps' gates are on net_30_1, net_30_3"),
    (lambda text: text.replace("net_30_2", "vdd"), "p clamps' gates are on vdd"),
    (finger("X18", 50), "with a channel end on in"),
], ids=["two gates", "gate on a port", "narrow clamp"])
def test_grounded_core_rejects(schematic, change, message):
    with pytest.raises(SystemExit, match=re.escape(message)):
        loop.grounded_core(change(EXTRACTED), schematic)


# loop.failure

def ngspice(deck, folder):
    shutil.copy(CASES_FOLDER / deck, folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


@pytest.mark.parametrize("deck, tables, reason", [
    ("loop_clean.sp", ["loop_clean.txt"], ""),
    ("loop_clean.sp", ["loop_clean.txt", "loop_clean_2.txt"], "no table loop_clean_2.txt"),
    ("loop_alter_typo.sp", ["loop_alter_typo_1.txt", "loop_alter_typo_2.txt"], "Error: no such device or model name vprobe"),
    ("loop_no_subckt.sp", ["loop_no_subckt.txt"], "ngspice exited with 1"),
], ids=["clean", "table missing", "error with exit 0", "exit 1"])
def test_failure_of_ngspice_runs(tmp_path, deck, tables, reason):
    returncode, log = ngspice(deck, tmp_path)
    assert measure.ngspice_failure(returncode, log, tmp_path, tables) == reason


@pytest.mark.parametrize("line", [
    "error: measure lna_pm not found",
    "Fatal: cannot allocate the matrix",
    "run simulation(s) aborted",
    "doAnalyses: TRAN:  Timestep too small; time = 1.1e-07, timestep = 1.25e-21: trouble with node in",
    "    Simulation interrupted due to error!",
], ids=["error", "fatal", "aborted", "timestep", "interrupted"])
def test_failure_in_log_with_exit_0(tmp_path, line):
    (tmp_path / "lna_1.txt").write_text("frequency v(probe_x)\n1e5 1\n")
    log = f"Circuit: * lna\n\nNo. of Data Rows : 241\n{line}\nNote: Simulation executed from .control section\n"
    assert measure.ngspice_failure(0, log, tmp_path, ["lna_1.txt"]) == line.strip()


def test_failure_of_empty_table(tmp_path):
    (tmp_path / "lna_1.txt").write_text("")
    assert measure.ngspice_failure(0, "No. of Data Rows : 241\n", tmp_path, ["lna_1.txt"]) == "no table lna_1.txt"


# loop.wire_loads and loop.coupling_parameters

def test_wire_loads_of_library_top():
    text = (ROOT / "spice" / "etaclamp_top.spice").read_text()
    body = re.search(r"(?ms)^\.subckt etaclamp_top\b.*?^\.ends", text)[0]
    wires = [line.split() for line in body.splitlines() if line.startswith("cw_")]
    assert len(wires) >= 5
    renamed = {"en_i": "en", "vss": "0"}
    expected = [[name, renamed.get(plus, plus), renamed.get(minus, minus), value] for name, plus, minus, value in wires]
    assert elements(loop.wire_loads(text)) == expected


TOP = """\
* a capacitor of another cell, which must not be copied
.subckt etaclamp_spare a vss
cw_spare a vss 1p
.ends etaclamp_spare

.subckt etaclamp_top in out en ready vdd vss
xcore in lna_out en_i en_n vdd vss etaclamp_core
cw_lna_out lna_out vss 30f
CW_EN_I en_i vss 60f
.ends etaclamp_top
"""


def test_wire_loads_renames_nets():
    assert loop.wire_loads(TOP) == "cw_lna_out lna_out 0 30f\nCW_EN_I en 0 60f\n"


@pytest.mark.parametrize("text, message", [
    (TOP.replace("etaclamp_top", "etaclamp_tip"), "no .subckt etaclamp_top"),
    (TOP.replace("cw_lna_out", "rw_lna_out").replace("CW_EN_I", "RW_EN_I"), "no cw_ wire loads"),
    (TOP.replace("lna_out vss 30f", "lna_out vss 30f m=2"), "not NAME NET NET VALUE"),
    (TOP.replace("en_i vss 60f", "ready vss 60f"), "is on ready,"),
], ids=["no top", "no wires", "extra word", "unknown net"])
def test_wire_loads_rejects(text, message):
    with pytest.raises(SystemExit, match=re.escape(message)):
        loop.wire_loads(text)


def test_coupling_parameters():
    line = loop.coupling_parameters((ROOT / "benches" / "transducer.inc").read_text())
    assert re.search(r"\bkappa=", line) and re.search(r"\bchv=", line)
    with pytest.raises(SystemExit, match="found 0"):
        loop.coupling_parameters(".param chv=3.45p\nchvpar in 0 0.5175p\n")


# loop.limiter_figures

LOOP_FREQUENCY = np.logspace(5, 10, 201)


def delayed_integrator(unity, margin):
    # |T| falls through 1 at unity, where the delay leaves exactly the given margin
    delay = (90 - margin) / 360 / unity
    return unity / (1j * LOOP_FREQUENCY) * np.exp(-2j * np.pi * LOOP_FREQUENCY * delay)


def single_pole(gain, pole):
    return gain / (1 + 1j * LOOP_FREQUENCY / pole)


@pytest.fixture(scope="module")
def limiter_figures():
    return loop.limiter_figures

def test_limiter_figures_of_a_normal_loop(limiter_figures):
    figures, void = limiter_figures({"limiter_n_10ua": (0.98, LOOP_FREQUENCY, delayed_integrator(50e6, 60))})
    assert void == []
    assert figures["limiter_n_10ua_share"] == 0.98
    assert figures["limiter_n_10ua_pm_deg"] == pytest.approx(60, abs=0.2)
    assert figures["limiter_pm_deg"] == pytest.approx(60, abs=0.2)


@pytest.mark.parametrize("share", [0.79, 0.4, -1.0, float("nan")], ids=["0.79", "half", "reversed", "nan"])
def test_limiter_share_under_80_percent_is_void(limiter_figures, share):
    figures, void = limiter_figures({
        "limiter_n_1ua": (1.0, LOOP_FREQUENCY, delayed_integrator(20e6, 80)),
        "limiter_p_1ua": (share, LOOP_FREQUENCY, delayed_integrator(20e6, 80)),
    })
    assert len(void) == 1 and void[0].startswith("limiter_p_1ua: the follower carries")
    assert "limiter_pm_deg" not in figures


def test_limiter_share_of_81_percent_counts(limiter_figures):
    figures, void = limiter_figures({"limiter_p_1ua": (0.81, LOOP_FREQUENCY, delayed_integrator(20e6, 80))})
    assert void == []
    assert figures["limiter_pm_deg"] == pytest.approx(80, abs=0.2)


def test_limiter_loop_under_unity_is_void(limiter_figures):
    weak = single_pole(0.9, 10e6)
    assert measure.phase_margin_deg(LOOP_FREQUENCY, weak) == 180.0
    figures, void = limiter_figures({
        "limiter_n_1ua": (1.0, LOOP_FREQUENCY, weak),
        "limiter_n_10ua": (1.0, LOOP_FREQUENCY, delayed_integrator(50e6, 70)),
    })
    assert void == ["limiter_n_1ua: |T| never reaches 1 (at most 0.9)"]
    assert "limiter_n_1ua_pm_deg" not in figures and "limiter_pm_deg" not in figures
    assert figures["limiter_n_10ua_pm_deg"] == pytest.approx(70, abs=0.2)


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_limiter_worst_case_in_either_order(limiter_figures, order):
    margins = {"limiter_n_1ua": 75, "limiter_n_100ua": 40, "limiter_p_1ua": 90, "limiter_p_100ua": 55}
    cases = {name: (1.0, LOOP_FREQUENCY, delayed_integrator(40e6, margin)) for name, margin in list(margins.items())[::order]}
    figures, void = limiter_figures(cases)
    assert void == []
    for name, margin in margins.items():
        assert figures[f"{name}_pm_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["limiter_pm_deg"] == pytest.approx(40, abs=0.2)


def test_limiter_figures_reject_garbled_loops(limiter_figures):
    garbled = delayed_integrator(50e6, 60)
    garbled[100] = np.nan
    with pytest.raises(measure.MeasureError):
        limiter_figures({"limiter_n_1ua": (1.0, LOOP_FREQUENCY, garbled)})
    with pytest.raises(measure.MeasureError):
        limiter_figures({"limiter_n_1ua": (1.0, LOOP_FREQUENCY[:-1], delayed_integrator(50e6, 60))})
    assert limiter_figures({}) == ({}, ["no limiter cases"])


# loop.limiter_control

def bisection(folder, deck, hold_line, cases, current, sign):
    # The kit-free loop of tests/cases with one side's control block, as loop.py builds it
    control = loop.limiter_control(cases, current, sign, 3.6)
    (folder / f"{deck}.sp").write_text((CASES_FOLDER / "loop_bisection.sp").read_text() + f"{hold_line} dc 0\n{control}.end\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    tables = [f"{name}{suffix}.txt" for name in cases for suffix in ("_op", "_1", "_2")]
    assert measure.ngspice_failure(done.returncode, done.stdout + done.stderr, folder, tables) == ""
    results = {}
    for name in cases:
        point = measure.read_table(folder / f"{name}_op.txt")
        first, second = (measure.read_table(folder / f"{name}_{run}.txt") for run in (1, 2))
        loop_gain = measure.loop_gain_tian(first["v(probe_x)"], first["i(vprobe)"], second["v(probe_x)"], second["i(vprobe)"])
        results[name] = {key: point[key][0] for key in ("shift", "carried", "v(in)", "v(lna_out)")}
        results[name] |= {"frequency": np.real(first["frequency"]), "loop": loop_gain}
    return results


def gain_at(result, frequency):
    return abs(result["loop"][np.argmin(np.abs(result["frequency"] - frequency))])


@pytest.mark.parametrize("side, hold_line, current, sign", [
    ("n", "ihold in 0", "i(vrail_n)", 1),
    ("p", "ihold 0 in", "i(vrail_p)", -1),
])
def test_bisection_sets_the_follower_conducting(tmp_path, side, hold_line, current, sign):
    cases = {f"{side}_10ua": 10, f"{side}_2p5ua": 2.5}
    results = bisection(tmp_path, side, hold_line, cases, current, sign)
    for name, hold in cases.items():
        result = results[name]
        assert result["carried"] == pytest.approx(hold * 1e-6, rel=1e-3)
        assert 0.2 < sign * result["shift"] < 1.0
        assert result["v(lna_out)"] == pytest.approx(result["v(in)"], abs=1e-3)
        assert result["loop"][0].real > 1 and abs(result["loop"][0].imag) < 0.1 * result["loop"][0].real
    # At 10 MHz the follower's conductance, not Rf's, holds the input against cin, and more
    # so at the higher current.
    assert gain_at(results[f"{side}_10ua"], 10e6) > 1.4 * gain_at(results[f"{side}_2p5ua"], 10e6)

    # a case after another must match the same case run alone
    (tmp_path / "alone").mkdir()
    alone = bisection(tmp_path / "alone", side, hold_line, {f"{side}_2p5ua_alone": 2.5}, current, sign)
    assert alone[f"{side}_2p5ua_alone"]["loop"] == pytest.approx(results[f"{side}_2p5ua"]["loop"], rel=1e-6)


def test_bisection_on_the_wrong_side_leaves_the_follower_off(tmp_path):
    results = bisection(tmp_path, "wrong", "ihold 0 in", {"wrong_10ua": 10}, "i(vrail_p)", 1)
    assert results["wrong_10ua"]["carried"] / 10e-6 < 0.01
