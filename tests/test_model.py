"""Known-answer and bad-input tests for the chain model, its fits, its bench and its records."""

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))
from model import chain, fit, records, spice, surroundings  # noqa: E402
from model.chain import ModelError  # noqa: E402

BOLTZMANN = 1.380649e-23


def known():
    """The fitted tt set that tests/cases keeps, as a fresh copy."""
    return json.loads((CASES / "model_tt.json").read_text())


def ideal_core(a0=1e5, rf=100e3, cf=0.1e-12, cin=0.4e-12, bandwidth=1e12):
    """A charge amplifier close to ideal: huge gain, wide loop."""
    return {"a0": a0, "open_loop_hz": bandwidth / a0, "cin_f": cin, "rf_ohm": rf, "cf_f": cf}


# Single poles

@pytest.mark.parametrize("shape", [chain.low_pass, chain.high_pass])
def test_single_pole_is_3db_down_at_its_corner(shape):
    assert 20 * math.log10(abs(shape(25e6, 25e6))) == pytest.approx(-3.0103, abs=1e-4)


def test_single_poles_pass_and_stop_on_the_right_sides():
    assert abs(chain.low_pass(1e3, 25e6)) == pytest.approx(1, abs=1e-6)
    assert abs(chain.high_pass(1e3, 25e6)) == pytest.approx(4e-5, rel=1e-3)
    assert abs(chain.high_pass(25e9, 25e6)) == pytest.approx(1, abs=1e-6)
    assert np.angle(chain.low_pass(25e6, 25e6), deg=True) == pytest.approx(-45)
    assert np.angle(chain.high_pass(25e6, 25e6), deg=True) == pytest.approx(45)


# Transducer network

def test_source_capacitances_of_the_gain_budget():
    # 1 pF a diode, so 2 pF for the pair: Cs 0.99 pF, and 1.89 pF plus kappa's share
    source = {"ctx_f": 2.2e-12, "rtx_ohm": 30e3, "cdiode_f": 2e-12, "chv_f": 3.45e-12, "kappa": 0.15}
    cs, csrc = chain.source_capacitances(source)
    assert cs == pytest.approx(0.9922e-12, rel=1e-3)
    assert csrc == pytest.approx(1.8941e-12 + 0.5175e-12, rel=1e-3)
    assert chain.transducer_corner_hz(source) == pytest.approx(1 / (2 * math.pi * 30e3 * 7.65e-12))


def test_surroundings_read_from_the_benches():
    values = surroundings.read_files()
    assert values["ctx_f"] == pytest.approx(2.2e-12)
    assert values["rtx_ohm"] == pytest.approx(30e3)
    assert values["chv_f"] == pytest.approx(3.45e-12)
    assert values["kappa"] == pytest.approx(0.15)
    assert values["rload_ohm"] == pytest.approx(50)
    assert values["cblock_f"] == pytest.approx(1e-9)


def test_surroundings_missing_or_moved_elements_fail():
    text = surroundings.bench_text()
    body = ".param pol=0 tpulse=100n rload=50\n"
    with pytest.raises(spice.SpiceError, match="rtx"):
        surroundings.read(text.replace("rtx xd 0 30k", ""), body)
    with pytest.raises(spice.SpiceError, match="chv is on"):
        surroundings.read(text.replace("chv xd in {chv}", "chv emf in {chv}"), body)
    with pytest.raises(spice.SpiceError, match="rload"):
        surroundings.read(text, "")
    with pytest.raises(spice.SpiceError, match="not a SPICE number"):
        surroundings.read(text.replace("ctx xd emf 2.2p", "ctx xd emf 2.2pp1"), body)


def test_spice_numbers_and_expressions():
    assert spice.number("3.45p") == pytest.approx(3.45e-12)
    assert spice.number("1meg") == pytest.approx(1e6)
    assert spice.number("1M") == pytest.approx(1e-3)
    assert spice.number("30kohm") == pytest.approx(30e3)
    assert spice.evaluate("{kappa*chv}", {"kappa": 0.15, "chv": 3.45e-12}) == pytest.approx(0.5175e-12)
    assert spice.evaluate("{2*1.5p}", {}) == pytest.approx(3e-12)
    for bad in ("{kappa*x}", "{__import__('os')}", "{1/0*0"):
        with pytest.raises(spice.SpiceError):
            spice.evaluate(bad, {"kappa": 1})


