"""Known-answer and bad-input tests for the post scripts of the benches."""

import ast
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
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd), OPENBLAS_NUM_THREADS="1")
    return subprocess.Popen([sys.executable, f"benches/{script}"], cwd=ROOT, env=environment,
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


def clamp_current(time, at_release, release):
    # 40 mA through the pulse, then a ramp that passes the given value at the release time
    ramp = at_release * (1 + (time - release) / 100e-9)
    return np.where(time < release - 580e-9, 40e-3, ramp)


def write_release(folder, order=1, shift=0.0):
    clamp_n, clamp_p = RELEASE_N_UA[::order], RELEASE_P_UA[::order]
    bursts = {1: BURSTS[1], 2: BURSTS[2]} if order == 1 else {1: BURSTS[2], 2: BURSTS[1]}
    release = 700e-9 + shift
    (folder / "run.log").write_text(f"Circuit: * release\npulse_start_ns = {100 + shift * 1e9:g}\n"
                                    f"release_ns = {700 + shift * 1e9:g}\nNo. of Data Rows : 14408\n")
    for run in (1, 2):
        time = uneven_time(720e-9 + shift, 0.1e-9, 0.3e-9, seed=40 + run)
        currents = (clamp_current(time, clamp_n[run - 1] * 1e-6, release), clamp_current(time, clamp_p[run - 1] * 1e-6, release))
        spans = [[(start + shift, stop + shift, value) for start, stop, value in side] for side in bursts[run]]
        currents = [np.where(levels(time, 0.0, side) != 0, levels(time, 0.0, side), current) for side, current in zip(spans, currents)]
        write_table(folder / f"release{run}.txt", {
            "time": time,
            "v(in)": np.full(time.size, PULSE_VDD / 2),
            "@m.xtop.xcore.xlim.xmcn.msky130_fd_pr__nfet_01v8[id]": currents[0],
            "@m.xtop.xcore.xlim.xmcp.msky130_fd_pr__pfet_01v8[id]": currents[1],
        })


# post_pulse_off

OFF_LOWS = [-0.74, -0.87]
OFF_HIGHS = [3.62, 3.41]


def write_pulse_off(folder, order=1):
    # The spans at 400 ns come before the pulse and must not count
    (folder / "run.log").write_text("Circuit: * pulse_off\npulse_start_ns = 1000\nNo. of Data Rows : 26008\n")
    for run, (low, high) in enumerate(zip(OFF_LOWS[::order], OFF_HIGHS[::order]), start=1):
        time = uneven_time(1.3e-6, 0.1e-9, 0.3e-9, seed=50 + run)
        vin = levels(time, PULSE_VDD / 2, [(400e-9, 420e-9, -2.0), (450e-9, 470e-9, 5.0),
                                           (1005e-9, 1010e-9, low), (1015e-9, 1020e-9, high)])
        write_table(folder / f"pulse_off{run}.txt", {"time": time, "v(in)": vin})


# post_wake

ENABLE = 200e-9
WAKE_VDD = 1.98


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
        write_table(folder / f"wake{run}.txt", {"time": time, "v(load)": baseline + sign * tone, "i(vdd)": current})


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
    "pulse_off forward": ("post_pulse_off.py", PULSE_VDD, lambda folder: write_pulse_off(folder, 1)),
    "pulse_off reversed": ("post_pulse_off.py", PULSE_VDD, lambda folder: write_pulse_off(folder, -1)),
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
    "pulse_off2.txt missing": "pulse_off forward",
    "pulse_off1.txt text in a cell": "pulse_off forward",
    "run.log garbled, pulse_off": "pulse_off forward",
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


@pytest.mark.parametrize("case", ["pulse_off forward", "pulse_off reversed"])
def test_pulse_off_worst_of_both_polarities(runs, case):
    result = figures(runs[case])
    assert result["off_vin_min_v"] == pytest.approx(-0.87, abs=2e-4)
    assert result["off_vin_over_v"] == pytest.approx(3.62 - PULSE_VDD, abs=2e-4)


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


# loop.probe_copy

def loop_function(name, **names):
    # Importing loop.py would run ngspice, so the function alone is compiled from its source,
    # with the module names that it uses given here
    path = ROOT / "benches" / "loop.py"
    tree = ast.parse(path.read_text(), filename=str(path))
    found = [node for node in tree.body if isinstance(node, ast.FunctionDef) and node.name == name]
    assert len(found) == 1, f"no {name} in benches/loop.py"
    namespace = {"re": re, **names}
    exec(compile(ast.Module(body=found, type_ignores=[]), str(path), "exec"), namespace)
    return namespace[name]


@pytest.fixture(scope="module")
def probe_copy():
    return loop_function("probe_copy")


RF = "xrf out in vss sky130_fd_pr__res_high_po w=0.35 l=140"
CF = "xcf out in sky130_fd_pr__cap_mim_m3_1 w=5 l=5"

# The follower also has ports in and out, and a capacitor between them here
FOLLOWER = """\
.subckt etaclamp_follower in out vbn vbp en en_n vdd vss
xr3 src out vss sky130_fd_pr__res_high_po w=5.73 l=0.6  $ 107 ohm each
xcx in out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends etaclamp_follower
"""


def lna(feedback=(RF, CF), ports="in out en en_n vdd vss", name="etaclamp_lna"):
    lines = [
        f".subckt {name} {ports}",
        "",
        "* inverter",
        "xmn out in nsrc vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=12",
        "xmp out in psrc vdd sky130_fd_pr__pfet_01v8_lvt w=180 l=0.5 nf=18",
        "xmfoot nsrc en vss vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=10",
        "xmhead psrc en_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 nf=30",
        "",
        "* feedback",
        *feedback,
        "xkn1 out out kn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20",
        f".ends {name}",
    ]
    return "\n".join(lines) + "\n"


def elements(text):
    return [line.split() for line in text.splitlines() if line.strip() and line.strip()[0] not in "*.+"]


@pytest.mark.parametrize("rf, rf_moved", [
    (RF, "xrf fb in vss sky130_fd_pr__res_high_po w=0.35 l=140"),
    ("xrf in out vss sky130_fd_pr__res_high_po w=0.35 l=140", "xrf in fb vss sky130_fd_pr__res_high_po w=0.35 l=140"),
], ids=["out to in", "in to out"])
def test_probe_copy_moves_rf_and_cf(probe_copy, rf, rf_moved):
    original = lna((rf, CF))
    copy = probe_copy(FOLLOWER + original + FOLLOWER.replace("follower", "spare"))
    lines = copy.splitlines()
    assert lines[0].split() == ".subckt etaclamp_lna_probe in out en en_n vdd vss fb".split()
    assert lines[-1] == ".ends etaclamp_lna_probe"

    moved = {"xrf": rf_moved.split(), "xcf": "xcf fb in sky130_fd_pr__cap_mim_m3_1 w=5 l=5".split()}
    expected = [moved.get(words[0], words) for words in elements(original)]
    assert elements(copy) == expected


def test_probe_copy_of_library_cell(probe_copy):
    original = elements((ROOT / "spice" / "etaclamp_lna.spice").read_text())
    copy = elements(probe_copy((ROOT / "spice" / "etaclamp_lna.spice").read_text()))
    assert len(copy) == len(original)
    changed = [(before, after) for before, after in zip(original, copy) if before != after]
    assert [before[0] for before, _ in changed] == ["xrf", "xcf"]
    for before, after in changed:
        assert after == [before[0]] + ["fb" if node == "out" else node for node in before[1:3]] + before[3:]


@pytest.mark.parametrize("netlist, message", [
    (FOLLOWER, "no .subckt etaclamp_lna"),
    (FOLLOWER + lna(name="etaclamp_lna_spare"), "no .subckt etaclamp_lna"),
    (lna((RF,)), "found 1 feedback"),
    (lna((CF,)), "found 1 feedback"),
    (lna((RF, RF.replace("xrf", "xrf2"), CF)), "found 3 feedback"),
    (lna(()), "found 0 feedback"),
    (lna(ports="out in en en_n vdd vss"), "ports"),
], ids=["no lna", "renamed lna", "rf only", "cf only", "rf twice", "no feedback", "ports swapped"])
def test_probe_copy_rejects(probe_copy, netlist, message):
    with pytest.raises(SystemExit, match=re.escape(message)):
        probe_copy(netlist)


# loop.grounded_copy

def test_grounded_copy_holds_both_gates():
    grounded_copy = loop_function("grounded_copy")
    copy = grounded_copy((ROOT / "spice" / "etaclamp_limiter.spice").read_text())
    assert copy.startswith(".subckt etaclamp_limiter_grounded in sense en vdd vss")
    assert re.search(r"(?m)^cgrounded_n gn vss 1u$", copy)
    assert re.search(r"(?m)^cgrounded_p gp vdd 1u$", copy)
    assert copy.count(".ends") == 1


@pytest.mark.parametrize("netlist", [
    ".subckt etaclamp_lna in out en en_n vdd vss\nxm out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n",
    ".subckt etaclamp_limiter in sense en vdd vss\nxmcn in gn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n",
])
def test_grounded_copy_rejects(netlist):
    with pytest.raises(SystemExit):
        loop_function("grounded_copy")(netlist)


# loop.failure

CASES_FOLDER = ROOT / "tests" / "cases"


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
    assert loop_function("failure")(returncode, log, tmp_path, tables) == reason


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
    assert loop_function("failure")(0, log, tmp_path, ["lna_1.txt"]) == line.strip()


def test_failure_of_empty_table(tmp_path):
    (tmp_path / "lna_1.txt").write_text("")
    assert loop_function("failure")(0, "No. of Data Rows : 241\n", tmp_path, ["lna_1.txt"]) == "no table lna_1.txt"


# loop.wire_loads and loop.coupling_parameters

def test_wire_loads_of_library_top():
    text = (ROOT / "spice" / "etaclamp_top.spice").read_text()
    body = re.search(r"(?ms)^\.subckt etaclamp_top\b.*?^\.ends", text)[0]
    wires = [line.split() for line in body.splitlines() if line.startswith("cw_")]
    assert len(wires) >= 5
    renamed = {"en_i": "en", "vss": "0"}
    expected = [[name, renamed.get(plus, plus), renamed.get(minus, minus), value] for name, plus, minus, value in wires]
    assert elements(loop_function("wire_loads")(text)) == expected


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
    assert loop_function("wire_loads")(TOP) == "cw_lna_out lna_out 0 30f\nCW_EN_I en 0 60f\n"


@pytest.mark.parametrize("text, message", [
    (TOP.replace("etaclamp_top", "etaclamp_tip"), "no .subckt etaclamp_top"),
    (TOP.replace("cw_lna_out", "rw_lna_out").replace("CW_EN_I", "RW_EN_I"), "no cw_ wire loads"),
    (TOP.replace("lna_out vss 30f", "lna_out vss 30f m=2"), "not NAME NET NET VALUE"),
    (TOP.replace("en_i vss 60f", "ready vss 60f"), "is on ready,"),
], ids=["no top", "no wires", "extra word", "unknown net"])
def test_wire_loads_rejects(text, message):
    with pytest.raises(SystemExit, match=re.escape(message)):
        loop_function("wire_loads")(text)


def test_coupling_parameters():
    function = loop_function("coupling_parameters")
    line = function((ROOT / "benches" / "environment.inc").read_text())
    assert re.search(r"\bkappa=", line) and re.search(r"\bchv=", line)
    with pytest.raises(SystemExit, match="found 0"):
        function(".param chv=3.45p\nchvpar in 0 0.5175p\n")


# loop.limiter_figures

sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

LOOP_FREQUENCY = np.logspace(5, 10, 201)


def delayed_integrator(unity, margin):
    # |T| falls through 1 at unity, where the delay leaves exactly the given margin
    delay = (90 - margin) / 360 / unity
    return unity / (1j * LOOP_FREQUENCY) * np.exp(-2j * np.pi * LOOP_FREQUENCY * delay)


def single_pole(gain, pole):
    return gain / (1 + 1j * LOOP_FREQUENCY / pole)


@pytest.fixture(scope="module")
def limiter_figures():
    return loop_function("limiter_figures", np=np, measure=measure)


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


# loop.follower_current and loop.limiter_control

def test_follower_current_of_library_cell():
    function = loop_function("follower_current")
    text = (ROOT / "spice" / "etaclamp_limiter.spice").read_text()
    assert function(text, "xmfn") == "@m.xlim.xmfn.msky130_fd_pr__nfet_01v8_lvt[id]"
    assert function(text, "xmfp") == "@m.xlim.xmfp.msky130_fd_pr__pfet_01v8_lvt[id]"
    with pytest.raises(SystemExit, match="no MOS xmfq"):
        function(text, "xmfq")
    with pytest.raises(SystemExit, match="no .subckt etaclamp_limiter"):
        function(text.replace("etaclamp_limiter", "etaclamp_spare"), "xmfn")


def bisection(folder, deck, hold_line, cases, current, sign):
    # The kit-free loop of tests/cases with one side's control block, as loop.py builds it
    control = loop_function("limiter_control", BISECTION_STEPS=24, probe_runs=loop_function("probe_runs"))(cases, current, sign, 3.6)
    (folder / f"{deck}.sp").write_text((CASES_FOLDER / "loop_bisection.sp").read_text() + f"{hold_line} dc 0\n{control}.end\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    tables = [f"{name}{suffix}.txt" for name in cases for suffix in ("_op", "_1", "_2")]
    assert loop_function("failure")(done.returncode, done.stdout + done.stderr, folder, tables) == ""
    results = {}
    for name in cases:
        point = measure.read_table(folder / f"{name}_op.txt")
        first, second = (measure.read_table(folder / f"{name}_{run}.txt") for run in (1, 2))
        loop = measure.loop_gain_tian(first["v(probe_x)"], first["i(vprobe)"], second["v(probe_x)"], second["i(vprobe)"])
        results[name] = {key: point[key][0] for key in ("shift", "carried", "v(in)", "v(lna_out)")} | {"loop": loop}
    return results


@pytest.mark.parametrize("side, hold_line, current, sign", [
    ("n", "ihold in 0", "@mfn[id]", 1),
    ("p", "ihold 0 in", "@mfp[id]", -1),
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
    assert abs(results[f"{side}_10ua"]["loop"][0]) > abs(results[f"{side}_2p5ua"]["loop"][0])

    # a case after another must match the same case run alone
    (tmp_path / "alone").mkdir()
    alone = bisection(tmp_path / "alone", side, hold_line, {f"{side}_2p5ua_alone": 2.5}, current, sign)
    assert alone[f"{side}_2p5ua_alone"]["loop"] == pytest.approx(results[f"{side}_2p5ua"]["loop"], rel=1e-6)


def test_bisection_on_the_wrong_side_leaves_the_follower_off(tmp_path):
    results = bisection(tmp_path, "wrong", "ihold 0 in", {"wrong_10ua": 10}, "@mfp[id]", 1)
    assert results["wrong_10ua"]["carried"] / 10e-6 < 0.01
