"""The chain model fitted from block runs at this corner, against the chain's own gain at 40 MHz."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# This script shares its name with the model package, so its own folder must not shadow it.
sys.path[0:1] = [str(ROOT), str(ROOT / "benches")]
import measure  # noqa: E402
from model import chain, fit, spice, surroundings  # noqa: E402

FOLDER = Path(os.environ["SIGNOFF_DIR"])
NETLIST = Path(os.environ["SIGNOFF_NETLIST"])
HEADER = Path(os.environ["SIGNOFF_HEADER"])
CORNER = os.environ["SIGNOFF_CORNER"]
VDD = float(os.environ["SIGNOFF_VDD"])
TEMP = float(os.environ["SIGNOFF_TEMP"])
FIXTURE = ROOT / "tests" / "fixtures" / "fdll914b.lib"
ENVIRONMENT = ROOT / "benches" / "environment.inc"
AC_BODY = ROOT / "benches" / "ac_body.inc"
TOP = ROOT / "spice" / "etaclamp_top.spice"

CARRIER = 40e6
SWEEP = "dec 40 1meg 1g"
PULSE_START, PULSE_STOP = 20e-9, 1.02e-6
BURST_START, BURST_CYCLES, BURST_EMF = 20e-9, 16, 0.5


def log(text):
    print(text, file=sys.stderr, flush=True)


# Netlist and surroundings

def check_extracted(text):
    """The core must come in as its extraction, never as its blocks' schematics."""
    _, body = spice.subcircuit(text, "etaclamp_core")
    blocks = [line for line in body if re.search(r"(?i)\setaclamp_(lna|limiter)\s*$", line)]
    parasitics = [line for line in body if line[0] in "cC"]
    if blocks or not parasitics:
        raise SystemExit("model: etaclamp_core in the netlist is not an extraction (blocks "
                         f"{len(blocks)}, parasitic capacitors {len(parasitics)})")


def top_body():
    """Instances and wire loads of etaclamp_top, on bench nets."""
    ports, body = spice.subcircuit(TOP.read_text(), "etaclamp_top")
    if ports != ["in", "out", "en", "ready", "vdd", "vss"]:
        raise SystemExit(f"model: etaclamp_top ports are {ports}")
    lines = [" ".join("0" if word == "vss" else word for word in line.split())
             for line in body if not line.lstrip().startswith("*")]
    core = [line for line in lines if line.split()[-1] == "etaclamp_core"]
    if len(core) != 1 or core[0].split()[1:3] != ["in", "lna_out"]:
        raise SystemExit("model: etaclamp_top has no etaclamp_core from in to lna_out")
    return lines, core[0]


ENVIRONMENT_TEXT = surroundings.bench_text()
ENVIRONMENT_LINES = spice.elements(ENVIRONMENT_TEXT)
VALUES = surroundings.read(ENVIRONMENT_TEXT, AC_BODY.read_text())
BLOCKS, CORE_LINE = top_body()
PARAMETER_LINES = "\n".join(line for line in ENVIRONMENT_TEXT.splitlines() if line.lower().startswith(".param"))
BODY_PARAMETERS = next((line for line in AC_BODY.read_text().splitlines() if line.lower().startswith(".param")), None)
if BODY_PARAMETERS is None:
    raise SystemExit("model: benches/ac_body.inc has no .param line")


def environment(*names):
    missing = [name for name in names if name not in ENVIRONMENT_LINES]
    if missing:
        raise SystemExit(f"model: benches/transducer.inc and environment.inc have no {', '.join(missing)}")
    return "\n".join(ENVIRONMENT_LINES[name] for name in names) + "\n"


SUPPLY = environment("vdd", "vbench", "ren", "xenbuf") + "ven ena 0 {vdd}\n"
TRANSDUCER = environment("bpulser", "rpulser", "dpair1", "dpair2", "ctx", "rtx", "chv", "chvpar")
LOAD = environment("cblock", "rload")