# Charge amplifier

def test_ideal_charge_amplifier_gain_and_poles():
    core = ideal_core()
    cf_eff, low, high = chain.lna_poles(core, csrc=0.5e-12)
    assert cf_eff == pytest.approx(0.1e-12, rel=1e-3)
    assert low == pytest.approx(1 / (2 * math.pi * 100e3 * 0.1e-12), rel=1e-3)
    # loop bandwidth: gain-bandwidth times the feedback factor Cf / (Cf + Cin + Csrc)
    assert high == pytest.approx(1e12 * 0.1 / 1.0, rel=1e-3)
    gain = chain.lna_gain(np.array([1e5, 1e9 / 2]), core, cs=1e-12, csrc=0.5e-12)
    # mid band is -Cs / Cf; well below the low corner the gain rises at 20 dB a decade
    expected = -10 * chain.high_pass(5e8, low) * chain.low_pass(5e8, high)
    assert gain[1] == pytest.approx(expected, rel=1e-3)
    assert abs(gain[1]) == pytest.approx(10, rel=1e-3)
    assert abs(gain[0]) == pytest.approx(10 * 1e5 / low, rel=1e-2)


def test_finite_gain_costs_the_capacitance_ratio():
    # Cf_eff = Cf + (Csrc + Cin + Cf) / A0 for a slow open loop pole far above the band
    core = ideal_core(a0=50, cin=3e-12, cf=0.15e-12, bandwidth=50 * 1e12)
    cf_eff, _, _ = chain.lna_poles(core, csrc=1.89e-12)
    assert cf_eff == pytest.approx(0.15e-12 + (1.89e-12 + 3e-12 + 0.15e-12) / 50, rel=2e-3)


def test_lna_input_is_the_output_over_minus_the_open_loop_gain():
    core = ideal_core(a0=30, bandwidth=6e9)
    frequency = np.array([40e6])
    ratio = chain.lna_gain(frequency, core, 1e-12, 2e-12) / chain.lna_input(frequency, core, 1e-12, 2e-12)
    assert ratio[0] == pytest.approx(-chain.open_loop_gain(40e6, core))


# Follower and termination

def test_back_termination_halves_the_voltage():
    follower = {"gain": 1.0, "coupling_hz": 1e3, "rout_ohm": 50.0}
    load = {"rload_ohm": 50.0, "cblock_f": 1e-6}
    assert abs(chain.termination(40e6, follower, load)) == pytest.approx(0.5, rel=1e-6)
    follower["rout_ohm"] = 25.0
    assert abs(chain.termination(40e6, follower, load)) == pytest.approx(2 / 3, rel=1e-6)


def test_dc_block_corner_is_set_by_both_resistors():
    follower = {"gain": 1.0, "coupling_hz": 1.0, "rout_ohm": 50.0}
    load = {"rload_ohm": 50.0, "cblock_f": 1e-9}
    corner = 1 / (2 * math.pi * 100 * 1e-9)
    assert 20 * math.log10(abs(chain.termination(corner, follower, load)) / 0.5) == pytest.approx(-3.0103, abs=1e-3)


def test_follower_gain_and_chain_product():
    parameters = known()
    frequency = np.array([40e6])
    product = (chain.high_pass(frequency, chain.transducer_corner_hz(parameters["source"]))
               * chain.lna_gain(frequency, parameters["core"], *chain.source_capacitances(parameters["source"]))
               * chain.follower_gain(frequency, parameters["follower"])
               * chain.termination(frequency, parameters["follower"], parameters["load"]))
    assert chain.gain(frequency, parameters)[0] == pytest.approx(product[0])
    # the fitted tt chain: 5.0 dB, with the follower and termination about -6.9 dB of it
    assert chain.gain_db(parameters) == pytest.approx(5.0, abs=0.05)
    assert 20 * math.log10(abs(chain.lna_to_load(40e6, parameters))) == pytest.approx(-6.9, abs=0.1)


