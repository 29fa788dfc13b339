"""Measurements on ngspice wrdata tables for the EtaClampFrontend benches."""

import math
import re
from pathlib import Path

import numpy as np

POINTS_PER_CYCLE = 128


class MeasureError(ValueError):
    pass


# Tables

def read_table(path):
    """Read a wrdata file written after `set wr_singlescale` and `set wr_vecnames`.

    The first line holds the column names and every later line one row of numbers.
    ngspice writes a complex vector as two adjacent columns of the same name (real,
    then imaginary), and these come back as one complex array. Any other repeated
    name is an error.
    """
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = lines[0]
    if all(_is_number(word) for word in header):
        raise MeasureError(f"{path}: no column names on the first line (wr_vecnames unset?)")
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} cells, header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric cell in {' '.join(words)!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        bad = np.argwhere(~np.isfinite(data))[0]
        raise MeasureError(f"{path}:{bad[0] + 2}: {header[bad[1]]} is not finite")

    table = {}
    index = 0
    while index < len(header):
        name = header[index]
        if name.lower() in (key.lower() for key in table):
            raise MeasureError(f"{path}: column {name} appears more than once")
        if index + 1 < len(header) and header[index + 1] == name:
            table[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            table[name] = data[:, index]
            index += 1
    return table


def column(table, name):
    """Column `name` of a table from read_table, matched without regard to case."""
    matches = [key for key in table if key.lower() == name.lower()]
    if not matches:
        raise MeasureError(f"column {name} missing (have {', '.join(table)})")
    return table[matches[0]]


def read_values(path, names):
    """The numbers printed as `name = value` in a log, for each of `names`.

    Only the first word after the equals sign is read, as ngspice's measure lines
    carry more after it. A name that is missing, or whose value is not a finite
    number, or that is printed twice with different values, is an error.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S*)", text)
        if not found:
            raise MeasureError(f"{path}: no line {name} = ...")
        numbers = set()
        for word in found:
            try:
                number = float(word)
            except ValueError:
                raise MeasureError(f"{path}: {name} = {word!r} is not a number") from None
            if not math.isfinite(number):
                raise MeasureError(f"{path}: {name} = {word} is not finite")
            numbers.add(number)
        if len(numbers) > 1:
            raise MeasureError(f"{path}: {name} printed with different values {sorted(numbers)}")
        values[name] = numbers.pop()
    return values


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# Input checks

def _vector(values, label, dtype=float):
    if dtype is float and np.iscomplexobj(values):
        raise MeasureError(f"{label}: complex where real values are expected")
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError):
        raise MeasureError(f"{label}: not numeric") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{label}: expected a non-empty 1-D array")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{label}: contains NaN or inf")
    return array


def _waveform(time, signal):
    time = _vector(time, "time")
    signal = _vector(signal, "signal")
    if time.size != signal.size:
        raise MeasureError(f"time has {time.size} points, signal {signal.size}")
    if time.size < 2 or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasureError("time must increase")
    return time, signal


def _positive(value, label):
    if not (np.isfinite(value) and value > 0):
        raise MeasureError(f"{label} must be positive, got {value}")
    return float(value)


# Transient

def resample(time, signal, grid):
    """Linear interpolation of a transient onto `grid`, which must lie within the data."""
    time, signal = _waveform(time, signal)
    grid = _vector(grid, "grid")
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasureError(f"grid {grid[0]:.4g}..{grid[-1]:.4g} s outside data {time[0]:.4g}..{time[-1]:.4g} s")
    return np.interp(grid, time, signal)


def _iq(time, signal, frequency):
    # Hann window, zero at both ends of the grid
    count = time.size
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / (count - 1))
    phasor = np.exp(-2j * np.pi * frequency * time)
    return 2 * np.sum(window * signal * phasor) / np.sum(window)


def tone(time, signal, frequency, start, stop):
    """Complex peak amplitude of the tone at `frequency` over [start, stop].

    The transient is resampled linearly onto a uniform grid of 128 points a cycle and
    correlated with cos and sin under a Hann window. For A cos(2 pi f t + phi) the
    result is A exp(j phi), with the phase referred to t = 0. The window must hold at
    least two cycles. Over whole cycles the result is good to about 1e-3 of A, the
    limit being the linear resampling of the transient.
    """
    time, signal = _waveform(time, signal)
    frequency = _positive(frequency, "frequency")
    cycles = (stop - start) * frequency
    if not cycles >= 2 - 1e-9:
        raise MeasureError(f"window {start:.4g}..{stop:.4g} s holds {cycles:.3g} cycles, need 2")
    slack = 1e-9 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start:.4g}..{stop:.4g} s outside data {time[0]:.4g}..{time[-1]:.4g} s")
    start, stop = max(start, time[0]), min(stop, time[-1])

    intervals = int(math.ceil(cycles * POINTS_PER_CYCLE - 1e-6))
    grid = np.linspace(start, stop, intervals + 1)
    return complex(_iq(grid, np.interp(grid, time, signal), frequency))


def half_difference(plus, minus):
    """(plus - minus) / 2 of two runs on the same time grid.

    The runs differ only in the sign of the echo or tone, so the baseline cancels.
    Runs from ngspice with different time steps must first be put on one grid with
    resample().
    """
    kind = complex if np.iscomplexobj(plus) or np.iscomplexobj(minus) else float
    plus = _vector(plus, "plus", kind)
    minus = _vector(minus, "minus", kind)
    if plus.size != minus.size:
        raise MeasureError(f"plus has {plus.size} points, minus {minus.size}")
    return (plus - minus) / 2


def tone_windows(time, signal, frequency, start, cycles=2):
    """Peak amplitude of the tone in each Hann window of `cycles` cycles after `start`.

    The windows slide from `start` to the end of the data in quarter-cycle steps.
    Returns the window centres, as seconds after `start`, and the amplitudes.
    """
    time, signal = _waveform(time, signal)
    frequency = _positive(frequency, "frequency")
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles must be a whole number of at least 1, got {cycles}")
    if start < time[0] or start >= time[-1]:
        raise MeasureError(f"start {start:.4g} s outside data {time[0]:.4g}..{time[-1]:.4g} s")

    # Uniform grid with a whole number of points a quarter cycle
    step = 1 / (frequency * POINTS_PER_CYCLE)
    quarter = POINTS_PER_CYCLE // 4
    width = int(cycles) * POINTS_PER_CYCLE
    count = int(math.floor((time[-1] - start) / step * (1 + 1e-12))) + 1
    windows = (count - 1 - width) // quarter + 1 if count > width else 0
    if windows < 2:
        raise MeasureError(f"data end {(time[-1] - start) * 1e9:.4g} ns after start, too short for two windows")
    grid = start + step * np.arange(count)
    grid[-1] = min(grid[-1], time[-1])
    samples = np.interp(grid, time, signal)

    amplitude = np.array([
        abs(_iq(grid[k * quarter:k * quarter + width + 1], samples[k * quarter:k * quarter + width + 1], frequency))
        for k in range(windows)
    ])
    centres = (np.arange(windows) * quarter + width / 2) * step
    return centres, amplitude


def _first_settled(amplitude, final, tolerance_db):
    with np.errstate(divide="ignore"):
        departure = np.abs(20 * np.log10(amplitude / final))
    outside = np.nonzero(departure > tolerance_db)[0]
    return outside[-1] + 1 if outside.size else 0


def settle_time(time, signal, frequency, start, tolerance_db=1.0, cycles=2):
    """Seconds after `start` until the tone stays within `tolerance_db` of its final amplitude.

    A Hann window of `cycles` cycles slides from `start` to the end of the data in
    quarter-cycle steps, and the last window gives the final amplitude. The result is
    the centre of the first window from which every later window stays within the
    tolerance, less `start`.
    """
    tolerance_db = _positive(tolerance_db, "tolerance_db")
    centres, amplitude = tone_windows(time, signal, frequency, start, cycles)
    final = amplitude[-1]
    if final <= 0 or final < 1e-12 * np.max(np.abs(np.asarray(signal, dtype=float))):
        raise MeasureError("final amplitude is zero")
    return float(centres[_first_settled(amplitude, final, tolerance_db)])


def settle_time_to(time, signal, frequency, start, final, tolerance_db=1.0, cycles=2):
    """Seconds after `start` until the tone stays within `tolerance_db` of `final`.

    `final` is the settled peak amplitude, found apart from this record (the wake
    bench takes it from the `.ac` gain), so a tone that is still drifting at the end
    of the data is read against where it is going, not where it stopped. The windows
    are those of settle_time. A tone still outside the tolerance in the last window
    has not settled within the data, and the result is then infinite.
    """
    try:
        final = float(final)
    except (TypeError, ValueError):
        raise MeasureError(f"final amplitude must be a number, got {final!r}") from None
    final = _positive(final, "final amplitude")
    tolerance_db = _positive(tolerance_db, "tolerance_db")
    centres, amplitude = tone_windows(time, signal, frequency, start, cycles)
    first = _first_settled(amplitude, final, tolerance_db)
    return float(centres[first]) if first < len(centres) else math.inf


# Small signal

def gain_db(magnitude):
    """20 log10 |magnitude| for a scalar or an array, real or complex."""
    array = np.asarray(magnitude)
    values = _vector(np.atleast_1d(array), "magnitude", complex)
    if np.any(values == 0):
        raise MeasureError("magnitude is zero")
    result = 20 * np.log10(np.abs(values))
    return float(result[0]) if array.ndim == 0 else result


def flatness_db(frequency, magnitude_db, reference, low, high):
    """Largest |departure| in dB from the value at `reference` over [low, high].

    Values between points are interpolated in log frequency, and the band edges
    count even where they fall between points.
    """
    frequency = _vector(frequency, "frequency")
    magnitude_db = _vector(magnitude_db, "magnitude_db")
    if frequency.size != magnitude_db.size:
        raise MeasureError(f"frequency has {frequency.size} points, magnitude {magnitude_db.size}")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and increasing")
    if not low < high:
        raise MeasureError(f"band {low:.4g}..{high:.4g} Hz is empty")
    for label, value in (("reference", reference), ("low", low), ("high", high)):
        if not frequency[0] <= value <= frequency[-1]:
            raise MeasureError(f"{label} {value:.4g} Hz outside data {frequency[0]:.4g}..{frequency[-1]:.4g} Hz")

    log_frequency = np.log(frequency)
    level = np.interp(np.log(reference), log_frequency, magnitude_db)
    inside = (frequency > low) & (frequency < high)
    edges = np.interp(np.log([low, high]), log_frequency, magnitude_db)
    band = np.concatenate([edges, magnitude_db[inside]])
    return float(np.max(np.abs(band - level)))


def loop_gain_tian(v1, i1, v2, i2):
    """Return ratio T from the two-run probe of Tian, Visvanathan, Hantgan and Kundert.

    The probe breaks the loop between the driving node `a` and the driven node `x`:

        Vprobe x a dc 0 ac 1    (ac 0 in run 2)
        Iprobe 0 x dc 0 ac 0    (ac 1 in run 2)

    Run 1 has the ac voltage in Vprobe, run 2 the ac current in Iprobe, which ngspice
    pushes into `x`. In each run v is v(x) and i is i(Vprobe), which in ngspice flows
    into the + node `x`, through the source and out at `a`.

    With the loop cut, the circuit seen from `a` and `x` is a two-port j = Y v, with
    currents into the circuit. Solving both runs gives v1 = (y11 + y21)/S,
    i1 = -det(Y)/S, v2 = 1/S and i2 = (y11 + y12)/S, where S = y11 + y12 + y21 + y22.
    Then K = 2 (i1 v2 - v1 i2) + v1 + i2 = (y12 + y21)/S, and

        T = K / (1 - K) = (y12 + y21) / (y11 + y22),

    so 1 + T vanishes exactly where the closed loop has its natural frequencies. For a
    unilateral loop T is y12 / (y11 + y22), the return ratio of its controlled source
    with both sides of the cut loading it. T is positive at low frequency for negative
    feedback, and the phase margin is 180 degrees plus its angle where |T| = 1.
    """
    v1 = _vector(v1, "v1", complex)
    i1 = _vector(i1, "i1", complex)
    v2 = _vector(v2, "v2", complex)
    i2 = _vector(i2, "i2", complex)
    if not v1.size == i1.size == v2.size == i2.size:
        raise MeasureError("probe vectors differ in length")
    factor = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(factor == 1):
        raise MeasureError("probe runs give 1 + T = infinity")
    return factor / (1 - factor)


def phase_margin_deg(frequency, loop_gain):
    """Smallest phase margin over every downward crossing of |T| = 1.

    At each crossing the margin is 180 + angle(T) in degrees, wrapped to (-180, 180],
    with |T| and the phase interpolated in log frequency. Upward crossings are not
    margins and are skipped. Where |T| < 1 at every frequency there is no crossing,
    the loop is stable by magnitude, and the result is 180.0. A sweep where |T| never
    falls below 1 is an error.
    """
    frequency = _vector(frequency, "frequency")
    loop_gain = _vector(loop_gain, "loop_gain", complex)
    if frequency.size != loop_gain.size:
        raise MeasureError(f"frequency has {frequency.size} points, loop gain {loop_gain.size}")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and increasing")
    if np.any(loop_gain == 0):
        raise MeasureError("loop gain is zero")

    magnitude = np.abs(loop_gain)
    if np.all(magnitude < 1):
        return 180.0
    crossings = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if crossings.size == 0:
        raise MeasureError("|T| never falls below 1 in the sweep")

    margins = []
    for k in crossings:
        level = np.log(magnitude[k:k + 2])
        fraction = level[0] / (level[0] - level[1])
        turn = np.angle(loop_gain[k + 1] / loop_gain[k])
        phase = np.degrees(np.angle(loop_gain[k]) + fraction * turn)
        margins.append(_wrap_deg(180 + phase))
    return float(min(margins))


def _wrap_deg(angle):
    wrapped = math.fmod(angle, 360.0)
    if wrapped <= -180:
        wrapped += 360
    elif wrapped > 180:
        wrapped -= 360
    return wrapped


# Runs

def ngspice_failure(returncode, log, folder, tables):
    """Why an ngspice run that should write `tables` in `folder` is void, or "" if it is not."""
    if returncode != 0:
        return f"ngspice exited with {returncode}"
    found = re.search(r"(?im)^.*(\berror|\bfatal\b|\baborted\b|timestep too small|singular matrix).*$", log)
    if found:
        return found[0].strip()
    missing = [table for table in tables if not (Path(folder) / table).is_file() or (Path(folder) / table).stat().st_size == 0]
    if missing:
        return f"no table {', '.join(missing)}"
    return ""


# Figures

def rise_time_after(time, signal, level, start):
    """Time from `start` until `signal` first rises through `level`, by linear interpolation."""
    time, signal = _waveform(time, signal)
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s is outside the record")
    after = time >= start
    above = np.nonzero(after[1:] & (signal[:-1] < level) & (signal[1:] >= level))[0]
    if above.size == 0:
        raise MeasureError(f"the signal never rises through {level:g} after {start:g} s")
    k = above[0]
    crossing = time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])
    return float(crossing - start)


def worst(values, sense):
    """The smallest (sense "min") or largest ("max") of a list of figures."""
    if sense not in ("min", "max"):
        raise MeasureError(f"sense must be 'min' or 'max', got {sense!r}")
    array = _vector(values, "values")
    return float(array.min() if sense == "min" else array.max())


def inverted_pair(time_plus, plus, time_minus, minus, step):
    """Half difference of a run and its inverted twin, on one uniform grid of `step`.

    The two transients come with their own time steps, so both are resampled over
    the span that they share before the baseline is cancelled.
    """
    time_plus, plus = _waveform(time_plus, plus)
    time_minus, minus = _waveform(time_minus, minus)
    step = _positive(step, "step")
    start, stop = max(time_plus[0], time_minus[0]), min(time_plus[-1], time_minus[-1])
    if stop - start < 2 * step:
        raise MeasureError("the two runs share no time span")
    grid = start + step * np.arange(int(math.floor((stop - start) / step)) + 1)
    return grid, half_difference(np.interp(grid, time_plus, plus), np.interp(grid, time_minus, minus))