# Runs

def simulate(name, body, control, tables):
    """Run NAME.sp of the header, the cells and BODY, and read back its tables."""
    deck = FOLDER / f"{name}.sp"
    deck.write_text(f"* model: {name}\n.include \"{HEADER}\"\n.include \"{NETLIST}\"\n"
                    f".include \"{FIXTURE}\"\n{body}\n.control\nset num_threads=1\nset wr_singlescale\n"
                    f"set wr_vecnames\n{control}.endc\n.end\n")
    for table in tables:
        (FOLDER / table).unlink(missing_ok=True)
    started = time.monotonic()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=FOLDER, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (FOLDER / f"{name}.log").write_text(text)
    reason = measure.ngspice_failure(done.returncode, text, FOLDER, tables)
    if reason:
        raise SystemExit(f"model: ngspice failed on {name} ({reason}); see {FOLDER / (name + '.log')}")
    log(f"model: {name} took {time.monotonic() - started:.1f} s")
    try:
        return {table: measure.read_table(FOLDER / table) for table in tables}
    except measure.MeasureError as error:
        raise SystemExit(f"model: {name}: {error}") from None


def columns(table, *names):
    try:
        return [measure.column(table, name) for name in names]
    except measure.MeasureError as error:
        raise SystemExit(f"model: {error}") from None


def run_source():
    """Short-circuit current and admittance of the transducer network at the pad."""
    tables = simulate("source", f"{BODY_PARAMETERS}\n{PARAMETER_LINES}\n{TRANSDUCER}vemf emf 0 dc 0 ac 1\n"
                                "vshort in 0 dc 0 ac 0\n",
                      f"ac {SWEEP}\nwrdata source_short.txt i(vshort)\ndestroy all\nalter vemf acmag=0\n"
                      f"alter vshort acmag=1\nac {SWEEP}\nwrdata source_admittance.txt i(vshort)\n",
                      ["source_short.txt", "source_admittance.txt"])
    frequency, short = columns(tables["source_short.txt"], "frequency", "i(vshort)")
    _, admittance = columns(tables["source_admittance.txt"], "frequency", "i(vshort)")
    # i(vshort) flows from in through the short to ground: the network's current in the
    # first run, and in the second the current that the test voltage drives into the network negated
    return frequency.real, short, -admittance


def block_source():
    """The capacitive source of the core's runs: the transducer and coupling capacitor in series."""
    series = VALUES["ctx_f"] * VALUES["chv_f"] / (VALUES["ctx_f"] + VALUES["chv_f"])
    return series, VALUES["chv_parasitic_f"]


def run_core():
    series, shunt = block_source()
    tables = simulate("core", f"{BODY_PARAMETERS}\n{PARAMETER_LINES}\n{SUPPLY}" + "\n".join(BLOCKS) +
                      f"\nvsrc src 0 dc 0 ac 1\ncsource src in {series:.6g}\ncshunt in 0 {shunt:.6g}\n"
                      ".options sparse\n",
                      f"op\nwrdata core_op.txt v(in) v(lna_out)\nac {SWEEP}\nwrdata core_ac.txt v(in) v(lna_out)\n"
                      f"noise v(lna_out) vsrc {SWEEP}\nsetplot noise1\nwrdata core_noise.txt onoise_spectrum\n",
                      ["core_op.txt", "core_ac.txt", "core_noise.txt"])
    rest_in, rest_out = (float(value[0].real) for value in columns(tables["core_op.txt"], "v(in)", "v(lna_out)"))
    frequency, node_in, node_out = columns(tables["core_ac.txt"], "frequency", "v(in)", "v(lna_out)")
    noise_frequency, density = columns(tables["core_noise.txt"], "frequency", "onoise_spectrum")
    return {"rest_in": rest_in, "rest_out": rest_out, "frequency": frequency.real, "in": node_in, "out": node_out,
            "noise_frequency": noise_frequency.real, "noise": density.real, "source_f": series, "shunt_f": shunt}