# Noise

def quiet(parameters):
    for key in parameters["noise"]:
        parameters["noise"][key] = 0.0
    return parameters


def test_white_density_integrates_to_its_bandwidth():
    parameters = quiet(known())
    parameters["noise"]["follower_v2hz"] = 4e-18
    parameters["source"]["rtx_ohm"] = 1e30
    assert chain.band_noise_rms(parameters) == pytest.approx(math.sqrt(4e-18 * 110e6), rel=1e-6)


def test_transducer_noise_is_its_current_over_the_transducer_capacitance():
    parameters = quiet(known())
    kelvin = parameters["corner"]["temp_c"] + 273.15
    expected = math.sqrt(4 * BOLTZMANN * kelvin / parameters["source"]["rtx_ohm"]) / (
        2 * math.pi * 40e6 * parameters["source"]["ctx_f"])
    assert float(chain.emf_noise(40e6, parameters)) == pytest.approx(expected, rel=1e-6)


def test_input_current_noise_refers_through_the_source_capacitance():
    parameters = quiet(known())
    parameters["source"]["rtx_ohm"] = 1e30
    parameters["core"] = ideal_core()
    parameters["noise"]["input_a2hz"] = 1e-24
    cs, _ = chain.source_capacitances(parameters["source"])
    assert float(chain.emf_noise(40e6, parameters)) == pytest.approx(1e-12 / (2 * math.pi * 40e6 * cs), rel=2e-3)


def test_gate_voltage_noise_is_multiplied_by_the_capacitance_ratio():
    parameters = quiet(known())
    parameters["source"]["rtx_ohm"] = 1e30
    parameters["core"] = ideal_core(rf=1e12)
    parameters["noise"]["voltage_v2hz"] = 1e-18
    cs, csrc = chain.source_capacitances(parameters["source"])
    ratio = (csrc + 0.4e-12 + 0.1e-12) / cs
    assert float(chain.emf_noise(40e6, parameters)) == pytest.approx(1e-9 * ratio, rel=2e-3)


def test_snr_rises_6db_for_twice_the_echo():
    parameters = known()
    assert chain.snr_db(parameters, 2e-3) - chain.snr_db(parameters, 1e-3) == pytest.approx(6.0206, abs=1e-4)
    assert chain.snr_db(parameters) == pytest.approx(26.6, abs=0.1)


# Large signal

def test_limit_is_linear_when_small_and_holds_each_level():
    output_range = {"high_v": 0.8, "low_v": 0.5, "sharpness": 4.0}
    assert chain.limit(1e-3, output_range) == pytest.approx(1e-3, rel=1e-6)
    assert chain.limit(100.0, output_range) == pytest.approx(0.8, rel=1e-4)
    assert chain.limit(-100.0, output_range) == pytest.approx(-0.5, rel=1e-4)
    swapped = {"high_v": 0.5, "low_v": 0.8, "sharpness": 4.0}
    assert chain.limit(100.0, swapped) == pytest.approx(0.5, rel=1e-4)
    assert chain.limit(-100.0, swapped) == pytest.approx(-0.8, rel=1e-4)


def test_filtered_waveform_matches_the_response():
    step = 25e-9 / 128
    time = step * np.arange(128 * 40)
    tone = np.sin(2 * np.pi * 40e6 * time)
    out = chain.filtered(tone, step, lambda frequency: 0.5 * chain.low_pass(frequency, 40e6))
    later = time > 500e-9
    assert np.max(np.abs(out[later])) == pytest.approx(0.5 / math.sqrt(2), rel=2e-3)
    with pytest.raises(ModelError):
        chain.filtered(np.array([0.0, np.nan, 1.0]), step, lambda frequency: 1)


