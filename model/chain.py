"""Equations of the receive chain, from the echo EMF to the 50 ohm load."""

import json
import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CARRIER_HZ = 40e6
BAND_HZ = (10e6, 120e6)


class ModelError(ValueError):
    pass


# Parameter set
# Every group and key must be present, and each value must be a finite number of the
# given sign. Units are SI and follow the key's suffix.
SCHEMA = {
    "corner": {"vdd_v": "positive", "temp_c": "real"},
    "source": {"ctx_f": "positive", "rtx_ohm": "positive", "cdiode_f": "positive", "chv_f": "positive",
               "kappa": "positive"},
    "core": {"a0": "positive", "open_loop_hz": "positive", "cin_f": "positive", "rf_ohm": "positive",
             "cf_f": "positive"},
    "follower": {"gain": "positive", "coupling_hz": "positive", "rout_ohm": "positive"},
    "load": {"rload_ohm": "positive", "cblock_f": "positive"},
    "noise": {"input_a2hz": "nonnegative", "voltage_v2hz": "nonnegative", "follower_v2hz": "nonnegative",
              "follower_gate_v2hz": "nonnegative"},
    "range": {"high_v": "positive", "low_v": "positive", "sharpness": "positive"},
    "pulse_up": {"in_min_v": "real", "in_max_v": "real", "offset_600ns_v": "real", "recovery_s": "positive"},
    "pulse_down": {"in_min_v": "real", "in_max_v": "real", "offset_600ns_v": "real", "recovery_s": "positive"},
}
# The chain's own figures at the fit, kept for the records where the bench leaves them
OPTIONAL = {"transistors": {"gain_db": "real", "snr_db": "real"}}
POLARITIES = {1: "pulse_up", -1: "pulse_down"}


def check(parameters):
    """The parameter set, or ModelError naming the first missing or garbled entry."""
    if not isinstance(parameters, dict):
        raise ModelError("the parameter set is not a mapping")
    if not isinstance(parameters.get("name"), str) or not parameters["name"]:
        raise ModelError("the parameter set has no corner name")
    groups = dict(SCHEMA, **{group: keys for group, keys in OPTIONAL.items() if group in parameters})
    for group, keys in groups.items():
        values = parameters.get(group)
        if not isinstance(values, dict):
            raise ModelError(f"group {group} is missing")
        for key, sign in keys.items():
            value = values.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{group}.{key} is {value!r}, not a finite number")
            if sign == "positive" and not value > 0 or sign == "nonnegative" and value < 0:
                raise ModelError(f"{group}.{key} is {value!r}, expected a {sign} number")
    return parameters


def load(path):
    path = Path(path)
    try:
        parameters = json.loads(path.read_text())
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error})") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    try:
        return check(parameters)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


def save(parameters, path):
    Path(path).write_text(json.dumps(check(parameters), indent=2) + "\n")


# Single poles

def high_pass(frequency, corner_hz):
    ratio = 1j * np.asarray(frequency, dtype=float) / corner_hz
    return ratio / (1 + ratio)


def low_pass(frequency, corner_hz):
    return 1 / (1 + 1j * np.asarray(frequency, dtype=float) / corner_hz)


# Transducer, pulser pair and coupling capacitor

def source_capacitances(source):
    """(Cs, Csrc): the EMF's source capacitance, and what the input sees towards the source."""
    ctx, chv, cdiode = source["ctx_f"], source["chv_f"], source["cdiode_f"]
    node = ctx + cdiode + chv
    return ctx * chv / node, chv * (ctx + cdiode) / node + source["kappa"] * chv


def transducer_corner_hz(source):
    """Rtx discharges the transducer node, so the EMF's current into the pad is high-passed."""
    return 1 / (2 * math.pi * source["rtx_ohm"] * (source["ctx_f"] + source["cdiode_f"] + source["chv_f"]))


# Charge amplifier