def run_follower(rest):
    # The source stands in for the LNA's output resistance, about 1 kohm in band, and is
    # noiseless because the LNA's own noise is counted in the core's run.
    lines = [line for line in BLOCKS if line != CORE_LINE and "in" not in line.split()[1:-1]]
    tables = simulate("follower", f"{BODY_PARAMETERS}\n{PARAMETER_LINES}\n{SUPPLY}" + "\n".join(lines) +
                      f"\n{LOAD}vsrc src 0 dc {rest:.4f} ac 1\nrsource src lna_out 1k noisy=0\n"
                      "iout 0 out dc 0 ac 0\n.options sparse\n",
                      f"ac {SWEEP}\nwrdata follower_ac.txt v(lna_out) v(out) v(load)\ndestroy all\n"
                      f"alter vsrc acmag=0\nalter iout acmag=1\nac {SWEEP}\nwrdata follower_zout.txt v(out)\n"
                      f"destroy all\nalter iout acmag=0\nalter vsrc acmag=1\nnoise v(load) vsrc {SWEEP}\n"
                      "setplot noise1\nwrdata follower_noise.txt onoise_spectrum\n",
                      ["follower_ac.txt", "follower_zout.txt", "follower_noise.txt"])
    frequency, node_in, node_out, node_load = columns(tables["follower_ac.txt"], "frequency", "v(lna_out)",
                                                      "v(out)", "v(load)")
    _, zout = columns(tables["follower_zout.txt"], "frequency", "v(out)")
    noise_frequency, density = columns(tables["follower_noise.txt"], "frequency", "onoise_spectrum")
    return {"frequency": frequency.real, "in": node_in, "out": node_out, "load": node_load, "out_current": zout,
            "noise_frequency": noise_frequency.real, "noise": density.real}


def run_pulse():
    """The monocycle in both polarities, then a large Hann tone burst with the pulser silent."""
    runs = {"up": (1, 0), "down": (-1, 0), "overload": (0, 1)}
    control = []
    for name, (polarity, burst) in runs.items():
        stop = PULSE_STOP if burst == 0 else BURST_START + BURST_CYCLES / CARRIER + 50e-9
        control.append(f"alterparam pol = {polarity}\nalterparam burst = {burst}\nreset\n"
                       f"tran 50p {stop:g} 0 200p\nwrdata pulse_{name}.txt v(emf) v(in) v(lna_out)\ndestroy all\n")
    burst = (f"bemf emf 0 v = burst*((time > {BURST_START:g}) && "
             f"(time < {BURST_START + BURST_CYCLES / CARRIER:g}) ? "
             f"{BURST_EMF:g}*0.5*(1 - cos(2*pi*(time - {BURST_START:g})/{BURST_CYCLES / CARRIER:g}))"
             f"*sin(2*pi*{CARRIER:g}*(time - {BURST_START:g})) : 0)\n")
    tables = simulate("pulse", f".param pol=1 burst=0 tpulse={PULSE_START:g} rload={VALUES['rload_ohm']:g}\n"
                               f"{PARAMETER_LINES}\n{SUPPLY}" + "\n".join(BLOCKS) +
                      f"\n{TRANSDUCER}{LOAD}{burst}.save v(emf) v(in) v(lna_out)\n",
                      "".join(control), [f"pulse_{name}.txt" for name in runs])
    result = {}
    for name in runs:
        moments, emf, node_in, node_out = columns(tables[f"pulse_{name}.txt"], "time", "v(emf)", "v(in)",
                                                  "v(lna_out)")
        result[name] = {"time": moments.real, "emf": emf.real, "in": node_in.real, "out": node_out.real}
    return result


