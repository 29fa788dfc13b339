"""Clamp capacitance per ampere (alpha) and the limiter sizing relation.

The relation C_LIM = gamma * C_HV / 2 with gamma = alpha * (dVp/dt)max is
equation (1) of Section III.B of "A 100-V Withstanding Analog-Front-End for
High-Resolution Intravascular Ultrasound Imaging" (Chen, Fleischman, Majerus).
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sizing import spice

CORNER = "ss"
OVERDRIVE = 0.5
FINGERS = 10
FINGER_WIDTH = 4.0
AC_SWEEP = (5, 1e6, 100e6)
SIGNAL_FREQUENCY = 40e6
CAPACITIVE_TOLERANCE = 0.02

PULSE_FREQUENCY = 40e6
PULSE_VPP = 100.0
C_HV = 3.45e-12
AGREEMENT = 0.05


@dataclass(frozen=True)
class Clamp:
    device: str
    length: float


# The limiter's clamps: standard-Vth, because the low-Vth ones leak into the input when hot
CLAMPS = {
    "n": Clamp("nfet_01v8", 0.15),
    "p": Clamp("pfet_01v8", 0.15),
}


class SizingError(RuntimeError):
    pass


def pulser_slope(frequency, vpp):
    """(dVp/dt)max of the relation, in V/s.

    This is twice the sine's own largest slope, and the relation's C_HV / 2 makes up for it.
    """
    return 2 * math.pi * frequency * vpp


def peak_current(c_hv, frequency, vpp):
    """Peak current of the coupling capacitor under the sine, in A."""
    return c_hv * 2 * math.pi * frequency * (vpp / 2)


def off_capacitance(frequency, current_imag, at=SIGNAL_FREQUENCY):
    """Capacitance seen by a unit AC source from the imaginary part of its own current.

    The sweep must look like one capacitor, and the point nearest `at` is returned.
    """
    frequency = np.asarray(frequency, dtype=float)
    current_imag = np.asarray(current_imag, dtype=float)
    if frequency.shape != current_imag.shape or frequency.size == 0 or np.any(frequency <= 0):
        raise ValueError("frequencies must be positive and match the currents")

    # ngspice counts a source's current into its positive terminal, so a capacitive load reads negative
    capacitance = -current_imag / (2 * math.pi * frequency)
    if np.any(capacitance <= 0):
        raise ValueError("capacitance is not positive: check the current's sign")
    spread = np.max(capacitance) / np.min(capacitance) - 1
    if spread > CAPACITIVE_TOLERANCE:
        raise ValueError(f"admittance not capacitive: {spread:.1%} change across frequency")
    return float(capacitance[np.argmin(np.abs(frequency - at))])


def alpha(capacitance, on_current):
    """Off-state capacitance per ampere of clamp current, in F/A."""
    if capacitance <= 0 or on_current <= 0:
        raise ValueError("capacitance and on current must be positive")
    return capacitance / on_current


def even_fingers(width):
    """Fingers of FINGER_WIDTH for a width, rounded up to an even count so that drains are shared."""
    count = math.ceil(width / FINGER_WIDTH)
    return count + count % 2


def limiter_sizing(alpha_n, alpha_p, on_n, on_p, slope, c_hv, peak):
    """Clamp sizes for the peak current, with the relation checked against alpha * peak.

    alpha_n and alpha_p are in F/A, on_n and on_p the on currents per um. The
    pair's alpha is the sum, because both clamps hang on the input and each must
    carry the full peak of its own polarity.
    """
    pair = alpha_n + alpha_p
    gamma = pair * slope
    c_lim = gamma * c_hv / 2
    c_lim_peak = pair * peak
    mismatch = c_lim / c_lim_peak - 1
    width_n = peak / on_n
    width_p = peak / on_p
    if not (width_n > 0 and width_p > 0):
        raise ValueError("on currents must be positive")
    return {
        "alpha_n": alpha_n,
        "alpha_p": alpha_p,
        "alpha": pair,
        "slope": slope,
        "gamma": gamma,
        "c_lim": c_lim,
        "c_lim_peak": c_lim_peak,
        "mismatch": mismatch,
        "peak": peak,
        "width_n": width_n,
        "width_p": width_p,
        "fingers_n": even_fingers(width_n),
        "fingers_p": even_fingers(width_p),
        "c_off_n": alpha_n * peak,
        "c_off_p": alpha_p * peak,
    }


def check_relation(result, tolerance=AGREEMENT):
    if not abs(result["mismatch"]) <= tolerance:
        raise SizingError(
            f"C_LIM from gamma * C_HV / 2 is {result['c_lim'] * 1e12:.3f} pF but alpha * peak is "
            f"{result['c_lim_peak'] * 1e12:.3f} pF ({result['mismatch']:+.1%}): the slope must be 2 pi f Vpp"
        )


def deck(corner):
    vdd = corner.vdd
    width = FINGERS * FINGER_WIDTH
    n = spice.DEVICES[CLAMPS["n"].device]
    p = spice.DEVICES[CLAMPS["p"].device]
    n_length = CLAMPS["n"].length
    p_length = CLAMPS["p"].length
    lines = [
        spice.header(f"clamp on current and off capacitance, {corner.name}", corner),
        f"vsupply vdd 0 {vdd:g}",
        "",
        "* on, drain beyond the rail",
        f"vonn drain_on_n 0 {vdd + OVERDRIVE:g}",
        spice.mos("on_n", "drain_on_n", "vdd", "0", "0", n, width, n_length, FINGERS),
        f"vonp drain_on_p 0 {-OVERDRIVE:g}",
        spice.mos("on_p", "drain_on_p", "0", "vdd", "vdd", p, width, p_length, FINGERS),
        "",
        "* off, drain at the input's idle level",
        f"voffn drain_off_n 0 dc {vdd / 2:g} ac 1",
        spice.mos("off_n", "drain_off_n", "0", "0", "0", n, width, n_length, FINGERS),
        f"voffp drain_off_p 0 dc {vdd / 2:g} ac 1",
        spice.mos("off_p", "drain_off_p", "vdd", "vdd", "vdd", p, width, p_length, FINGERS),
        "",
        ".control",
        "op",
        "let on_n = -i(vonn)",
        "let on_p = i(vonp)",
        "print on_n on_p > alpha_op.txt",
        "ac dec {:d} {:g} {:g}".format(*AC_SWEEP),
        "let off_n = imag(i(voffn))",
        "let off_p = imag(i(voffp))",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata alpha_ac.txt off_n off_p",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_op(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("on_n", "on_p"):
            values[parts[0].strip()] = float(parts[1])
    if set(values) != {"on_n", "on_p"}:
        raise ValueError(f"{path}: on currents missing")
    return values


def measure(work):
    folder = Path(work) / "alpha"
    width = FINGERS * FINGER_WIDTH
    on = read_op(folder / "alpha_op.txt")
    data = spice.read_wrdata(folder / "alpha_ac.txt", 2)
    if len(data) < 3:
        raise ValueError(f"{folder}: AC sweep has {len(data)} points")
    frequency = np.real(data[:, 0])
    result = {}
    for index, name in enumerate(("n", "p")):
        on_current = on[f"on_{name}"] / width
        capacitance = off_capacitance(frequency, data[:, 1 + index]) / width
        result[name] = {
            "on": on_current,
            "capacitance": capacitance,
            "alpha": alpha(capacitance, on_current),
        }
    return result


ROWS = (
    ("on_current_n", "on", "n", 1e6, "uA/um"),
    ("on_current_p", "on", "p", 1e6, "uA/um"),
    ("off_capacitance_n", "capacitance", "n", 1e15, "fF/um"),
    ("off_capacitance_p", "capacitance", "p", 1e15, "fF/um"),
)

SIZING_ROWS = (
    ("alpha_n", 1e12, "pF/A"),
    ("alpha_p", 1e12, "pF/A"),
    ("alpha", 1e12, "pF/A"),
    ("slope", 1e-9, "V/ns"),
    ("gamma", 1, ""),
    ("c_lim", 1e12, "pF"),
    ("c_lim_peak", 1e12, "pF"),
    ("mismatch", 100, "%"),
    ("peak", 1e3, "mA"),
    ("width_n", 1, "um"),
    ("width_p", 1, "um"),
    ("fingers_n", 1, ""),
    ("fingers_p", 1, ""),
    ("c_off_n", 1e12, "pF"),
    ("c_off_p", 1e12, "pF"),
)


def report(measured, sizing):
    lines = []
    for name, key, side, scale, unit in ROWS:
        lines.append((name, measured[side][key] * scale, unit))
    for name, scale, unit in SIZING_ROWS:
        lines.append((name, sizing[name] * scale, unit))
    return lines


def write_table(path, corner, lines):
    n, p = CLAMPS["n"], CLAMPS["p"]
    caption = (f"sizing/alpha.py: {n.device} L {n.length:g} um and {p.device} L {p.length:g} um, "
               f"{FINGERS} fingers of {FINGER_WIDTH:g} um with shared drains, at {corner.name}, "
               f"{corner.vdd:.2f} V, {corner.temp:g} C")
    spice.write_csv(path, caption, ("quantity", "value", "unit"), ((name, f"{value:.4g}", unit) for name, value, unit in lines))


def build(work, out):
    corner = spice.CORNERS[CORNER]
    folder = spice.fresh_folder(Path(work) / "alpha")
    path = folder / "alpha.sp"
    path.write_text(deck(corner))

    def finish():
        measured = measure(work)
        sizing = limiter_sizing(
            measured["n"]["alpha"],
            measured["p"]["alpha"],
            measured["n"]["on"],
            measured["p"]["on"],
            pulser_slope(PULSE_FREQUENCY, PULSE_VPP),
            C_HV,
            peak_current(C_HV, PULSE_FREQUENCY, PULSE_VPP),
        )
        lines = report(measured, sizing)
        table = Path(out) / "alpha.csv"
        write_table(table, corner, lines)
        for name, value, unit in lines:
            print(f"{name:20s} {value:10.4g} {unit}")
        check_relation(sizing)
        return [table]

    return [path], finish