def test_pulse_offset_decays_with_the_recovery_constant_and_sign():
    parameters = known()
    time = np.array([0.6e-6, 0.6e-6 + parameters["pulse_up"]["recovery_s"]])
    up = chain.pulse_offset(time, [(0.0, 1)], parameters)
    assert up[0] == pytest.approx(parameters["pulse_up"]["offset_600ns_v"])
    assert up[1] / up[0] == pytest.approx(math.exp(-1))
    down = chain.pulse_offset(time, [(0.0, -1)], parameters)
    assert up[0] < 0 < down[0]
    with pytest.raises(ModelError):
        chain.pulse_offset(time, [(0.0, 2)], parameters)


# Parameter sets

def test_parameter_set_round_trip(tmp_path):
    path = tmp_path / "model_tt.json"
    chain.save(known(), path)
    assert chain.load(path) == known()


@pytest.mark.parametrize("case, message", [
    ("model_missing_core.json", "group core is missing"),
    ("model_nan_gain.json", "follower.gain"),
    ("model_negative_rf.json", "core.rf_ohm"),
    ("model_text_value.json", "range.sharpness"),
    ("model_garbled.json", "not JSON"),
    ("model_absent.json", "cannot read"),
])
def test_bad_parameter_sets_fail(case, message):
    with pytest.raises(ModelError, match=message):
        chain.load(CASES / case)


def test_missing_key_fails():
    parameters = known()
    del parameters["pulse_down"]["recovery_s"]
    with pytest.raises(ModelError, match="pulse_down.recovery_s"):
        chain.check(parameters)


# Fits from synthetic block runs

SWEEP = np.logspace(6, 9, 121)


def test_source_fit_finds_the_pair_capacitance():
    parameters = known()
    source = dict(parameters["source"], cdiode_f=1.3e-12)
    cs, csrc = chain.source_capacitances(source)
    s = 2j * math.pi * SWEEP
    found = fit.source(SWEEP, s * cs * chain.high_pass(SWEEP, chain.transducer_corner_hz(source)), s * csrc,
                       parameters["source"])
    assert found["cdiode_f"] == pytest.approx(1.3e-12, rel=1e-3)


def test_source_fit_fails_on_a_negated_current():
    parameters = known()
    cs, csrc = chain.source_capacitances(parameters["source"])
    s = 2j * math.pi * SWEEP
    with pytest.raises(ModelError, match="misses"):
        fit.source(SWEEP, -s * cs, s * csrc, parameters["source"])


def test_core_fit_recovers_the_charge_amplifier():
    core = known()["core"]
    series, shunt = 1.345e-12, 0.5175e-12
    found = fit.core(SWEEP, chain.lna_input(SWEEP, core, series, series + shunt),
                     chain.lna_gain(SWEEP, core, series, series + shunt), series, shunt)
    for key, value in core.items():
        assert found[key] == pytest.approx(value, rel=1e-3), key


def test_core_fit_fails_on_garbled_runs():
    core = known()["core"]
    node_in = chain.lna_input(SWEEP, core, 1e-12, 1.5e-12)
    node_out = chain.lna_gain(SWEEP, core, 1e-12, 1.5e-12)
    with pytest.raises(ModelError, match="NaN"):
        fit.core(SWEEP, node_in, np.where(SWEEP > 4e7, np.nan, node_out), 1e-12, 0.5e-12)
    with pytest.raises(ModelError, match="points against"):
        fit.core(SWEEP, node_in[:-1], node_out, 1e-12, 0.5e-12)
    with pytest.raises(ModelError, match="frequency must rise"):
        fit.core(SWEEP[::-1], node_in, node_out, 1e-12, 0.5e-12)
    with pytest.raises(ModelError, match="points in"):
        fit.core(SWEEP / 1e3, node_in, node_out, 1e-12, 0.5e-12)