def open_loop_gain(frequency, core):
    return core["a0"] * low_pass(frequency, core["open_loop_hz"])


def lna_poles(core, csrc):
    """(Cf_eff, f_low, f_high) of the closed loop from a source capacitance csrc.

    The denominator of Vout / Isc is a s^2 + b s + c. Its low root is the Rf Cf corner and
    its high root the loop's bandwidth. a times the high root (in rad/s) is the effective
    feedback capacitance, close to Cf + (Csrc + Cin + Cf) / A0.
    """
    a0, omega, conductance, cf = core["a0"], 2 * math.pi * core["open_loop_hz"], 1 / core["rf_ohm"], core["cf_f"]
    total = csrc + core["cin_f"]
    a = (cf + total) / (a0 * omega)
    b = conductance / (a0 * omega) + cf * (1 + 1 / a0) + total / a0
    c = conductance * (1 + 1 / a0)
    discriminant = b * b - 4 * a * c
    if discriminant <= 0:
        raise ModelError("the LNA's closed-loop poles are complex")
    high = (b + math.sqrt(discriminant)) / (2 * a)
    low = c / (a * high)
    return a * high, low / (2 * math.pi), high / (2 * math.pi)


def lna_gain(frequency, core, cs, csrc):
    """LNA output per volt of a source that drives the input through cs, with csrc in all."""
    cf_eff, low, high = lna_poles(core, csrc)
    return -(cs / cf_eff) * high_pass(frequency, low) * low_pass(frequency, high)


def lna_input(frequency, core, cs, csrc):
    """The input node per volt of the same source: the output over minus the open-loop gain."""
    return -lna_gain(frequency, core, cs, csrc) / open_loop_gain(frequency, core)


# Follower and back termination

def follower_gain(frequency, follower):
    """Open-circuit gain of the follower, with its gate coupling corner."""
    return follower["gain"] * high_pass(frequency, follower["coupling_hz"])


def termination(frequency, follower, load):
    """The back-terminated output into the load behind its DC block."""
    series = follower["rout_ohm"] + load["rload_ohm"]
    corner = 1 / (2 * math.pi * series * load["cblock_f"])
    return load["rload_ohm"] / series * high_pass(frequency, corner)


# Whole chain

def emf_to_lna(frequency, parameters):
    # Rtx is left out of the loop's source admittance, as it is over 50 times the
    # transducer's reactance at 40 MHz.
    cs, csrc = source_capacitances(parameters["source"])
    return high_pass(frequency, transducer_corner_hz(parameters["source"])) * lna_gain(
        frequency, parameters["core"], cs, csrc)


def lna_to_load(frequency, parameters):
    return follower_gain(frequency, parameters["follower"]) * termination(
        frequency, parameters["follower"], parameters["load"])


def gain(frequency, parameters):
    """EMF to load."""
    return emf_to_lna(frequency, parameters) * lna_to_load(frequency, parameters)


def gain_db(parameters, frequency=CARRIER_HZ):
    return 20 * math.log10(abs(complex(gain(frequency, parameters))))


# Noise

