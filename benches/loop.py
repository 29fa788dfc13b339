"""Phase margins of the LNA loop and of the limiter loop on the extracted core, by Tian's two-run probe.

Every loop of etaclamp_core closes through the LNA inverter's gates, so we cut there. A copy of
the extracted core has the MOS gates on in moved to a port of their own, and the probe sits
between in and that port. The LNA case has the limiter idle. In the limiter cases a DC shift on
the restore followers' gates sets one of them carrying the hold current, and the probe sees the
LNA loop and the follower loop together, which is what the circuit does while it holds the
input after a pulse.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from netlist import nets_of, subcircuit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "fdll914b.lib"
HOLD_UA = (1, 2.5, 10, 20, 100)
BISECTION_STEPS = 24

# New ports of the probe copy: the inverter's gates, the followers' gates and their rail ends
PROBE_PORTS = ("probe_gate", "probe_sense", "probe_rail_n", "probe_rail_p")
FOLLOWER_RAILS = {"n": ("vdd", "probe_rail_n"), "p": ("vss", "probe_rail_p")}

# Ammeter of the follower under test and the hold source of each side. On the n side ihold
# draws the current out of the input and the n follower must source it from vdd, on the p
# side ihold pushes it in and the p follower must sink it to vss.
SIDES = {"n": ("vrail_n", "ihold in 0", 1), "p": ("vrail_p", "ihold 0 in", -1)}

# Both followers' gates follow lna_out through vsense, whose DC is the bisection's shift. The
# extraction renumbers the devices, so the 0 V sources vrail_n and vrail_p read the followers'
# currents instead of @m vectors.
PROBED_CORE = """xcore in lna_out en en_n vdd 0 probe_x sense rail_n rail_p etaclamp_core_probe
vprobe probe_x in dc 0 ac 1
iprobe 0 probe_x dc 0 ac 0
vsense sense lna_out dc 0
vrail_n vdd rail_n dc 0
vrail_p rail_p 0 dc 0
"""


def coupling_parameters(text):
    """The .param line of the bench environment that sets kappa and chv."""
    found = [line.strip() for line in text.splitlines()
             if re.match(r"(?i)\s*\.param\b", line) and re.search(r"\bkappa\s*=", line) and re.search(r"\bchv\s*=", line)]
    if len(found) != 1:
        raise SystemExit(f"loop: expected one .param line with kappa and chv in the surroundings, found {len(found)}")
    return found[0]


def wire_loads(text):
    """The estimated wire loads of etaclamp_top, on the nets of the loop decks."""
    # The loop decks place the core without etaclamp_top, so its buffered enable en_i
    # is the bench's en here.
    renamed = {"en_i": "en", "vss": "0"}
    known = {"in", "lna_out", "en", "en_n", "vbn", "vbp", "ready_b", "0"}
    found = re.search(r"(?ims)^\.subckt\s+etaclamp_top\b.*?$(.*?)^\.ends", text)
    if not found:
        raise SystemExit("loop: no .subckt etaclamp_top")
    lines = []
    for line in found[1].splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("cw_"):
            continue
        if len(words) != 4:
            raise SystemExit(f"loop: wire load {line.strip()!r} is not NAME NET NET VALUE")
        nets = [renamed.get(net, net) for net in words[1:3]]
        unknown = [net for net in nets if net not in known]
        if unknown:
            raise SystemExit(f"loop: wire load {words[0]} is on {', '.join(unknown)}, which the loop decks do not have")
        lines.append(" ".join([words[0], *nets, words[3]]))
    if not lines:
        raise SystemExit("loop: no cw_ wire loads in etaclamp_top")
    return "\n".join(lines) + "\n"


def mos(words):
    """A kit MOS line as {model, drain, gate, source, l, width}, or None for any other element."""
    if not words[0].lower().startswith("x") or len(words) < 6 or not re.fullmatch(r"(?i)sky130_fd_pr__[np]fet\w*", words[5]):
        return None
    values = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        try:
            values[key.lower()] = float(value)
        except ValueError:
            raise SystemExit(f"loop: {words[0]} has {word!r}, not KEY=NUMBER") from None
    if "w" not in values or "l" not in values:
        raise SystemExit(f"loop: {words[0]} has no w or no l")
    drain, gate, source = (net.lower() for net in words[1:4])
    return {"model": words[5].lower(), "drain": drain, "gate": gate, "source": source,
            "l": values["l"], "width": values["w"] * values.get("m", 1)}


def schematic_devices(folder):
    """The MOS devices of the core's schematic, flattened onto the core's nets, each with its block."""
    _, instances = subcircuit((folder / "etaclamp_core.spice").read_text(), "etaclamp_core")
    devices = []
    for words in instances:
        block = words[-1].lower()
        ports, lines = subcircuit((folder / f"{block}.spice").read_text(), block)
        nets = [net.lower() for net in words[1:-1]]
        if len(nets) != len(ports):
            raise SystemExit(f"loop: {words[0]} has {len(nets)} nets for the {len(ports)} ports of {block}")
        outer = dict(zip(ports, nets))
        for line in lines:
            device = mos(line)
            if device:
                for terminal in ("drain", "gate", "source"):
                    device[terminal] = outer.get(device[terminal], f"{words[0].lower()}_{device[terminal]}")
                devices.append(device | {"block": block})
    return devices


def widths(devices):
    """Total width of DEVICES by model and length."""
    total = {}
    for device in devices:
        key = (device["model"], round(device["l"], 4))
        total[key] = total.get(key, 0) + device["width"]
    return total


def describe(total):
    return ", ".join(f"{model} l={length:g} w={width:g}" for (model, length), width in sorted(total.items())) or "none"


def check_widths(found, expected, what):
    """Fail unless FOUND and EXPECTED hold the same models and lengths, with total widths within 1%."""
    found, expected = widths(found), widths(expected)
    if found.keys() != expected.keys() or any(abs(found[key] - expected[key]) > 0.01 * expected[key] for key in found):
        raise SystemExit(f"loop: the MOS {what} are {describe(found)} in the extracted core, "
                         f"but {describe(expected)} in the schematic")


def extracted_core(text):
    """Ports and lines of the extracted etaclamp_core, with in and lna_out whole."""
    ports, lines = subcircuit(text, "etaclamp_core")
    missing = {"in", "lna_out", "vdd", "vss"} - set(ports)
    if missing:
        raise SystemExit(f"loop: etaclamp_core has no port {', '.join(sorted(missing))}")
    nets = {net for words in lines for net in nets_of(words)}

    # With resistance extraction a net comes in pieces NET__*, and a gate on such a piece
    # would stay on the wrong side of the cut.
    pieces = sorted(net for net in nets if re.match(r"(in|lna_out)__", net))
    if pieces:
        raise SystemExit(f"loop: the extracted core has {', '.join(pieces)}, pieces of in or lna_out; "
                         "the cut needs both nets whole")
    taken = sorted(set(PROBE_PORTS) & (nets | set(ports)))
    if taken:
        raise SystemExit(f"loop: the extracted core already has a net {', '.join(taken)}")
    return ports, lines


def probe_core(text, schematic):
    """etaclamp_core_probe, the extracted core with the inverter's gates on probe_gate, the
    followers' gates on probe_sense and the followers' rail ends on probe_rail_n and probe_rail_p."""
    ports, lines = extracted_core(text)
    devices = [(index, mos(words)) for index, words in enumerate(lines)]
    devices = [(index, device) for index, device in devices if device]

    # inverter
    inverter = [(index, device) for index, device in devices if device["gate"] == "in"]
    if not inverter:
        raise SystemExit("loop: no MOS in the extracted core has its gate on in")
    check_widths([device for _, device in inverter], [device for device in schematic if device["gate"] == "in"],
                 "with the gate on in")

    # restore followers, told from the keepers by model and length
    expected = [device for device in schematic if device["gate"] == "lna_out"]
    followers = widths(device for device in expected if device["block"] == "etaclamp_limiter")
    others = widths(device for device in expected if device["block"] != "etaclamp_limiter")
    if not followers or followers.keys() & others.keys():
        raise SystemExit(f"loop: the limiter's MOS with the gate on lna_out ({describe(followers)}) "
                         f"cannot be told from the others ({describe(others)})")
    on_output = [(index, device) for index, device in devices if device["gate"] == "lna_out"]
    check_widths([device for _, device in on_output], expected, "with the gate on lna_out")

    changed = {}
    for index, _ in inverter:
        changed[index] = {2: "probe_gate"}
    for index, device in on_output:
        if (device["model"], round(device["l"], 4)) not in followers:
            continue
        channel = re.search(r"__([np])fet", device["model"])[1]
        rail, port = FOLLOWER_RAILS[channel]
        ends = [position for position, net in ((1, device["drain"]), (3, device["source"])) if net == rail]
        if len(ends) != 1:
            raise SystemExit(f"loop: follower {lines[index][0]} has {len(ends)} ends on {rail}, expected one")
        changed[index] = {2: "probe_sense", ends[0]: port}

    body = []
    for index, words in enumerate(lines):
        words = list(words)
        for position, net in changed.get(index, {}).items():
            words[position] = net
        body.append(" ".join(words))
    return (f".subckt etaclamp_core_probe {' '.join(ports)} {' '.join(PROBE_PORTS)}\n"
            + "\n".join(body) + "\n.ends etaclamp_core_probe\n")


def grounded_core(text, schematic):
    """etaclamp_core_grounded, the extracted core with both clamp gates held at AC ground by
    large bench capacitors. The clamps are the MOS with a channel end on in."""
    ports, lines = extracted_core(text)
    clamps = [device for device in map(mos, lines) if device and "in" in (device["drain"], device["source"])]
    check_widths(clamps, [device for device in schematic if "in" in (device["drain"], device["source"])],
                 "with a channel end on in")
    holders = []
    for channel, rail in (("n", "vss"), ("p", "vdd")):
        gates = {device["gate"] for device in clamps if re.search(rf"__{channel}fet", device["model"])}
        if len(gates) != 1 or gates & set(ports):
            raise SystemExit(f"loop: the {channel} clamps' gates are on {', '.join(sorted(gates)) or 'nothing'}, "
                             "expected one inner net")
        holders.append(f"cgrounded_{channel} {gates.pop()} {rail} 1u")
    body = [" ".join(words) for words in lines] + holders
    return (f".subckt etaclamp_core_grounded {' '.join(ports)}\n"
            + "\n".join(body) + "\n.ends etaclamp_core_grounded\n")


def probe_runs(name):
    """The two ac runs of Tian's probe, voltage then current, each written to its own table."""
    return f"""ac dec 40 100k 10g
wrdata {name}_1.txt v(probe_x) i(vprobe)
destroy all
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 100k 10g
wrdata {name}_2.txt v(probe_x) i(vprobe)
"""