def test_noise_fits_recover_white_densities():
    parameters = known()
    core = parameters["core"]
    current, voltage = chain.lna_noise_terms(SWEEP, core, 1.345e-12, 1.8625e-12)
    density = np.sqrt(np.abs(current) ** 2 * 2e-25 + np.abs(voltage) ** 2 * 1e-18)
    assert fit.core_noise(SWEEP, density, core, 1.345e-12, 0.5175e-12) == pytest.approx([2e-25, 1e-18], rel=1e-4)
    follower = parameters["follower"]
    density = np.sqrt(7e-19 + 1.2e-16 * np.abs(chain.low_pass(SWEEP, follower["coupling_hz"])) ** 2)
    assert fit.follower_noise(SWEEP, density, follower) == pytest.approx([7e-19, 1.2e-16], rel=1e-4)


def test_noise_fit_fails_off_the_shape():
    core = known()["core"]
    with pytest.raises(ModelError, match="miss the spectrum"):
        fit.core_noise(SWEEP, 1e-9 * (SWEEP / 1e6) ** 2, core, 1.345e-12, 0.5175e-12)
    with pytest.raises(ModelError, match="negative"):
        fit.core_noise(SWEEP, -np.ones_like(SWEEP), core, 1.345e-12, 0.5175e-12)


def test_follower_fit_recovers_gain_corner_and_source_resistance():
    follower = {"gain": 0.87, "coupling_hz": 3.8e6, "rout_ohm": 46.0}
    load = {"rload_ohm": 50.0, "cblock_f": 1e-9}
    external = 50 + 1 / (2j * math.pi * SWEEP * 1e-9)
    node_load = 0.3 * chain.follower_gain(SWEEP, follower) * chain.termination(SWEEP, follower, load)
    found = fit.follower(SWEEP, np.full(SWEEP.size, 0.3 + 0j), node_load, 1 / (1 / 46.0 + 1 / external), load)
    for key, value in follower.items():
        assert found[key] == pytest.approx(value, rel=1e-4), key


def test_exponential_constant_comes_back_within_1_percent():
    time = np.linspace(0.4e-6, 1.0e-6, 301)
    for sign in (1, -1):
        level, constant = fit.exponential(time, sign * 0.2 * np.exp(-(time - time[0]) / 230e-9))
        assert constant == pytest.approx(230e-9, rel=0.01)
        assert level == pytest.approx(sign * 0.2, rel=0.01)


@pytest.mark.parametrize("signal, message", [
    (lambda time: 0.2 * np.exp((time - time[0]) / 230e-9), "does not decay"),
    (lambda time: 0.2 * np.cos(2 * np.pi * time / 1e-6), "crosses zero"),
    (lambda time: 0.2 * np.exp(-(time - time[0]) / 230e-9) + 0.05 * np.sin(2 * np.pi * 40e6 * time) + 0.1,
     "not one exponential"),
])
def test_exponential_fit_fails_on_other_shapes(signal, message):
    time = np.linspace(0.4e-6, 1.0e-6, 301)
    with pytest.raises(ModelError, match=message):
        fit.exponential(time, signal(time))


def synthetic_pulse(first, second, start=20e-9):
    """Input that goes to `first` in the first half cycle and `second` in the next, and an
    LNA output that recovers from -0.1 V at 600 ns with 230 ns."""
    time = np.arange(0, start + 1e-6, 0.2e-9)
    phase = (time - start) / 25e-9
    node_in = np.full(time.size, 0.83)
    node_in[(phase > 0) & (phase < 0.5)] = first
    node_in[(phase >= 0.5) & (phase < 1)] = second
    node_out = np.where(time > start, 0.83 - 0.1 * np.exp(-(time - start - 600e-9) / 230e-9), 0.83)
    return time, node_in, node_out, start


@pytest.mark.parametrize("first, second", [(2.1, -0.3), (-0.3, 2.1)])
def test_pulse_extremes_in_both_orders(first, second):
    found = fit.pulse(*synthetic_pulse(first, second))
    assert found["in_min_v"] == pytest.approx(-0.3)
    assert found["in_max_v"] == pytest.approx(2.1)
    assert found["offset_600ns_v"] == pytest.approx(-0.1, rel=1e-3)
    assert found["recovery_s"] == pytest.approx(230e-9, rel=1e-3)