def lna_noise_terms(frequency, core, cs, csrc):
    """(Zi, Zv): LNA output per ampere at the input and per volt in series with the LNA's gate."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    transimpedance = lna_gain(frequency, core, cs, csrc) / (s * cs)
    node = s * (csrc + core["cin_f"]) + 1 / core["rf_ohm"] + s * core["cf_f"]
    return transimpedance, transimpedance * node


def follower_noise(frequency, parameters):
    """Noise density at the load from the follower, its bias and the load (V^2/Hz)."""
    noise = parameters["noise"]
    corner = parameters["follower"]["coupling_hz"]
    return noise["follower_v2hz"] + noise["follower_gate_v2hz"] * np.abs(low_pass(frequency, corner)) ** 2


def output_noise(frequency, parameters):
    """Noise density at the load (V^2/Hz): LNA, Rf and input devices, transducer, follower."""
    source, noise = parameters["source"], parameters["noise"]
    cs, csrc = source_capacitances(source)
    current, voltage = lna_noise_terms(frequency, parameters["core"], cs, csrc)
    lna = np.abs(current) ** 2 * noise["input_a2hz"] + np.abs(voltage) ** 2 * noise["voltage_v2hz"]
    kelvin = parameters["corner"]["temp_c"] + 273.15
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    # Rtx's current noise at the transducer node is an EMF of i / (j w Ctx)
    transducer = 4 * BOLTZMANN * kelvin / source["rtx_ohm"] / (omega * source["ctx_f"]) ** 2
    onward = np.abs(lna_to_load(frequency, parameters)) ** 2
    return lna * onward + np.abs(gain(frequency, parameters)) ** 2 * transducer + follower_noise(frequency, parameters)


def emf_noise(frequency, parameters):
    """EMF-referred noise density (V/rtHz)."""
    return np.sqrt(output_noise(frequency, parameters)) / np.abs(gain(frequency, parameters))


def band_noise_rms(parameters, band=BAND_HZ, points=2001):
    """RMS noise at the load over the band, the integral of the density."""
    frequency = np.linspace(band[0], band[1], points)
    return math.sqrt(np.trapezoid(output_noise(frequency, parameters), frequency))


def snr_db(parameters, amplitude=1e-3):
    """Peak of an echo of this EMF amplitude at the load over the rms noise in the band."""
    return 20 * math.log10(abs(complex(gain(CARRIER_HZ, parameters))) * amplitude / band_noise_rms(parameters))


# Large signal

def limit(swing, output_range):
    """The LNA output's swing from rest, soft-limited at the levels the overload run reached."""
    swing = np.asarray(swing, dtype=float)
    level = np.where(swing >= 0, output_range["high_v"], output_range["low_v"])
    sharpness = output_range["sharpness"]
    return swing / (1 + np.abs(swing / level) ** sharpness) ** (1 / sharpness)


def filtered(signal, step, response):
    """A sampled waveform through a linear response given as a function of frequency.

    The record is zero-padded to twice its length, so the response's tail does not wrap
    round onto its start.
    """
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1 or signal.size < 2 or not np.all(np.isfinite(signal)):
        raise ModelError("a waveform must be a finite 1-D record of two or more samples")
    if not step > 0:
        raise ModelError(f"time step {step!r} is not positive")
    size = 2 * signal.size
    frequency = np.fft.rfftfreq(size, step)
    return np.fft.irfft(np.fft.rfft(signal, size) * response(frequency), size)[:signal.size]


def pulse_offset(time, pulses, parameters):
    """The LNA output's excursion after each pulse, from (start, polarity) pairs.

    After the clamps let go the offset decays from its level 600 ns after the pulse with
    the recovery constant. Before that the same exponential runs far beyond the output
    range, which the limiter then holds, as the LNA output is held during the pulse.
    """
    time = np.asarray(time, dtype=float)
    offset = np.zeros_like(time)
    for start, polarity in pulses:
        if polarity not in POLARITIES:
            raise ModelError(f"pulse polarity {polarity!r} is not +1 or -1")
        pulse = parameters[POLARITIES[polarity]]
        after = time >= start
        offset[after] += pulse["offset_600ns_v"] * np.exp(-(time[after] - start - 600e-9) / pulse["recovery_s"])
    return offset


def respond(emf, step, parameters, pulses=(), limited=True):
    """(LNA output swing, load voltage) for an EMF record sampled every step seconds."""
    linear = filtered(emf, step, lambda frequency: emf_to_lna(frequency, parameters))
    time = step * np.arange(len(linear))
    swing = linear + pulse_offset(time, pulses, parameters)
    if limited:
        swing = limit(swing, parameters["range"])
    return swing, filtered(swing, step, lambda frequency: lna_to_load(frequency, parameters))