def run_chain():
    top = TOP.read_text()
    tables = simulate("chain", f"{BODY_PARAMETERS}\n.include \"{ENVIRONMENT}\"\n{top}\n"
                               "xtop in out en ready vdd 0 etaclamp_top\nvemf emf 0 dc 0 ac 1\nven ena 0 {vdd}\n"
                               ".options sparse\n",
                      f"ac lin 1 {CARRIER:g} {CARRIER:g}\nwrdata chain_40mhz.txt v(load)\ndestroy all\n"
                      f"ac {SWEEP}\nwrdata chain_ac.txt v(load)\nnoise v(load) vemf lin 221 10meg 120meg\n"
                      "setplot noise1\nwrdata chain_noise.txt onoise_spectrum\n",
                      ["chain_40mhz.txt", "chain_ac.txt", "chain_noise.txt"])
    frequency, gain = columns(tables["chain_ac.txt"], "frequency", "v(load)")
    noise_frequency, density = columns(tables["chain_noise.txt"], "frequency", "onoise_spectrum")
    _, carrier = columns(tables["chain_40mhz.txt"], "frequency", "v(load)")
    return {"frequency": frequency.real, "gain": gain, "carrier": complex(carrier[0]),
            "noise_frequency": noise_frequency.real, "noise": density.real}


def fitted():
    """The model's parameter set from the block runs at this corner."""
    frequency, short, admittance = run_source()
    source = fit.source(frequency, short, admittance, VALUES)

    core = run_core()
    core_group = fit.core(core["frequency"], core["in"], core["out"], core["source_f"], core["shunt_f"])
    current, voltage = fit.core_noise(core["noise_frequency"], core["noise"], core_group,
                                      core["source_f"], core["shunt_f"])

    load = {"rload_ohm": VALUES["rload_ohm"], "cblock_f": VALUES["cblock_f"]}
    follower = run_follower(core["rest_out"])
    follower_group = fit.follower(follower["frequency"], follower["in"], follower["load"],
                                  follower["out_current"], load)
    white, gate = fit.follower_noise(follower["noise_frequency"], follower["noise"], follower_group)

    parameters = {
        "name": CORNER,
        "about": "fitted by benches/model.py from block runs with etaclamp_core extracted",
        "corner": {"vdd_v": VDD, "temp_c": TEMP},
        "source": source,
        "core": core_group,
        "follower": follower_group,
        "load": load,
        "noise": {"input_a2hz": current, "voltage_v2hz": voltage, "follower_v2hz": white,
                  "follower_gate_v2hz": gate},
    }
    pulses = run_pulse()
    for name in ("up", "down"):
        run = pulses[name]
        parameters[f"pulse_{name}"] = fit.pulse(run["time"], run["in"], run["out"], PULSE_START)
    overload = pulses["overload"]
    parameters["range"] = fit.output_range(overload["time"], overload["emf"], overload["out"],
                                           core["rest_out"], parameters)
    return chain.check(parameters)


def main():
    try:
        check_extracted(NETLIST.read_text())
        parameters = fitted()
        transistors = run_chain()
        model_gain = chain.gain_db(parameters)
        model_snr = chain.snr_db(parameters)
        chain_gain = measure.gain_db(transistors["carrier"])
        noise = np.sqrt(np.trapezoid(transistors["noise"] ** 2, transistors["noise_frequency"]))
        chain_snr = 20 * np.log10(abs(transistors["carrier"]) * 1e-3 / noise)

        # The chain's own figures go along for the records, which compare with them
        parameters["transistors"] = {"gain_db": chain_gain, "snr_db": float(chain_snr)}
        chain.save(parameters, FOLDER / f"model_{CORNER}.json")
    except (chain.ModelError, spice.SpiceError, measure.MeasureError) as error:
        raise SystemExit(f"model: {error}") from None

    print(f"gain_error_db = {abs(model_gain - chain_gain):.4f}")
    print(f"model_gain_db = {model_gain:.4f}")
    print(f"chain_gain_db = {chain_gain:.4f}")
    print(f"model_snr_db = {model_snr:.2f}")
    print(f"chain_snr_db = {chain_snr:.2f}")


if __name__ == "__main__":
    main()
