"""Long pulse-echo trains and SNR against echo amplitude, on the model alone."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from . import chain
from .chain import ModelError

sys.path.append(str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CYCLE = 1 / chain.CARRIER_HZ
STEP = CYCLE / measure.POINTS_PER_CYCLE
ECHO_CYCLES = 4
FRAME = 12e-6
DELAYS = (0.6e-6, 0.8e-6, 1e-6, 1.5e-6, 2e-6, 3e-6, 5e-6, 7e-6, 10e-6)
AMPLITUDES = tuple(10.0 ** exponent for exponent in np.arange(-5, -0.99, 0.5))
PASSES = 2
SNR_AMPLITUDES = tuple(np.logspace(-5, -1, 41))
SNR_ROW_DB = 18
TONE_RISE, TONE_SETTLE, TONE_READ = 4 * CYCLE, 1e-6, 1e-6


# Trains

def echo(time, start, amplitude):
    """The decks' echo EMF: a Hann burst of four 40 MHz cycles."""
    fraction = (time - start) / (ECHO_CYCLES * CYCLE)
    inside = (fraction > 0) & (fraction < 1)
    shape = 0.5 * (1 - np.cos(2 * np.pi * fraction)) * np.sin(2 * np.pi * chain.CARRIER_HZ * (time - start))
    return np.where(inside, amplitude * shape, 0.0)


def frames():
    """(start, polarity, amplitude) of every frame: each amplitude with each pulse polarity,
    the whole sequence repeated."""
    order = [(polarity, amplitude) for amplitude in AMPLITUDES for polarity in (1, -1)]
    return [(index * FRAME, polarity, amplitude)
            for index, (polarity, amplitude) in enumerate(order * PASSES)]


def amplitude_at(time, signal, start):
    """40 MHz amplitude of one echo at the load, as the pulse bench reads it."""
    stop = start + ECHO_CYCLES * CYCLE
    near = slice(max(int(start / STEP) - 4, 0), int(stop / STEP) + 6)
    return abs(measure.tone(time[near], signal[near], chain.CARRIER_HZ, start, stop))


def train(parameters):
    """Every echo of the train against the same echo with the pulser silent.

    Each run is made twice with the echoes inverted and the half difference is read, as
    the benches do, so the pulse's own tail at the load drops out.
    """
    schedule = frames()
    time = STEP * np.arange(int(round(len(schedule) * FRAME / STEP)))
    emf = np.zeros_like(time)
    span = int(ECHO_CYCLES * CYCLE / STEP) + 2
    for start, _, amplitude in schedule:
        for delay in DELAYS:
            near = slice(int((start + delay) / STEP), int((start + delay) / STEP) + span)
            emf[near] += echo(time[near], start + delay, amplitude)
    pulses = [(start, polarity) for start, polarity, _ in schedule]

    example = chain.respond(emf, STEP, parameters, pulses)[1]
    loads = {
        "pulsed": measure.half_difference(example, chain.respond(-emf, STEP, parameters, pulses)[1]),
        "silent": measure.half_difference(chain.respond(emf, STEP, parameters)[1],
                                          chain.respond(-emf, STEP, parameters)[1]),
        "linear": chain.respond(emf, STEP, parameters, limited=False)[1],
    }

    rows = []
    for index, (start, polarity, amplitude) in enumerate(schedule):
        for delay in DELAYS:
            pulsed, silent, linear = (amplitude_at(time, loads[name], start + delay)
                                      for name in ("pulsed", "silent", "linear"))
            rows.append({"frame": index, "polarity": polarity, "amplitude": amplitude, "delay": delay,
                         "error_db": measure.gain_db(pulsed / silent),
                         "compression_db": measure.gain_db(silent / linear)})
    return rows, time, example


def worst(rows, key, **where):
    """The reading of largest magnitude, with its sign, among the rows that match."""
    chosen = [row[key] for row in rows if all(np.isclose(row[name], value) for name, value in where.items())]
    if not chosen:
        raise ModelError(f"no echoes with {where}")
    return max(chosen, key=abs)


def repeat_spread(rows):
    """Largest change in any echo reading between the passes of the train."""
    per_pass = len(rows) // PASSES
    first = np.array([row["error_db"] for row in rows[:per_pass]])
    return max(float(np.abs(np.array([row["error_db"] for row in rows[index * per_pass:(index + 1) * per_pass]])
                            - first).max()) for index in range(PASSES))