def limiter_control(cases, current, sign, span):
    """The .control block of one side, {name: hold in uA}: for each case a bisection of the
    DC shift in vsense until the follower carries the hold current, then the two probe runs there."""
    # The bisection vectors are made in the const plot before any analysis, where every
    # later op plot still finds them.
    lines = [".control", "set wr_singlescale", "set wr_vecnames",
             *(f"let {vector} = 0" for vector in ("target", "low", "high", "middle", "shift", "carried"))]
    for name, hold in cases.items():
        lines.append(f"""
* {name}
alter ihold dc = {hold * 1e-6:g}
let target = {hold * 1e-6:g}
let low = 0
let high = {span:g}
repeat {BISECTION_STEPS}
  let middle = (low + high) / 2
  let shift = {sign} * middle
  alter vsense dc = $&shift
  op
  let carried = {current}
  if carried < target
    let low = middle
  else
    let high = middle
  end
end
let middle = (low + high) / 2
let shift = {sign} * middle
alter vsense dc = $&shift
op
let carried = {current}
wrdata {name}_op.txt shift carried v(in) v(lna_out)
destroy all

{probe_runs(name)}destroy all
alter vprobe acmag=1
alter iprobe acmag=0""")
    return "\n".join(lines) + "\n.endc\n"


def limiter_figures(cases, min_share=0.8):
    """Figures of the limiter cases {name: (share, frequency, T)}, and the reasons that cases are void.

    A case is void where its follower carries under min_share of the hold current, or
    where |T| never reaches 1, because then it does not test the loop that it names.
    """
    figures, void, margins = {}, [], []
    for name, (share, frequency, loop) in cases.items():
        figures[f"{name}_share"] = share
        if not share >= min_share:
            void.append(f"{name}: the follower carries {share:.3g} of the hold current, under {min_share:g}")
        margin = measure.phase_margin_deg(frequency, loop)
        peak = float(np.abs(loop).max())
        if peak < 1:
            void.append(f"{name}: |T| never reaches 1 (at most {peak:.3g})")
            continue
        figures[f"{name}_pm_deg"] = margin
        margins.append(margin)
    if not cases:
        void.append("no limiter cases")
    if not void:
        figures["limiter_pm_deg"] = measure.worst(margins, "min")
    return figures, void