def test_pulse_fit_fails_on_a_short_record():
    time, node_in, node_out, start = synthetic_pulse(2.1, -0.3)
    keep = time < start + 500e-9
    with pytest.raises(ModelError, match="does not span"):
        fit.pulse(time[keep], node_in[keep], node_out[keep], start)


@pytest.mark.parametrize("high, low", [(0.84, 0.73), (0.73, 0.84)])
def test_output_range_fit_in_both_orders(high, low):
    parameters = known()
    output_range = {"high_v": high, "low_v": low, "sharpness": 2.5}
    step = 25e-9 / 128
    time = np.arange(0, 470e-9, step)
    inside = (time > 20e-9) & (time < 420e-9)
    emf = np.where(inside, 0.5 * 0.5 * (1 - np.cos(2 * np.pi * (time - 20e-9) / 400e-9))
                   * np.sin(2 * np.pi * 40e6 * (time - 20e-9)), 0)
    swing = chain.respond(emf, step, dict(parameters, range=output_range))[0]
    found = fit.output_range(time, emf, 0.83 + swing, 0.83, parameters)
    for key, value in output_range.items():
        assert found[key] == pytest.approx(value, rel=1e-3), key
    # a drift pumped up on the burst's fall is left out
    drift = np.where(time > 240e-9, 0.2 * np.sin(np.pi * (time - 240e-9) / 230e-9) ** 2, 0)
    again = fit.output_range(time, emf, 0.83 + swing + drift, 0.83, parameters)
    assert again == pytest.approx(found, rel=1e-3)
    linear = chain.respond(emf / 10, step, parameters, limited=False)[0]
    with pytest.raises(ModelError, match="well past"):
        fit.output_range(time, emf / 10, 0.83 + linear, 0.83, parameters)


# Records

def test_worst_keeps_the_sign_in_both_orders():
    for values in ([0.1, -0.3, 0.2], [0.2, -0.3, 0.1], [-0.3, 0.1, 0.2]):
        rows = [{"delay": 1.0, "error_db": value} for value in values]
        assert records.worst(rows, "error_db", delay=1.0) == -0.3
    with pytest.raises(ModelError):
        records.worst([{"delay": 1.0, "error_db": 0.1}], "error_db", delay=2.0)


def test_crossing_interpolates_in_log_amplitude():
    amplitudes = np.logspace(-5, -1, 5)
    snr = 20 * np.log10(amplitudes / 1e-5)
    assert records.crossing(amplitudes, snr, 30) == pytest.approx(10 ** -3.5, rel=1e-6)
    assert records.crossing(amplitudes, snr, 100) is None


def test_echo_reading_matches_the_pulse_bench():
    # A 1 mV Hann echo read with the bench's own window: three quarters of its peak
    time = records.STEP * np.arange(int(1e-6 / records.STEP))
    echo = records.echo(time, 300e-9, 1e-3)
    assert 0.95e-3 < echo.max() < 1e-3
    assert records.amplitude_at(time, echo, 300e-9) == pytest.approx(0.75e-3, rel=2e-3)


@pytest.fixture
def short_train(monkeypatch):
    monkeypatch.setattr(records, "AMPLITUDES", (1e-3, 0.1))
    monkeypatch.setattr(records, "DELAYS", (0.6e-6, 2e-6))
    monkeypatch.setattr(records, "FRAME", 3e-6)
    monkeypatch.setattr(records, "SNR_AMPLITUDES", (1e-4, 1e-3, 1e-2, 0.1, 0.3, 1.0))


def test_short_train_recovers_and_repeats(short_train):
    parameters = known()
    rows, _, _ = records.train(parameters)
    assert len(rows) == 2 * 2 * 2 * records.PASSES
    assert records.repeat_spread(rows) < 1e-6
    assert abs(records.worst(rows, "error_db", delay=2e-6)) < 1e-3
    # the offset 600 ns after the pulse takes the 100 mV echo towards the limit
    assert records.worst(rows, "error_db", delay=0.6e-6, amplitude=0.1) < -0.05
    assert records.worst(rows, "compression_db", amplitude=1e-3) == pytest.approx(0, abs=1e-3)