# SNR against amplitude

def tone_peak(parameters, amplitude):
    """40 MHz amplitude at the load for a steady tone of this EMF amplitude."""
    time = STEP * np.arange(int(round((TONE_RISE + TONE_SETTLE + TONE_READ) / STEP)))
    rise = np.clip(time / TONE_RISE, 0, 1)
    emf = amplitude * 0.5 * (1 - np.cos(np.pi * rise)) * np.sin(2 * np.pi * chain.CARRIER_HZ * time)
    load = chain.respond(emf, STEP, parameters)[1]
    return abs(measure.tone(time, load, chain.CARRIER_HZ, time[-1] - TONE_READ, time[-1]))


def snr_sweep(parameters):
    """(amplitudes, SNR in dB, SNR of the linear gain in dB)."""
    noise = chain.band_noise_rms(parameters)
    linear = abs(complex(chain.gain(chain.CARRIER_HZ, parameters)))
    amplitudes = np.array(SNR_AMPLITUDES)
    peaks = np.array([tone_peak(parameters, amplitude) for amplitude in amplitudes])
    return amplitudes, 20 * np.log10(peaks / noise), 20 * np.log10(linear * amplitudes / noise)


def crossing(amplitudes, values, level):
    """The first amplitude at which values reach level, by interpolation in log amplitude,
    or None where the sweep does not cross it."""
    above = np.nonzero(np.asarray(values) >= level)[0]
    if not above.size or above[0] == 0:
        return None
    index = above[0]
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    low, high = np.log10(amplitudes[index - 1]), np.log10(amplitudes[index])
    return float(10 ** (low + fraction * (high - low)))


# Writing

def volts(value):
    for scale, unit in ((1, "V"), (1e-3, "mV"), (1e-6, "uV")):
        if abs(value) >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value / 1e-6:.3g} uV"


