"""The bench surroundings of the chain, as the benches place them."""

from pathlib import Path

from .spice import SpiceError, elements, parameters, two_terminal

ROOT = Path(__file__).resolve().parents[1]
TRANSDUCER = ROOT / "benches" / "transducer.inc"
ENVIRONMENT = ROOT / "benches" / "environment.inc"
AC_BODY = ROOT / "benches" / "ac_body.inc"

# element: (node, node, key) of each passive that the model uses
PASSIVES = {
    "ctx": ("xd", "emf", "ctx_f"),
    "rtx": ("xd", "0", "rtx_ohm"),
    "chv": ("xd", "in", "chv_f"),
    "chvpar": ("in", "0", "chv_parasitic_f"),
    "rpulser": ("pulse", "pd", "rpulser_ohm"),
    "cblock": ("out", "load", "cblock_f"),
    "rload": ("load", "0", "rload_ohm"),
}


def read(environment_text, body_text):
    """Values of the transducer, coupling capacitor and load, in SI units.

    body_text is the bench body that sets the parameters the environment leaves open
    (rload), as benches/ac_body.inc does for the ac bench.
    """
    known = parameters(body_text)
    known = parameters(environment_text, known)
    lines = elements(environment_text)
    values = {}
    for name, (first, second, key) in PASSIVES.items():
        if name not in lines:
            raise SpiceError(f"the surroundings have no element {name}")
        node_a, node_b, value = two_terminal(lines[name], known)
        if {node_a, node_b} != {first, second}:
            raise SpiceError(f"{name} is on {node_a} and {node_b}, expected {first} and {second}")
        if not value > 0:
            raise SpiceError(f"{name} is {value:g}, expected a positive value")
        values[key] = value
    for name in ("dpair1", "dpair2"):
        words = lines.get(name, "").split()
        if len(words) != 4 or {words[1], words[2]} != {"pd", "xd"}:
            raise SpiceError(f"the surroundings have no diode {name} between pd and xd")
    values["kappa"] = values["chv_parasitic_f"] / values["chv_f"]
    return values


def bench_text():
    """The surroundings as a bench includes them, the transducer side first."""
    return TRANSDUCER.read_text() + ENVIRONMENT.read_text()


def read_files(body=AC_BODY):
    return read(bench_text(), Path(body).read_text())