def test_records_written_and_labelled(short_train, tmp_path):
    path = tmp_path / "model_tt.json"
    chain.save(known(), path)
    records.main(["--params", str(path), "--out", str(tmp_path / "doc")])
    for name in ("model_train.md", "model_snr.md"):
        text = (tmp_path / "doc" / name).read_text()
        assert "Python model" in text and "tt from `model_tt.json`" in text
    assert (tmp_path / "doc" / "plots" / "model_train.png").stat().st_size > 1000
    assert (tmp_path / "doc" / "plots" / "model_snr.png").stat().st_size > 1000


def test_records_fail_on_a_bad_parameter_file(tmp_path):
    with pytest.raises(SystemExit, match="not JSON"):
        records.main(["--params", str(CASES / "model_garbled.json"), "--out", str(tmp_path)])
    twice = tmp_path / "copy.json"
    shutil.copy(CASES / "model_tt.json", twice)
    with pytest.raises(SystemExit, match="same corner"):
        records.main(["--params", str(CASES / "model_tt.json"), str(twice), "--out", str(tmp_path)])


# The bench, with ngspice replaced by tables written from a known parameter set

def bench(tmp_path, netlist="model_netlist_extracted.spice", **settings):
    tools = tmp_path / "bin"
    tools.mkdir()
    shutil.copy(CASES / "model_ngspice.py", tools / "ngspice")
    (tools / "ngspice").chmod(0o755)
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "header.spice").write_text("* header\n")
    environment = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}", MODEL_ROOT=str(ROOT),
                       MODEL_KNOWN=str(CASES / "model_tt.json"), SIGNOFF_DIR=str(folder),
                       SIGNOFF_NETLIST=str(CASES / netlist), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", OPENBLAS_NUM_THREADS="1",
                       **settings)
    done = subprocess.run([sys.executable, "benches/model.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done, {name: float(value) for name, value in figures.items()}, folder


@pytest.mark.parametrize("error_db", [0.3, -0.3])
def test_bench_recovers_the_known_set_and_prints_a_magnitude(tmp_path, error_db):
    done, figures, folder = bench(tmp_path, MODEL_CHAIN_ERROR_DB=str(error_db))
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["gain_error_db"] == pytest.approx(0.3, abs=2e-4)
    assert figures["model_gain_db"] == pytest.approx(chain.gain_db(known()), abs=2e-4)
    assert figures["chain_gain_db"] == pytest.approx(chain.gain_db(known()) + error_db, abs=2e-4)
    found = chain.load(folder / "model_tt.json")
    for group in ("source", "core", "follower", "noise", "range"):
        for key, value in known()[group].items():
            assert found[group][key] == pytest.approx(value, rel=2e-3), f"{group}.{key}"
    assert found["pulse_up"]["recovery_s"] == pytest.approx(known()["pulse_up"]["recovery_s"], rel=1e-3)


@pytest.mark.parametrize("settings, message", [
    ({"MODEL_FAULT": "timestep"}, "Timestep too small"),
    ({"MODEL_FAULT": "exit"}, "exited with 1"),
    ({"MODEL_FAULT": "missing core_ac.txt"}, "no table core_ac.txt"),
    ({"MODEL_FAULT": "garbled follower_ac.txt"}, "non-numeric"),
    ({"MODEL_FAULT": "missing chain_40mhz.txt"}, "no table chain_40mhz.txt"),
])
def test_bench_fails_on_a_failed_or_garbled_run(tmp_path, settings, message):
    done, figures, _ = bench(tmp_path, **settings)
    assert done.returncode != 0
    assert message in done.stderr
    assert "gain_error_db" not in figures


def test_bench_refuses_a_schematic_core(tmp_path):
    done, figures, _ = bench(tmp_path, netlist="model_netlist_schematic.spice")
    assert done.returncode != 0
    assert "not an extraction" in done.stderr
    assert not figures
