"""Known-answer and bad-input tests for benches/measure.py."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TONE = 40e6


def uneven_time(stop, shortest, longest, seed):
    # Seeded steps stand in for the variable time step of a transient run
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(stop / shortest) + 2)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < stop]
    return np.append(time, stop)


# A 1.6 mV tone that starts at 150 ns on the 0.45 V, 100 ns exponential baseline of F8,
# in phase (sign +1) or inverted
SWITCH_ON, SWITCHED_AMPLITUDE = 150e-9, 1.6e-3


def tone_on_baseline(sign, seed):
    time = uneven_time(1.5e-6, 0.1e-9, 0.4e-9, seed)
    baseline = 0.45 * np.exp(-time / 100e-9)
    echo = np.where(time >= SWITCH_ON, SWITCHED_AMPLITUDE * np.sin(2 * np.pi * TONE * (time - SWITCH_ON)), 0.0)
    return time, baseline + sign * echo


@pytest.fixture(scope="session")
def written(tmp_path_factory):
    # The decks run here on every test session, so the tables are what this ngspice writes
    folder = tmp_path_factory.mktemp("wrdata")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    for deck in ("wrdata_format.sp", "tian_probe.sp"):
        shutil.copy(CASES / deck, folder)
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, result.stdout + result.stderr
    return folder


# read_table

def test_transient_table_from_ngspice(written):
    table = measure.read_table(written / "wrdata_tran.txt")
    assert list(table) == ["time", "v(a)", "v(b)", "i(V1)"]
    time = measure.column(table, "time")
    assert np.ptp(np.diff(time)) > 0
    assert np.allclose(measure.column(table, "V(A)"), np.sin(2 * np.pi * TONE * time), atol=1e-8)


def test_ac_table_pairs_real_and_imaginary(written):
    table = measure.read_table(written / "wrdata_ac.txt")
    assert list(table) == ["frequency", "v(b)", "i(V1)"]
    frequency = measure.column(table, "frequency")
    s = 2j * np.pi * frequency
    resistance, capacitance = 1e3, 2e-12
    # The source delivers s C / (1 + s R C) out of its + node, so ngspice reports minus that
    assert np.allclose(measure.column(table, "v(b)"), 1 / (1 + s * resistance * capacitance), rtol=1e-6)
    current = -s * capacitance / (1 + s * resistance * capacitance)
    assert np.allclose(measure.column(table, "i(V1)"), current, rtol=1e-6)


def garble(text, how):
    lines = text.splitlines()
    if how == "empty":
        return ""
    if how == "header only":
        return lines[0] + "\n"
    if how == "text in a number":
        lines[5] = lines[5].replace("e-", "x-", 1)
    elif how == "ragged row":
        lines[5] = " ".join(lines[5].split()[:-1])
    elif how == "nan":
        cells = lines[5].split()
        cells[2] = "nan"
        lines[5] = " ".join(cells)
    elif how == "inf":
        cells = lines[5].split()
        cells[1] = "-inf"
        lines[5] = " ".join(cells)
    elif how == "no names":
        lines = lines[1:]
    elif how == "repeated name":
        lines[0] = lines[0].replace("i(V1)", "v(a)")
    elif how == "second block":
        lines = lines + lines
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("how", [
    "empty", "header only", "text in a number", "ragged row", "nan", "inf",
    "no names", "repeated name", "second block",
])
def test_garbled_table_raises(written, tmp_path, how):
    path = tmp_path / "garbled.txt"
    path.write_text(garble((written / "wrdata_tran.txt").read_text(), how))
    with pytest.raises(MeasureError):
        measure.read_table(path)


def test_missing_file_and_column_raise(written, tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.txt")
    table = measure.read_table(written / "wrdata_tran.txt")
    with pytest.raises(MeasureError):
        measure.column(table, "v(c)")


# tone and half_difference

@pytest.mark.parametrize("phase", [0.6, -2.2])
def test_tone_amplitude_and_phase(phase):
    amplitude = 0.8e-3
    time = uneven_time(400e-9, 0.1e-9, 0.3e-9, seed=1)
    signal = 0.3 + amplitude * np.cos(2 * np.pi * TONE * time + phase)
    value = measure.tone(time, signal, TONE, 100e-9, 200e-9)
    assert abs(value - amplitude * np.exp(1j * phase)) < 1e-3 * amplitude


def test_tone_of_a_sine_lags_by_quarter_cycle():
    time = uneven_time(200e-9, 0.1e-9, 0.3e-9, seed=2)
    value = measure.tone(time, 2.0 * np.sin(2 * np.pi * TONE * time), TONE, 50e-9, 100e-9)
    assert abs(value - 2.0 * np.exp(-0.5j * np.pi)) < 2e-3


def test_half_difference_removes_baseline_and_keeps_sign():
    amplitude, phase = 1.6e-3, 1.0
    time = uneven_time(600e-9, 0.1e-9, 0.3e-9, seed=3)
    baseline = 0.45 * np.exp(-time / 100e-9)
    echo = amplitude * np.cos(2 * np.pi * TONE * time + phase)
    plus, minus = baseline + echo, baseline - echo
    expected = amplitude * np.exp(1j * phase)

    assert abs(measure.tone(time, measure.half_difference(plus, minus), TONE, 200e-9, 300e-9) - expected) < 2e-6
    assert abs(measure.tone(time, measure.half_difference(minus, plus), TONE, 200e-9, 300e-9) + expected) < 2e-6
    assert np.array_equal(measure.half_difference([3.0, 1.0], [1.0, 5.0]), [1.0, -2.0])
    with pytest.raises(MeasureError):
        measure.half_difference([1.0, 2.0, 3.0], [1.0, 2.0])


def test_tone_rejects_short_or_outside_window():
    time = uneven_time(200e-9, 0.1e-9, 0.3e-9, seed=4)
    signal = np.cos(2 * np.pi * TONE * time)
    with pytest.raises(MeasureError):
        measure.tone(time, signal, TONE, 100e-9, 137.5e-9)
    with pytest.raises(MeasureError):
        measure.tone(time, signal, TONE, 180e-9, 230e-9)
    with pytest.raises(MeasureError):
        measure.tone(time, signal, TONE, -20e-9, 30e-9)
    with pytest.raises(MeasureError):
        measure.tone(time, signal[:-1], TONE, 50e-9, 100e-9)


# settle_time

def envelope_tone(time, envelope):
    return envelope * np.cos(2 * np.pi * TONE * time + 0.3)


@pytest.mark.parametrize("shape, tolerance, expected", [
    ("rise", 1.0, math.log(1 / (1 - 10 ** (-1 / 20)))),
    ("fall", 1.0, math.log(1 / (10 ** (1 / 20) - 1))),
    ("rise", 3.0, math.log(1 / (1 - 10 ** (-3 / 20)))),
])
def test_settle_time_of_exponential_envelope(shape, tolerance, expected):
    tau, start = 100e-9, 50e-9
    time = uneven_time(2e-6, 0.1e-9, 0.3e-9, seed=5)
    decay = np.exp(-np.clip(time - start, 0, None) / tau)
    envelope = 1e-3 * (1 - decay if shape == "rise" else 1 + decay)
    settle = measure.settle_time(time, envelope_tone(time, envelope), TONE, start, tolerance_db=tolerance)
    # The first passing window lies up to a quarter cycle past the crossing
    assert expected * tau - 1e-9 <= settle <= expected * tau + 6.25e-9 + 1e-9


def test_settle_time_f8_tone_on_exponential_baseline():
    grid = np.arange(0, 1.5e-6, 0.1e-9)
    plus = measure.resample(*tone_on_baseline(+1, seed=6), grid)
    minus = measure.resample(*tone_on_baseline(-1, seed=7), grid)
    settle = measure.settle_time(grid, measure.half_difference(plus, minus), TONE, 0.0)
    assert abs(settle - SWITCH_ON) <= 25e-9

    # One run alone reads the baseline for another 250 ns
    alone = measure.settle_time(grid, plus, TONE, 0.0)
    assert alone - SWITCH_ON > 200e-9


def test_settle_time_rejects_silent_end_or_short_data():
    time = uneven_time(1e-6, 0.1e-9, 0.3e-9, seed=8)
    burst = np.where(time < 500e-9, np.cos(2 * np.pi * TONE * time), 0.0)
    with pytest.raises(MeasureError):
        measure.settle_time(time, burst, TONE, 0.0)
    with pytest.raises(MeasureError):
        measure.settle_time(time, np.cos(2 * np.pi * TONE * time), TONE, 945e-9)


# gain_db and flatness_db

def test_gain_db():
    assert measure.gain_db(0.5) == pytest.approx(-6.0206, abs=1e-4)
    assert measure.gain_db(3 + 4j) == pytest.approx(13.9794, abs=1e-4)
    assert np.allclose(measure.gain_db([10.0, 0.1]), [20.0, -20.0])
    for bad in (0.0, float("nan"), []):
        with pytest.raises(MeasureError):
            measure.gain_db(bad)


def first_order_db(frequency, corner, kind):
    ratio = frequency / corner if kind == "low" else corner / frequency
    return -10 * np.log10(1 + ratio**2)


@pytest.mark.parametrize("kind, corner", [("low", 100e6), ("high", 10e6)])
def test_flatness_of_first_order_rolloff(kind, corner):
    frequency = np.logspace(6, 9, 301)
    level = first_order_db(frequency, corner, kind)
    edges = first_order_db(np.array([20e6, 80e6]), corner, kind)
    expected = np.max(np.abs(edges - first_order_db(np.array(40e6), corner, kind)))
    assert expected == pytest.approx(1.5038 if kind == "low" else 0.7062, abs=1e-3)
    assert measure.flatness_db(frequency, level, 40e6, 20e6, 80e6) == pytest.approx(expected, abs=2e-3)


def test_flatness_rejects_band_outside_data():
    frequency = np.logspace(7, 8, 101)
    level = first_order_db(frequency, 100e6, "low")
    with pytest.raises(MeasureError):
        measure.flatness_db(frequency, level, 40e6, 5e6, 80e6)
    with pytest.raises(MeasureError):
        measure.flatness_db(frequency, level, 200e6, 20e6, 80e6)
    with pytest.raises(MeasureError):
        measure.flatness_db(frequency, level[:-1], 40e6, 20e6, 80e6)


# loop_gain_tian

def one_pole_loop(frequency):
    s = 2j * np.pi * frequency
    driver = 1 / 2e3 + s * 2e-12
    load = 1 / 500 + s * 1e-12
    return 10e-3 / (driver + load)


def test_tian_probe_from_ngspice_matches_analytic_loop(written):
    run1 = measure.read_table(written / "tian_run1.txt")
    run2 = measure.read_table(written / "tian_run2.txt")
    frequency = measure.column(run1, "frequency")
    v1, i1 = measure.column(run1, "v(x)"), measure.column(run1, "i(vprobe)")
    v2, i2 = measure.column(run2, "v(x)"), measure.column(run2, "i(vprobe)")

    loop = measure.loop_gain_tian(v1, i1, v2, i2)
    assert np.allclose(loop, one_pole_loop(frequency), rtol=1e-6)
    assert loop[0].real == pytest.approx(4.0, rel=1e-3)

    # The voltage ratio across the probe alone ignores the load on the driver
    one_run = (1 - v1) / v1
    assert one_run[0].real == pytest.approx(24.0, rel=1e-3)


def probe_runs(admittance):
    # Both probe runs of a two-port cut, solved for v(x), v(a), i(Vprobe)
    (y11, y12), (y21, y22) = admittance
    runs = []
    for volts, amps in ((1.0, 0.0), (0.0, 1.0)):
        matrix = np.array([[y22, y21, 1], [y12, y11, -1], [1, -1, 0]], dtype=complex)
        vx, va, current = np.linalg.solve(matrix, [amps, 0, volts])
        runs.append((vx, current))
    return runs


def test_tian_probe_on_bilateral_two_port():
    rng = np.random.default_rng(9)
    for _ in range(5):
        admittance = rng.normal(size=(2, 2)) + 1j * rng.normal(size=(2, 2))
        (v1, i1), (v2, i2) = probe_runs(admittance)
        (y11, y12), (y21, y22) = admittance
        loop = measure.loop_gain_tian([v1], [i1], [v2], [i2])[0]
        assert loop == pytest.approx((y12 + y21) / (y11 + y22), rel=1e-9)


def test_tian_probe_rejects_mismatched_runs():
    with pytest.raises(MeasureError):
        measure.loop_gain_tian([1, 2], [1, 2], [1, 2], [1])


# phase_margin_deg

def test_phase_margin_of_two_pole_loop():
    gain, pole1, pole2 = 100.0, 1e6, 50e6
    frequency = np.logspace(4, 10, 601)
    loop = gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))

    # |T| = 1 solves a quadratic in f^2
    a, b = pole1**2, pole2**2
    square = np.roots([1 / (a * b), 1 / a + 1 / b, 1 - gain**2]).real.max()
    crossover = math.sqrt(square)
    expected = 180 - math.degrees(math.atan(crossover / pole1) + math.atan(crossover / pole2))
    assert expected == pytest.approx(39.59, abs=0.01)
    assert measure.phase_margin_deg(frequency, loop) == pytest.approx(expected, abs=0.2)


def two_crossing_loop(first_phase, second_phase):
    frequency = np.logspace(0, 4, 401)
    magnitude = np.interp(np.log10(frequency), [0, 2, 3, 4], np.log10([10, 0.5, 5, 0.1]))
    phase = np.where(frequency < 300, first_phase, second_phase)
    return frequency, 10**magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(-100, -150), (-150, -100)])
def test_phase_margin_takes_smallest_crossing(first, second):
    assert measure.phase_margin_deg(*two_crossing_loop(first, second)) == pytest.approx(30.0, abs=1e-6)


def test_phase_margin_wraps_and_edge_cases():
    frequency = np.logspace(0, 4, 41)
    falling = 100 / frequency
    assert measure.phase_margin_deg(frequency, falling * np.exp(-1j * np.radians(200))) == pytest.approx(-20.0)
    assert measure.phase_margin_deg(frequency, 0.5 * falling / 100 + 0j) == 180.0
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(frequency, 2 + 0 * frequency)
    with pytest.raises(MeasureError):
        measure.phase_margin_deg([], [])
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(frequency, falling[:-1])


# worst

@pytest.mark.parametrize("values", [[2.0, -1.0, 5.0], [5.0, -1.0, 2.0]])
def test_worst_in_both_orders(values):
    assert measure.worst(values, "min") == -1.0
    assert measure.worst(values, "max") == 5.0


@pytest.mark.parametrize("values, sense", [([], "min"), ([1.0, float("nan")], "max"), ([1.0], "mean")])
def test_worst_rejects_bad_input(values, sense):
    with pytest.raises(MeasureError):
        measure.worst(values, sense)


def test_inverted_pair_cancels_baseline_and_keeps_sign():
    time_plus = uneven_time(400e-9, 20e-12, 90e-12, seed=11)
    time_minus = uneven_time(400e-9, 25e-12, 80e-12, seed=12)

    def run(time, sign):
        return 0.45 * np.exp(-time / 100e-9) + sign * 2e-3 * np.cos(2 * np.pi * TONE * time)

    grid, signal = measure.inverted_pair(time_plus, run(time_plus, 1), time_minus, run(time_minus, -1), 50e-12)
    amplitude = measure.tone(grid, signal, TONE, 200e-9, 300e-9)
    assert abs(abs(amplitude) - 2e-3) < 2e-5
    assert abs(np.angle(amplitude)) < 0.02

    grid, swapped = measure.inverted_pair(time_minus, run(time_minus, -1), time_plus, run(time_plus, 1), 50e-12)
    assert abs(np.angle(measure.tone(grid, swapped, TONE, 200e-9, 300e-9)) - np.pi) % (2 * np.pi) < 0.02


def test_inverted_pair_needs_overlap():
    with pytest.raises(MeasureError):
        measure.inverted_pair([0, 1e-9], [0, 1], [2e-9, 3e-9], [0, 1], 50e-12)


# Rise through a level

@pytest.mark.parametrize("start, expected", [(0.0, 60e-9), (20e-9, 40e-9)])
def test_rise_time_of_a_ramp(start, expected):
    time = np.linspace(0, 200e-9, 2001)
    ramp = np.clip((time - 50e-9) / 20e-9, 0, 1) * 1.8
    assert measure.rise_time_after(time, ramp, 0.9, start) == pytest.approx(expected, abs=1e-12)


def test_rise_time_skips_an_earlier_rise_and_a_fall():
    time = np.linspace(0, 300e-9, 3001)
    pulse = np.where((time > 20e-9) & (time < 40e-9), 1.8, 0.0) + np.where(time > 150e-9, 1.8, 0.0)
    assert measure.rise_time_after(time, pulse, 0.9, 50e-9) == pytest.approx(100e-9, abs=0.2e-9)


def test_rise_time_rejects_no_rise_or_bad_start():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError):
        measure.rise_time_after(time, np.zeros_like(time), 0.9, 10e-9)
    with pytest.raises(MeasureError):
        measure.rise_time_after(time, time * 1e7, 0.9, 200e-9)