def simulate(name, body, tables):
    """Run NAME.sp of the header, the cells, the surroundings and BODY in the run folder."""
    deck = FOLDER / f"{name}.sp"
    deck.write_text(f"* {name}\n.include \"{HEADER}\"\n.include \"{NETLIST}\"\n{SURROUNDINGS}{body}.end\n")
    for table in tables:
        (FOLDER / table).unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=FOLDER, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (FOLDER / f"{name}.log").write_text(log)
    reason = measure.ngspice_failure(done.returncode, log, FOLDER, tables)
    if reason:
        raise SystemExit(f"loop: ngspice failed on {name} ({reason}); see {FOLDER / (name + '.log')}")


def gain_40mhz(name, core, extra=""):
    """Chain gain in dB at 40 MHz from the echo EMF to the load."""
    simulate(name, f"{extra}vemf emf 0 dc 0 ac 1\nxcore in lna_out en en_n vdd 0 {core}\n"
                   ".control\nset wr_singlescale\nset wr_vecnames\nac lin 1 40meg 40meg\n"
                   f"wrdata {name}.txt v(load)\n.endc\n", [f"{name}.txt"])
    table = measure.read_table(FOLDER / f"{name}.txt")
    return measure.gain_db(measure.column(table, "v(load)")[0])


def tian_loop(name):
    """T of the two probe tables of NAME."""
    first = measure.read_table(FOLDER / f"{name}_1.txt")
    second = measure.read_table(FOLDER / f"{name}_2.txt")
    loop = measure.loop_gain_tian(measure.column(first, "v(probe_x)"), measure.column(first, "i(vprobe)"),
                                  measure.column(second, "v(probe_x)"), measure.column(second, "i(vprobe)"))
    return measure.column(first, "frequency").real, loop


