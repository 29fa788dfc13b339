"""Largest pulse rate that the drawn clamp current paths carry, against the kit's current ratings."""

import math

import numpy as np

# Average and rms current in mA per um of width at Tj 90 C, and average current in mA per cut,
# as the LAYER entries of the kit's technology LEF for sky130_fd_sc_hd give them. The LEF rates
# no rms current for cuts, and nothing for li or licon.
METAL_RATING = {"met1": (2.8, 6.1), "met2": (2.8, 6.1), "met3": (6.8, 14.9), "met4": (6.8, 14.9)}
CUT_RATING = {"mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48}
SHEET_OHM = {"met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047}


class RatingError(ValueError):
    pass


def wire_capacity_ma(widths):
    """Average and rms current in mA that stacked metals of these widths (um) carry together.

    The current divides between the layers as their conductances do, so the layer that reaches
    its rating first sets the stack's capacity.
    """
    if not widths:
        raise RatingError("a wire needs at least one metal")
    for layer, width in widths.items():
        if layer not in METAL_RATING:
            raise RatingError(f"no current rating for {layer}")
        if not width > 0:
            raise RatingError(f"{layer} is {width} um wide")
    conductance = {layer: width / SHEET_OHM[layer] for layer, width in widths.items()}
    total = sum(conductance.values())
    capacity = []
    for kind in (0, 1):
        capacity.append(min(METAL_RATING[layer][kind] * width * total / conductance[layer]
                            for layer, width in widths.items()))
    return tuple(capacity)


def piece_capacity_ma(piece):
    """Average and rms capacity of one piece of a path, rms None where the kit rates none."""
    parallel = piece.get("parallel", 1)
    if parallel < 1:
        raise RatingError(f"{piece['name']}: {parallel} pieces in parallel")
    if "cut" in piece:
        layer, count = piece["cut"]
        if layer not in CUT_RATING:
            raise RatingError(f"{piece['name']}: no current rating for {layer}")
        if count < 1:
            raise RatingError(f"{piece['name']}: {count} cuts")
        return CUT_RATING[layer] * count * parallel, None
    average, rms = wire_capacity_ma(piece["metals"])
    return average * parallel, rms * parallel


def pulse_integrals(time, current):
    """Charge and integral of the squared current of one pulse record, in C and A^2 s."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise RatingError("the current record needs matching time and current columns")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise RatingError("the current record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise RatingError("the current record's time does not rise")
    magnitude = np.abs(current)
    charge = float(np.sum(np.diff(time) * (magnitude[1:] + magnitude[:-1]) / 2))
    square = float(np.sum(np.diff(time) * (magnitude[1:] ** 2 + magnitude[:-1] ** 2) / 2))
    if not charge > 0:
        raise RatingError("the current record carries no charge")
    return charge, square


def rate_limit_hz(pieces, charge, square):
    """Largest pulse rate for one path, with the piece and the rating that set it.

    Over a period T the average current is charge / T and the rms current is
    sqrt(square / T), so each piece allows capacity / charge and capacity**2 / square.
    """
    if not pieces:
        raise RatingError("a path needs at least one piece")
    best = (math.inf, "", "")
    for piece in pieces:
        average, rms = piece_capacity_ma(piece)
        limits = [(average * 1e-3 / charge, "average")]
        if rms is not None:
            limits.append(((rms * 1e-3) ** 2 / square, "rms"))
        for rate, kind in limits:
            if rate < best[0]:
                best = (rate, piece["name"], kind)
    return best


def poly_peak_ma_per_um(current, width_um):
    """Peak current density of a poly resistor of this total width, in mA per um.

    The kit rates no current over time for res_high_po, and states its model valid up to
    0.5 mA per um, so this is a peak to hold against that bound."""
    if not width_um > 0:
        raise RatingError(f"a resistor {width_um} um wide")
    current = np.asarray(current, dtype=float)
    if current.size == 0 or not np.all(np.isfinite(current)):
        raise RatingError("the current record is empty or not finite")
    return float(np.max(np.abs(current))) * 1e3 / width_um