def plot_train(path, parameters, time, load, rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    name = parameters["name"]
    figure, (wave, errors) = plt.subplots(2, 1, figsize=(7, 5.2), dpi=72)
    frame = next(row["frame"] for row in rows if np.isclose(row["amplitude"], 1e-3) and row["polarity"] == 1)
    start = frame * FRAME
    inside = (time >= start) & (time < start + FRAME)
    wave.plot((time[inside] - start) * 1e6, load[inside] * 1e3, linewidth=0.6)
    wave.set_ylim(-6, 6)
    wave.set_xlabel("time after the pulse (us)")
    wave.set_ylabel("load (mV)")
    wave.set_title(f"Model, {name} fit: one frame, 1 mV echoes (pulse tail clipped)", fontsize=10)
    first_pass = len(rows) // (PASSES * len(DELAYS))
    for amplitude, color in zip(AMPLITUDES[::2], plt.rcParams["axes.prop_cycle"].by_key()["color"]):
        for polarity, style in ((1, "-"), (-1, "--")):
            chosen = [row for row in rows if np.isclose(row["amplitude"], amplitude) and row["polarity"] == polarity
                      and row["frame"] < first_pass]
            errors.plot([row["delay"] * 1e6 for row in chosen], [row["error_db"] for row in chosen], style,
                        color=color, marker=".", label=volts(amplitude) if polarity == 1 else None)
    errors.set_xscale("log")
    errors.set_xlabel("echo delay after the pulse (us), solid pulse up, dashed down")
    errors.set_ylabel("echo error (dB)")
    errors.legend(fontsize=8, ncol=3)
    errors.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_snr(path, sets, sweeps):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (axes, density) = plt.subplots(2, 1, figsize=(7, 5.6), dpi=72, height_ratios=[3, 2])
    frequency = np.linspace(*chain.BAND_HZ, 221)
    for parameters in sets:
        name = parameters["name"]
        amplitudes, snr, linear = sweeps[name]
        line, = axes.semilogx(amplitudes, snr, label=f"{name} fit")
        axes.semilogx(amplitudes, linear, ":", color=line.get_color(), linewidth=0.8)
        density.plot(frequency / 1e6, chain.emf_noise(frequency, parameters) * 1e9, color=line.get_color())
    axes.axhline(SNR_ROW_DB, color="grey", linewidth=0.8)
    axes.set_xlabel("echo EMF amplitude (V)")
    axes.set_ylabel("SNR, 10 to 120 MHz (dB)")
    axes.set_title("Model: SNR against echo amplitude (dotted: linear gain)", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    density.set_xlabel("frequency (MHz)")
    density.set_ylabel("EMF-referred (nV/rtHz)")
    density.set_ylim(bottom=0)
    density.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def write(parameter_files, out):
    out = Path(out)
    (out / "plots").mkdir(parents=True, exist_ok=True)
    sets = [chain.load(path) for path in parameter_files]
    names = [parameters["name"] for parameters in sets]
    if len(set(names)) != len(names):
        raise ModelError(f"two parameter files fit the same corner ({', '.join(names)})")
    fits = ", ".join(f"{parameters['name']} from `{Path(path).name}`"
                     for parameters, path in zip(sets, parameter_files))

    # trains
    lines = [
        "# Pulse-echo trains on the model",
        "",
        f"Written by `make model-records`. Every figure here comes from the Python model (`model/`), fitted by "
        f"the `model` bench at each corner named ({fits}), with `etaclamp_core` extracted. None is a transistor run.",
        "",
        f"Each train holds {len(frames())} frames of {FRAME * 1e6:g} us. A frame starts with the 100 V pulse, "
        f"up or down, and carries four-cycle Hann echoes {', '.join(f'{delay * 1e6:g}' for delay in DELAYS)} us "
        f"after it, all of one EMF amplitude. The frames step through every amplitude from 10 uV to 100 mV in "
        f"half decades with both polarities, and the sequence is run {PASSES} times over. Each echo is read "
        "as the pulse bench reads it (40 MHz amplitude at the load, inverted echo runs, half difference) and set "
        "against the same echo with the pulser silent. The compression is the silent echo against the "
        "model's small-signal gain.",
        "",
        "In the model the pulse leaves the LNA output offset by the level fitted 600 ns after the pulse, "
        "decaying with the recovery constant, and the LNA output is limited softly at the levels of the "
        "overload run. The limit has no memory. A large burst also pumps the LNA output's level (most at fs), "
        "which the model leaves out, so the compression of the largest echoes is approximate. The echo error "
        "after a pulse comes only from the offset riding into that limit, and the LNA's gain does not move "
        "with its operating point, so for small echoes the `pulse` bench on transistors is the figure to "
        "trust. The input clamp levels are those of the bench's pulse run, because the model holds the "
        "input only as levels.",
        "",
        "| Corner (model) | Input during the pulse, up / down (V) | Recovery constant, up / down (ns) "
        "| 1 mV echo at 600 ns (dB) | Worst echo error at 600 ns (dB) | Worst echo error, 1 us or later (dB) "
        "| Compression at 100 mV (dB) | Change between passes (dB) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    example = None
    for parameters in sets:
        rows, time, load = train(parameters)
        vdd = parameters["corner"]["vdd_v"]
        up, down = parameters["pulse_up"], parameters["pulse_down"]
        later = max((abs(row["error_db"]) for row in rows if row["delay"] >= 1e-6))
        lines.append(
            f"| {parameters['name']} "
            f"| {up['in_min_v']:.2f} to vdd + {up['in_max_v'] - vdd:.2f} / {down['in_min_v']:.2f} to vdd + "
            f"{down['in_max_v'] - vdd:.2f} "
            f"| {up['recovery_s'] * 1e9:.0f} / {down['recovery_s'] * 1e9:.0f} "
            f"| {abs(worst(rows, 'error_db', delay=DELAYS[0], amplitude=1e-3)):.3f} "
            f"| {abs(worst(rows, 'error_db', delay=DELAYS[0])):.3f} | {later:.3f} "
            f"| {worst(rows, 'compression_db', amplitude=AMPLITUDES[-1], delay=DELAYS[-1]):.2f} "
            f"| {repeat_spread(rows):.1e} |")
        if example is None:
            example = (parameters, time, load, rows)

    parameters, time, load, rows = example
    lines += ["", f"Echo error by delay and amplitude, {parameters['name']} fit (model, dB, the worse polarity):",
              "", "| Amplitude | " + " | ".join(f"{delay * 1e6:g} us" for delay in DELAYS) + " |",
              "|---" * (len(DELAYS) + 1) + "|"]
    for amplitude in AMPLITUDES:
        lines.append(f"| {volts(amplitude)} | " + " | ".join(
            f"{worst(rows, 'error_db', amplitude=amplitude, delay=delay):+.3f}" for delay in DELAYS) + " |")
    plot_train(out / "plots" / "model_train.png", parameters, time, load, rows)
    lines += ["", f"![Model pulse-echo train, {parameters['name']} fit](plots/model_train.png)", ""]
    (out / "model_train.md").write_text("\n".join(lines))

    # SNR
    sweeps = {parameters["name"]: snr_sweep(parameters) for parameters in sets}
    lines = [
        "# SNR against echo amplitude on the model",
        "",
        f"Written by `make model-records`. Every figure here comes from the Python model (`model/`), fitted by "
        f"the `model` bench at each corner named ({fits}), with `etaclamp_core` extracted. None is a transistor run.",
        "",
        "The SNR is the SNR of the specification: the echo's peak at the load over the rms noise at the load "
        "from 10 to 120 MHz. The peak is the 40 MHz amplitude of a steady tone of the given EMF amplitude "
        "through the model, limiter included, so for small echoes it is |G(40 MHz)| times the amplitude. The "
        "noise is the model's density, fitted to the blocks' `.noise` runs, integrated over the band.",
        "",
        "| Corner (model) | Gain at 40 MHz (dB) | Noise at the load (uV rms) | EMF-referred noise at 40 MHz "
        "(nV/rtHz) | SNR at 1 mV (dB) | Echo for 18 dB (uV) | 1 dB compression (mV) | SNR at 100 mV (dB) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for parameters in sets:
        amplitudes, snr, linear = sweeps[parameters["name"]]
        detected = crossing(amplitudes, snr, SNR_ROW_DB)
        compression = crossing(amplitudes, linear - snr, 1.0)
        lines.append(
            f"| {parameters['name']} | {chain.gain_db(parameters):.2f} "
            f"| {chain.band_noise_rms(parameters) * 1e6:.1f} "
            f"| {float(chain.emf_noise(chain.CARRIER_HZ, parameters)) * 1e9:.2f} "
            f"| {np.interp(-3, np.log10(amplitudes), snr):.1f} "
            f"| {'outside the sweep' if detected is None else f'{detected * 1e6:.0f}'} "
            f"| {f'over {amplitudes[-1] * 1e3:g}' if compression is None else f'{compression * 1e3:.0f}'} "
            f"| {snr[-1]:.1f} |")
    plot_snr(out / "plots" / "model_snr.png", sets, sweeps)
    lines += ["", "![Model SNR against echo amplitude](plots/model_snr.png)", ""]
    (out / "model_snr.md").write_text("\n".join(lines))

    write_fit(out / "model_fit.md", sets, fits)


def write_fit(path, sets, fits):
    """The fitted model at each corner, as poles, gains and levels."""
    lines = [
        "# The chain model at each corner",
        "",
        "The model in `model/` is the chain's small-signal equations, with every circuit parameter fitted "
        "from block runs that the `model` bench makes at the corner, on the extracted core. From the echo EMF "
        "to the load it reads",
        "",
        "```",
        "G(f)   = HP(f_tx) * LNA(f) * a_f HP(f_c) * Rload / (Rout + Rload) HP(f_block)",
        "LNA(f) = -(Cs / Cf_eff) HP(f_low) LP(f_high),   A(f) = A0 / (1 + j f / f_a)",
        "Cs     = Ctx Chv / (Ctx + Cd + Chv),   Csrc = Chv (Ctx + Cd) / (Ctx + Cd + Chv) + kappa Chv",
        "```",
        "",
        "where HP and LP are single poles, f_tx is Rtx against the transducer node, and f_low and f_high are "
        "the roots of the charge amplifier's loop with A(f), Cin, Rf and Cf. Cf_eff is close to "
        "Cf + (Csrc + Cin + Cf) / A0. The noise is a white current at the input, a white voltage in series "
        "with the LNA's gate, Rtx's thermal current, and the follower's density at the load. Past the "
        "small-signal chain, the LNA output is limited softly at the levels of an overload run, and a pulse "
        "leaves the LNA output offset by a fitted level that decays with the recovery constant.",
        "",
        "| Block run | Parameters |",
        "|---|---|",
        "| The transducer network alone, pad shorted (`.ac`) | pulser pair capacitance `Cd` |",
        "| The core driven through Ctx in series with Chv, follower and bias as its load (`.ac`, `.noise`) "
        "| `A0`, `f_a`, `Cin`, `Rf`, `Cf`, input current and gate voltage noise |",
        "| The follower fed from 1 kohm into the load (`.ac`, output impedance, `.noise`) "
        "| `a_f`, `f_c`, `Rout`, follower noise |",
        "| The core in the chain's surroundings, the monocycle up and down for 1 us, and a 0.5 V tone burst "
        "| input clamp levels, offset at 600 ns, recovery constant, output range |",
        "",
        f"The figures below are the model's, fitted at each corner named ({fits}) and written by "
        "`make model-records`. Only the chain's gain and SNR come from the transistor chain, run by the same "
        "bench at the same corner.",
        "",
        "| Corner | Pair capacitance (pF) | Cs / Csrc (pF) | A0 | Cf_eff (fF) | Low pole (MHz) | High pole (MHz) "
        "| Follower and load at 40 MHz (dB) | Model gain (dB) | Chain gain (dB) | Difference (dB) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for parameters in sets:
        cs, csrc = chain.source_capacitances(parameters["source"])
        cf_eff, low, high = chain.lna_poles(parameters["core"], csrc)
        model = chain.gain_db(parameters)
        transistors = parameters.get("transistors")
        measured = (f"{transistors['gain_db']:.2f} | {abs(model - transistors['gain_db']):.3f}" if transistors
                    else "not recorded | not recorded")
        lines.append(
            f"| {parameters['name']} | {parameters['source']['cdiode_f'] * 1e12:.2f} "
            f"| {cs * 1e12:.3f} / {csrc * 1e12:.3f} | {parameters['core']['a0']:.1f} | {cf_eff * 1e15:.0f} "
            f"| {low / 1e6:.1f} | {high / 1e6:.0f} "
            f"| {20 * math.log10(abs(complex(chain.lna_to_load(chain.CARRIER_HZ, parameters)))):.2f} "
            f"| {model:.2f} | {measured} |")
    lines += [
        "",
        "| Corner | LNA gate noise (nV/rtHz) | Input current noise (pA/rtHz) | Rf alone (pA/rtHz) "
        "| Follower noise at the load, in band (nV/rtHz) | Output range (V) | Recovery, up / down (ns) "
        "| Model SNR (dB) | Chain SNR (dB) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for parameters in sets:
        noise, output_range = parameters["noise"], parameters["range"]
        kelvin = parameters["corner"]["temp_c"] + 273.15
        thermal = math.sqrt(4 * chain.BOLTZMANN * kelvin / parameters["core"]["rf_ohm"])
        follower = math.sqrt(float(np.mean(chain.follower_noise(np.linspace(*chain.BAND_HZ, 111), parameters))))
        transistors = parameters.get("transistors")
        measured = f"{transistors['snr_db']:.2f}" if transistors else "not recorded"
        lines.append(
            f"| {parameters['name']} | {math.sqrt(noise['voltage_v2hz']) * 1e9:.2f} "
            f"| {math.sqrt(noise['input_a2hz']) * 1e12:.2f} | {thermal * 1e12:.2f} | {follower * 1e9:.2f} "
            f"| -{output_range['low_v']:.2f} to +{output_range['high_v']:.2f} "
            f"| {parameters['pulse_up']['recovery_s'] * 1e9:.0f} / {parameters['pulse_down']['recovery_s'] * 1e9:.0f} "
            f"| {chain.snr_db(parameters):.2f} | {measured} |")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.records", description=__doc__)
    parser.add_argument("--params", nargs="+", required=True, help="fitted parameter files (model_CORNER.json)")
    parser.add_argument("--out", default="doc", help="folder of the records, with plots/ below it")
    arguments = parser.parse_args(argv)
    try:
        write(arguments.params, arguments.out)
    except (ModelError, measure.MeasureError) as error:
        raise SystemExit(f"model.records: {error}") from None


if __name__ == "__main__":
    main()
