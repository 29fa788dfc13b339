"""Known-answer and bad-input tests for the measurements that the benches run inside ngspice."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

from test_measure import SWITCH_ON, SWITCHED_AMPLITUDE, tone_on_baseline, uneven_time  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
BAND = 120e6 - 10e6
TONE = 40e6


# Runs

@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("control")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    return folder


def simulate(folder, case, **params):
    """ngspice log of a case deck, with `params` set after the deck's own."""
    # The deck is run, or included, by its full path, so that its own includes of the
    # benches resolve. ngspice ignores a .lib in an included file, so the deck that
    # loads the kit takes no parameters.
    name = "_".join([case, *(f"{key}_{value}" for key, value in params.items())])
    deck = CASES / f"{case}.sp"
    if params:
        lines = [f"* {case} {params}", f".include {deck}", *(f".param {key}={value}" for key, value in params.items())]
        deck = folder / f"{name}.sp"
        deck.write_text("\n".join(lines + [".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300)
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    return log


def figures(log, *names):
    return measure.read_values(log, names)


def assert_fails(log, name):
    text = log.read_text()
    assert re.search(r"error|failed", text, re.I), text
    with pytest.raises(MeasureError):
        figures(log, name)


# SNR (benches/snr_measure.inc)

def thermal_rms(resistance):
    return math.sqrt(4 * BOLTZMANN * KELVIN * resistance * BAND)


def test_snr_of_kit_poly_resistor_against_4ktr(folder):
    log = simulate(folder, "snr_poly_resistor")
    result = figures(log, "resistance_ohm", "noise_out_uv", "snr_db")
    resistance = result["resistance_ohm"]
    assert 5e3 < resistance < 20e3
    divider = 20e3 / (resistance + 20e3)
    assert result["noise_out_uv"] == pytest.approx(thermal_rms(resistance) * divider * 1e6, rel=0.01)
    assert result["snr_db"] == pytest.approx(20 * math.log10(1e-3 / thermal_rms(resistance)), abs=0.05)


@pytest.mark.parametrize("noisy, acmag, snr_db", [(10e3, 1, 17.391), (40e3, 1, 11.370), (10e3, 2, 17.391)])
def test_snr_of_resistor_divider(folder, noisy, acmag, snr_db):
    result = figures(simulate(folder, "snr_divider", rnoisy=noisy, acmag=acmag), "noise_out_uv", "snr_db")
    divider = 10e3 / (noisy + 10e3)
    assert result["noise_out_uv"] == pytest.approx(thermal_rms(noisy) * divider * 1e6, rel=0.01)
    assert result["snr_db"] == pytest.approx(20 * math.log10(1e-3 / thermal_rms(noisy)), abs=0.02)
    assert result["snr_db"] == pytest.approx(snr_db, abs=0.02)


def test_snr_fails_without_echo_source(folder):
    assert_fails(simulate(folder, "snr_no_source"), "snr_db")
    assert_fails(simulate(folder, "snr_divider", acmag=0), "snr_db")


# Output impedance (benches/zout_measure.inc)

def network_impedance(resistance, inductance, capacitance):
    # The points of ac dec 40 from 10 MHz that fall in 20 to 80 MHz
    frequency = 10 ** (7 + np.arange(41) / 40)
    frequency = frequency[(frequency >= 20e6) & (frequency <= 80e6)]
    omega = 2 * np.pi * frequency
    return np.abs(1 / (1 / (resistance + 1j * omega * inductance) + 1j * omega * capacitance))


@pytest.mark.parametrize("resistance, inductance, capacitance, acmag", [
    (50, 1e-12, 20e-12, 1),
    (50, 100e-9, 1e-15, 1),
    (100, 1e-12, 20e-12, 2),
], ids=["falling", "rising", "doubled"])
def test_zout_of_known_network(folder, resistance, inductance, capacitance, acmag):
    log = simulate(folder, "zout_network", rout=resistance, lout=inductance, cout=capacitance, acmag=acmag)
    result = figures(log, "zout_min_ohm", "zout_max_ohm")
    expected = network_impedance(resistance, inductance, capacitance)
    assert result["zout_min_ohm"] == pytest.approx(expected.min(), rel=1e-3)
    assert result["zout_max_ohm"] == pytest.approx(expected.max(), rel=1e-3)


def test_zout_fails_without_test_current(folder):
    assert_fails(simulate(folder, "zout_no_source"), "zout_min_ohm")
    assert_fails(simulate(folder, "zout_network", acmag=0), "zout_max_ohm")


# Power-down current and parked levels (benches/powerdown_measure.inc)

@pytest.mark.parametrize("params, idd_ua, offset_v", [
    ({}, 1.5, 0.5),
    ({"rleak": "0.6meg", "in_enabled": 0.4, "out_enabled": 1.2}, 3.0, 0.3),
], ids=["input worst", "output worst"])
def test_powerdown_current_and_parked_levels(folder, params, idd_ua, offset_v):
    result = figures(simulate(folder, "powerdown_levels", **params),
                     "idd_ua", "parked_in_v", "parked_out_v", "enabled_in_v", "enabled_out_v", "parked_offset_v")
    assert result["idd_ua"] == pytest.approx(idd_ua, rel=1e-3)
    assert result["parked_in_v"] == pytest.approx(0.3, abs=1e-4)
    assert result["parked_out_v"] == pytest.approx(0.9, abs=1e-4)
    assert result["enabled_in_v"] == pytest.approx(params.get("in_enabled", 0.8), abs=1e-4)
    assert result["enabled_out_v"] == pytest.approx(params.get("out_enabled", 0.7), abs=1e-4)
    assert result["parked_offset_v"] == pytest.approx(offset_v, abs=1e-4)


def test_powerdown_fails_without_lna_output(folder):
    assert_fails(simulate(folder, "powerdown_no_output"), "parked_offset_v")


# Start-up ratio (benches/startup_ratio.inc)

@pytest.mark.parametrize("params, bias_ratio", [
    ({}, 0.8),
    ({"unit_a": "8u", "unit_c": "9.6u"}, 0.8),
    ({"unit_b": 0}, 0.0),
    ({"unit_ref": "15u"}, 8 / 15),
], ids=["worst last", "worst first", "dead start", "higher reference"])
def test_startup_ratio_against_reference(folder, params, bias_ratio):
    result = figures(simulate(folder, "startup_currents", **params),
                     "bias_ratio", "reference_ua", "ready_a_ns", "ready_b_ns", "ready_c_ns", "off_c_ns")
    assert result["bias_ratio"] == pytest.approx(bias_ratio, abs=1e-4)
    assert result["reference_ua"] == pytest.approx(float(params.get("unit_ref", "10u")[:-1]), abs=1e-4)

    # b's glitch during the supply ramp and c's flag from its first start are not taken for ready
    assert result["ready_a_ns"] == pytest.approx(100, abs=0.5)
    assert result["ready_b_ns"] == pytest.approx(605, abs=0.5)
    assert result["ready_c_ns"] == pytest.approx(100, abs=0.5)
    assert result["off_c_ns"] == pytest.approx(200, abs=0.5)


@pytest.mark.parametrize("reference", ["25u", "3u", "-10u"])
def test_startup_fails_on_reference_out_of_range(folder, reference):
    log = simulate(folder, "startup_currents", unit_ref=reference)
    assert_fails(log, "reference_check")
    assert_fails(log, "bias_ratio")


def test_startup_fails_without_ready_flag(folder):
    assert_fails(simulate(folder, "startup_currents", ready_delay="20u"), "ready_a_ns")


# Wake final gain and times (benches/wake_gain.inc)

def stage_gain_db():
    pole = 1 / (2 * math.pi * 1e3 * 3.9789e-12)
    return 20 * math.log10(2 / math.sqrt(1 + (TONE / pole) ** 2))


@pytest.mark.parametrize("enable, tone, acmag", [("200n", "1m", 1), ("350n", "2m", 2)])
def test_wake_gain_and_times(folder, enable, tone, acmag):
    result = figures(simulate(folder, "wake_gain_stage", tenable=enable, vtone=tone, acmag=acmag),
                     "wake_final_gain_db", "wake_enable_ns", "wake_tone_mv")
    assert stage_gain_db() == pytest.approx(3.0103, abs=1e-3)
    assert result["wake_final_gain_db"] == pytest.approx(stage_gain_db(), abs=1e-3)
    assert result["wake_enable_ns"] == pytest.approx(float(enable[:-1]), abs=1e-6)
    assert result["wake_tone_mv"] == pytest.approx(float(tone[:-1]), abs=1e-9)


def test_wake_gain_fails_without_input(folder):
    assert_fails(simulate(folder, "wake_gain_no_enable"), "wake_enable_ns")
    assert_fails(simulate(folder, "wake_gain_stage", acmag=0), "wake_final_gain_db")


# read_values on the logs

def test_read_values_of_a_log(folder, tmp_path):
    log = simulate(folder, "startup_currents")
    assert figures(log, "early_a", "ready_b")["early_a"] == pytest.approx(-9.6e-6, rel=1e-6)
    with pytest.raises(MeasureError, match="no line"):
        figures(log, "early_d")
    with pytest.raises(MeasureError, match="not a number"):
        figures(simulate(folder, "startup_currents", unit_ref="25u"), "ratio_a")
    with pytest.raises(MeasureError, match="cannot read"):
        figures(tmp_path / "run.log", "early_a")

    garbled = tmp_path / "garbled.log"
    garbled.write_text(log.read_text().replace("early_a             =  -9.6", "early_a             =  -9,6"))
    with pytest.raises(MeasureError):
        figures(garbled, "early_a")


# settle_time_to

def drifting_tone(time, switch_on, tau, final=2e-3, depth=0.6):
    on = time >= switch_on
    envelope = final * (1 - depth * np.exp(-np.clip(time - switch_on, 0, None) / tau))
    return np.where(on, envelope * np.cos(2 * np.pi * TONE * time + 0.4), 0.0)


def drift_settle(tau, depth=0.6, tolerance_db=1.0):
    return tau * math.log(depth / (1 - 10 ** (-tolerance_db / 20)))


def test_settle_time_to_of_drifting_tone():
    tau, switch_on = 800e-9, 150e-9
    time = uneven_time(1.8e-6, 0.1e-9, 0.3e-9, seed=51)
    signal = drifting_tone(time, switch_on, tau)
    expected = switch_on + drift_settle(tau)
    assert expected == pytest.approx(1516e-9, abs=1e-9)

    settle = measure.settle_time_to(time, signal, TONE, 0.0, 2e-3)
    assert expected - 1e-9 <= settle <= expected + 6.25e-9 + 1e-9

    # Against the last window the same tone reads about 390 ns early
    assert measure.settle_time(time, signal, TONE, 0.0) < expected - 300e-9


def test_settle_time_to_beyond_the_record():
    time = uneven_time(1.8e-6, 0.1e-9, 0.3e-9, seed=52)
    signal = drifting_tone(time, 150e-9, 1.5e-6)
    assert measure.settle_time_to(time, signal, TONE, 0.0, 2e-3) == math.inf
    assert measure.settle_time(time, signal, TONE, 0.0) < 1.8e-6


@pytest.mark.parametrize("final, expected", [(1.0e-3, 100e-9), (0.5e-3, 0.0)])
def test_settle_time_to_of_a_step(final, expected):
    # A step to 1 mV at 100 ns, read against 1 mV and against half of it (6 dB off)
    time = uneven_time(1e-6, 0.1e-9, 0.3e-9, seed=53)
    signal = np.where(time >= 100e-9, 1e-3 * np.sin(2 * np.pi * TONE * time), 0.0)
    settle = measure.settle_time_to(time, signal, TONE, 0.0, final)
    if expected:
        assert abs(settle - expected) <= 25e-9
    else:
        assert settle == math.inf


def test_settle_time_to_tone_on_exponential_baseline():
    grid = np.arange(0, 1.5e-6, 0.1e-9)
    tone = measure.half_difference(measure.resample(*tone_on_baseline(+1, seed=54), grid),
                                   measure.resample(*tone_on_baseline(-1, seed=55), grid))
    assert abs(measure.settle_time_to(grid, tone, TONE, 0.0, SWITCHED_AMPLITUDE) - SWITCH_ON) <= 25e-9


@pytest.mark.parametrize("final", [None, 0.0, -1e-3, float("nan"), "1 mV"])
def test_settle_time_to_rejects_bad_final(final):
    time = uneven_time(1e-6, 0.1e-9, 0.3e-9, seed=56)
    with pytest.raises(MeasureError):
        measure.settle_time_to(time, np.sin(2 * np.pi * TONE * time), TONE, 0.0, final)