if __name__ == "__main__":
    FOLDER = Path(os.environ["SIGNOFF_DIR"])
    NETLIST = Path(os.environ["SIGNOFF_NETLIST"])
    HEADER = Path(os.environ["SIGNOFF_HEADER"])
    SURROUNDINGS = f"""
.include "{FIXTURE}"
{coupling_parameters((ROOT / "benches" / "transducer.inc").read_text())}
vdd vdd 0 {{vdd}}
vbench vbench 0 {{vdd}}
venable ena 0 {{vdd}}
ren ena enb 1k
xenbuf enb 0 0 vbench vbench en sky130_fd_sc_hd__buf_2
xeninv enb 0 0 vbench vbench en_n sky130_fd_sc_hd__inv_2
dpair1 0 xd fdll914b
dpair2 xd 0 fdll914b
ctx xd emf 2.2p
rtx xd 0 30k
chv xd in {{chv}}
chvpar in 0 {{kappa*chv}}
xbias en en_n vbn vbp ready_b vdd 0 etaclamp_bias
xfol lna_out out vbn vbp en en_n vdd 0 etaclamp_follower
cblock out load 1n
rload load 0 50
{wire_loads((ROOT / "spice" / "etaclamp_top.spice").read_text())}"""
    netlist = NETLIST.read_text()
    schematic = schematic_devices(ROOT / "spice")
    probed = probe_core(netlist, schematic)

    # Cf with the clamps' reflected Cgd: the chain with the clamp gates held at AC ground
    live = gain_40mhz("gates_live", "etaclamp_core")
    grounded = gain_40mhz("gates_grounded", "etaclamp_core_grounded", grounded_core(netlist, schematic))
    print(f"gates_grounded_delta_db = {grounded - live:.4f}")

    # LNA loop, limiter idle
    simulate("lna", f"vemf emf 0 0\n{probed}{PROBED_CORE}.control\nset wr_singlescale\nset wr_vecnames\n"
                    f"{probe_runs('lna')}.endc\n", ["lna_1.txt", "lna_2.txt"])
    frequency, loop = tian_loop("lna")
    print(f"lna_pm_deg = {measure.phase_margin_deg(frequency, loop):.2f}")
    print(f"lna_loop_100khz = {abs(loop[0]):.4g}")

    # limiter loop, each restore follower set conducting by the shift of its gates so that
    # Rf carries almost none of the hold current
    # The probe's own DC can't do this, because lna_out then drives Rf as hard as the
    # follower. Even with lna_out at vdd the n follower carried 1% of 1 uA and 49% of 10 uA at tt.
    # At 100 uA and ss the p follower needs its gate about 2 V below the LNA output, so the
    # bisection spans two supplies.
    span = 2 * float(os.environ["SIGNOFF_VDD"])
    cases = {}
    for side, (ammeter, hold_source, sign) in SIDES.items():
        holds = {f"limiter_{side}_{hold:g}ua".replace(".", "p"): hold for hold in HOLD_UA}
        tables = [f"{name}{suffix}.txt" for name in holds for suffix in ("_op", "_1", "_2")]
        simulate(f"limiter_{side}", f"vemf emf 0 0\n{probed}{PROBED_CORE}{hold_source} dc 0\n"
                                    f"{limiter_control(holds, f'i({ammeter})', sign, span)}", tables)

        for name, hold in holds.items():
            point = measure.read_table(FOLDER / f"{name}_op.txt")
            share = float(measure.column(point, "carried")[0]) / (hold * 1e-6)
            cases[name] = (share, *tian_loop(name))
            print(f"{name}_vshift_v = {float(measure.column(point, 'shift')[0]):.4f}")

    figures, void = limiter_figures(cases)
    for figure, value in figures.items():
        print(f"{figure} = {value:.{3 if figure.endswith('_share') else 2}f}")
    if void:
        raise SystemExit("loop: limiter cases void\n" + "\n".join(void))
