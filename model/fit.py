"""Model parameters fitted from block simulations."""

import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, nnls

from . import chain
from .chain import ModelError

sys.path.append(str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

FIT_BAND_HZ = (5e6, 200e6)
RECOVERY_FROM = 400e-9
PULSE_WINDOW = 600e-9


# Inputs

def _frequency(frequency):
    frequency = np.asarray(frequency)
    if np.iscomplexobj(frequency):
        frequency = frequency.real
    if frequency.ndim != 1 or frequency.size < 2 or not np.all(np.isfinite(frequency)):
        raise ModelError("frequency must be a finite 1-D sweep")
    if np.any(np.diff(frequency) <= 0):
        raise ModelError("frequency must rise")
    return frequency.astype(float)


def _response(values, frequency, label, kind=complex):
    try:
        values = np.asarray(values, dtype=kind)
    except (TypeError, ValueError):
        raise ModelError(f"{label}: not numeric") from None
    if values.shape != frequency.shape:
        raise ModelError(f"{label}: {values.size} points against {frequency.size} frequencies")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{label}: contains NaN or inf")
    if np.any(values == 0):
        raise ModelError(f"{label}: zero response")
    return values


def _band(frequency, band=FIT_BAND_HZ, least=8):
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < least:
        raise ModelError(f"the sweep holds {inside.sum()} points in {band[0]:.3g}..{band[1]:.3g} Hz, need {least}")
    return inside


def _solved(result, label, misfit=0.05):
    """A least-squares result whose residuals, relative or in radians, stay under misfit rms."""
    if not result.success or not np.all(np.isfinite(result.x)):
        raise ModelError(f"{label}: the fit did not converge ({result.message})")
    spread = float(np.sqrt(np.mean(result.fun ** 2)))
    if not spread <= misfit:
        raise ModelError(f"{label}: the fit misses the simulation by {spread:.3g} rms")
    return result


def _waveform(time, signal, label):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 10:
        raise ModelError(f"{label}: time and signal must be matching 1-D records")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ModelError(f"{label}: contains NaN or inf")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ModelError(f"{label}: time must rise")
    return time, signal


# Transducer network

def source(frequency, short_current, admittance, values):
    """The pulser pair's capacitance from the network's current into a shorted pad and its
    admittance there, with the passives as the bench surroundings give them."""
    frequency = _frequency(frequency)
    short_current = _response(short_current, frequency, "short-circuit current")
    admittance = _response(admittance, frequency, "source admittance")
    inside = _band(frequency)
    s = 2j * math.pi * frequency[inside]
    group = {"ctx_f": values["ctx_f"], "rtx_ohm": values["rtx_ohm"], "chv_f": values["chv_f"],
             "kappa": values["kappa"], "cdiode_f": 1e-12}

    def residual(logarithm):
        trial = dict(group, cdiode_f=math.exp(logarithm[0]))
        cs, csrc = chain.source_capacitances(trial)
        current = s * cs * chain.high_pass(frequency[inside], chain.transducer_corner_hz(trial))
        return np.concatenate([np.log(current / short_current[inside]).view(float),
                               np.log(s * csrc / admittance[inside]).view(float)])

    result = _solved(least_squares(residual, [math.log(1e-12)]), "pulser pair")
    group["cdiode_f"] = math.exp(result.x[0])
    return group


# Charge amplifier

CORE_KEYS = ("a0", "open_loop_hz", "cin_f", "rf_ohm", "cf_f")


def core(frequency, node_in, node_out, cs, shunt):
    """The charge amplifier from its input and output per volt of a source that drives the
    input through cs, with shunt from the input to ground."""
    frequency = _frequency(frequency)
    node_in = _response(node_in, frequency, "input node")
    node_out = _response(node_out, frequency, "LNA output")
    inside = _band(frequency)
    csrc = cs + shunt
    s = 2j * math.pi * frequency

    # Start from the Miller view of the input, Yin = s Cin + Yf (1 + A), which is linear
    # in Cin, 1/Rf and Cf once A is read off the two nodes.
    open_loop = -node_out / node_in
    admittance = s * cs * (1 - node_in) / node_in - s * shunt
    columns = np.column_stack([s, 1 + open_loop, s * (1 + open_loop)])[inside]
    stacked = np.vstack([columns.real, columns.imag])
    scale = np.abs(stacked).max(axis=0)
    target = np.concatenate([admittance[inside].real, admittance[inside].imag])
    cin, conductance, cf = np.linalg.lstsq(stacked / scale, target, rcond=None)[0] / scale
    a0 = float(np.abs(open_loop[inside][0]))
    start = [a0, 2 * frequency[inside][-1], abs(cin), 1 / abs(conductance), abs(cf)]

    def residual(logarithm):
        trial = dict(zip(CORE_KEYS, np.exp(logarithm)))
        return np.concatenate([
            np.log(chain.lna_gain(frequency[inside], trial, cs, csrc) / node_out[inside]).view(float),
            np.log(chain.lna_input(frequency[inside], trial, cs, csrc) / node_in[inside]).view(float)])

    result = _solved(least_squares(residual, np.log(start), x_scale="jac"), "charge amplifier")
    return dict(zip(CORE_KEYS, (float(value) for value in np.exp(result.x))))


def densities(frequency, density, terms, label):
    """Non-negative white densities whose sum through the given transfers (|H|^2 each)
    matches a .noise output spectrum, weighted by the spectrum itself."""
    frequency = _frequency(frequency)
    density = _response(density, frequency, label, float)
    if np.any(density < 0):
        raise ModelError(f"{label}: negative density")
    inside = _band(frequency)
    power = density[inside] ** 2
    matrix = np.column_stack([term[inside] for term in terms]) / power[:, None]
    found, _ = nnls(matrix, np.ones(inside.sum()))
    spread = np.abs(matrix @ found - 1)
    if not np.all(np.isfinite(found)) or spread.max() > 0.1:
        raise ModelError(f"{label}: white densities miss the spectrum by {spread.max():.0%}")
    return [float(value) for value in found]


def core_noise(frequency, density, core_group, cs, shunt):
    """(input current, gate voltage) densities of the LNA from its output noise."""
    frequency = _frequency(frequency)
    current, voltage = chain.lna_noise_terms(frequency, core_group, cs, cs + shunt)
    return densities(frequency, density, [np.abs(current) ** 2, np.abs(voltage) ** 2], "LNA noise")


# Follower

def follower(frequency, node_in, node_load, out_per_ampere, load):
    """Follower gain, coupling corner and source resistance.

    out_per_ampere is the output voltage for a test current into the output with the load
    in place, so the load is taken off it before the source resistance is read.
    """
    frequency = _frequency(frequency)
    node_in = _response(node_in, frequency, "follower input")
    node_load = _response(node_load, frequency, "load")
    out_per_ampere = _response(out_per_ampere, frequency, "output impedance")
    inside = _band(frequency)
    s = 2j * math.pi * frequency
    external = load["rload_ohm"] + 1 / (s * load["cblock_f"])
    source = 1 / (1 / out_per_ampere - 1 / external)
    rout = float(np.mean(source[inside].real))
    if not rout > 0:
        raise ModelError(f"follower source resistance {rout:.3g} ohm is not positive")
    measured = node_load / node_in

    def residual(logarithm):
        trial = {"gain": math.exp(logarithm[0]), "coupling_hz": math.exp(logarithm[1]), "rout_ohm": rout}
        model = chain.follower_gain(frequency[inside], trial) * chain.termination(frequency[inside], trial, load)
        return np.log(model / measured[inside]).view(float)

    start = [math.log(abs(measured[inside][-1]) * 2), math.log(frequency[inside][0])]
    result = _solved(least_squares(residual, start), "follower")
    return {"gain": math.exp(result.x[0]), "coupling_hz": math.exp(result.x[1]), "rout_ohm": rout}


def follower_noise(frequency, density, follower_group):
    """(white, gate) densities at the load, the gate part falling past the coupling corner."""
    frequency = _frequency(frequency)
    gate = np.abs(chain.low_pass(frequency, follower_group["coupling_hz"])) ** 2
    return densities(frequency, density, [np.ones_like(frequency), gate], "follower noise")


# Pulse

def exponential(time, signal):
    """(level at time[0], time constant) of a decaying exponential toward zero."""
    time, signal = _waveform(time, signal, "recovery")
    if np.any(signal == 0) or np.any(np.sign(signal) != np.sign(signal[0])):
        raise ModelError("recovery: the offset crosses zero, so it is not one exponential")
    magnitude = np.abs(signal)
    slope, intercept = np.polyfit(time - time[0], np.log(magnitude), 1)
    if not slope < 0:
        raise ModelError("recovery: the offset does not decay")

    def residual(values):
        return values[0] * np.exp(-(time - time[0]) / values[1]) - magnitude

    result = _solved(least_squares(residual, [math.exp(intercept), -1 / slope], x_scale="jac"), "recovery", math.inf)
    level, constant = result.x
    spread = np.sqrt(np.mean(result.fun ** 2)) / level
    if not (level > 0 and constant > 0) or spread > 0.05:
        raise ModelError(f"recovery: not one exponential (rms misfit {spread:.1%} of its level)")
    return float(np.sign(signal[0]) * level), float(constant)


def pulse(time, node_in, node_out, start):
    """Input extremes while the pulse lasts, and the LNA output's recovery after it."""
    time, node_in = _waveform(time, node_in, "pulse input")
    _, node_out = _waveform(time, node_out, "pulse LNA output")
    if not (time[0] < start and time[-1] >= start + PULSE_WINDOW + 200e-9):
        raise ModelError(f"pulse: the record {time[0]:.3g}..{time[-1]:.3g} s does not span the pulse "
                         f"at {start:.3g} s")
    # The pulse takes the input within a step of its start, so rest is read just before it
    rest = float(node_out[time < start][-1])
    during = (time >= start) & (time <= start + PULSE_WINDOW)
    after = time >= start + RECOVERY_FROM
    level, constant = exponential(time[after], node_out[after] - rest)
    offset = level * math.exp(-(PULSE_WINDOW - RECOVERY_FROM) / constant)
    return {"in_min_v": float(node_in[during].min()), "in_max_v": float(node_in[during].max()),
            "offset_600ns_v": offset, "recovery_s": constant}


def output_range(time, emf, node_out, rest, parameters, cycles=2):
    """Levels and sharpness of the LNA output's limit, from a large tone burst.

    Only the burst's rise is read: on its fall the output also carries a drift that the
    burst has pumped up (a few tenths of a volt at fs), which a limit without memory cannot
    follow. For each sharpness the levels are those that take the linear response's peaks
    to the output's own extremes, and the sharpness is fitted so that the limited response
    gives the simulated 40 MHz amplitude, window by window, up to the output's range,
    because that amplitude is what every echo reading takes.
    """
    time, emf = _waveform(time, emf, "overload EMF")
    _, node_out = _waveform(time, node_out, "overload LNA output")
    step = 1 / (chain.CARRIER_HZ * measure.POINTS_PER_CYCLE)
    grid = np.arange(time[0], time[-1], step)
    linear = chain.filtered(np.interp(grid, time, emf), step,
                            lambda frequency: chain.emf_to_lna(frequency, parameters))
    rise = slice(0, int(np.argmax(np.abs(linear))) + 1)
    grid, linear = grid[rise], linear[rise]
    swing = np.interp(grid, time, node_out) - rest
    reached = np.array([swing.max(), -swing.min()])
    driven = np.array([linear.max(), -linear.min()])
    if not (np.all(reached > 0) and np.all(driven >= 2 * reached)):
        raise ModelError("overload: the burst does not drive the LNA output well past its range")

    start = grid[0]
    _, simulated = measure.tone_windows(grid, swing, chain.CARRIER_HZ, start, cycles)
    _, drive = measure.tone_windows(grid, linear, chain.CARRIER_HZ, start, cycles)
    chosen = drive <= reached.max()
    if chosen.sum() < 3:
        raise ModelError("overload: the burst rises through the output's range in under three windows")

    def trial(logarithm):
        sharpness = math.exp(logarithm[0])
        levels = driven / ((driven / reached) ** sharpness - 1) ** (1 / sharpness)
        return {"high_v": float(levels[0]), "low_v": float(levels[1]), "sharpness": sharpness}

    def residual(logarithm):
        limited = chain.limit(linear, trial(logarithm))
        return (measure.tone_windows(grid, limited, chain.CARRIER_HZ, start, cycles)[1] - simulated)[chosen]

    result = _solved(least_squares(residual, [math.log(2.0)], bounds=([math.log(0.5)], [math.log(30)])),
                     "overload", 0.1 * reached.min())
    return trial(result.x)
