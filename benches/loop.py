"""Phase margins of the LNA feedback loop and of the limiter loop, by Tian's two-run probe.

The LNA loop closes inside etaclamp_lna, so a copy of that subcircuit is made with Rf and
Cf returned to a separate node, and the probe is placed between it and the output.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

FOLDER = Path(os.environ["SIGNOFF_DIR"])
NETLIST = Path(os.environ["SIGNOFF_NETLIST"])
HEADER = Path(os.environ["SIGNOFF_HEADER"])
ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "fdll914b.lib"
HOLD_UA = (1, 2.5, 10, 20, 100)
BISECTION_STEPS = 24

# Restore follower under test and the hold source of each side. On the n side ihold
# draws the current out of the input and xmfn must source it, on the p side ihold
# pushes it in and xmfp must sink it.
SIDES = {"n": ("xmfn", "ihold in 0", 1), "p": ("xmfp", "ihold 0 in", -1)}


def coupling_parameters(text):
    """The .param line of the bench environment that sets kappa and chv."""
    found = [line.strip() for line in text.splitlines()
             if re.match(r"(?i)\s*\.param\b", line) and re.search(r"\bkappa\s*=", line) and re.search(r"\bchv\s*=", line)]
    if len(found) != 1:
        raise SystemExit(f"loop: expected one .param line with kappa and chv in the surroundings, found {len(found)}")
    return found[0]


def wire_loads(text):
    """The estimated wire loads of etaclamp_top, on the nets of the loop decks."""
    # The loop decks place the blocks without etaclamp_top, so its buffered enable en_i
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


SURROUNDINGS = f"""
.include "{FIXTURE}"
{coupling_parameters((ROOT / "benches" / "environment.inc").read_text())}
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


def probe_copy(text):
    """etaclamp_lna with its feedback elements moved from out to a new port fb."""
    found = re.search(r"(?ims)^\.subckt\s+etaclamp_lna\s+(.*?)$(.*?)^\.ends", text)
    if not found:
        raise SystemExit("loop: no .subckt etaclamp_lna in the netlist")
    ports, body = found[1].split(), found[2]
    if ports[:2] != ["in", "out"]:
        raise SystemExit(f"loop: etaclamp_lna ports are {ports}, expected in and out first")
    moved = 0
    lines = []
    for line in body.split("\n"):
        words = line.split()
        passive = len(words) > 3 and re.search(r"res_high_po|cap_mim", line)
        if passive and {"in", "out"} <= set(words[1:3]):
            words = [words[0]] + ["fb" if node == "out" else node for node in words[1:3]] + words[3:]
            moved += 1
        lines.append(" ".join(words))
    if moved != 2:
        raise SystemExit(f"loop: found {moved} feedback elements between in and out, expected Rf and Cf")
    return f".subckt etaclamp_lna_probe {' '.join(ports)} fb\n" + "\n".join(lines) + "\n.ends etaclamp_lna_probe\n"


def grounded_copy(text):
    """etaclamp_limiter with both clamp gates held at AC ground by large bench capacitors."""
    found = re.search(r"(?ims)^\.subckt\s+etaclamp_limiter\s+(.*?)$(.*?)^\.ends", text)
    if not found or not re.search(r"(?m)^\S+ \S+ gn ", found[2]) or not re.search(r"(?m)^\S+ \S+ gp ", found[2]):
        raise SystemExit("loop: no etaclamp_limiter with clamp gates gn and gp in the netlist")
    return (f".subckt etaclamp_limiter_grounded {found[1]}{found[2]}"
            "cgrounded_n gn vss 1u\ncgrounded_p gp vdd 1u\n.ends etaclamp_limiter_grounded\n")


def follower_current(text, follower):
    """The vector of the drain current of restore follower FOLLOWER in limiter instance xlim."""
    found = re.search(r"(?ims)^\.subckt\s+etaclamp_limiter\s.*?^\.ends", text)
    if not found:
        raise SystemExit("loop: no .subckt etaclamp_limiter in the netlist")
    device = re.search(rf"(?im)^{follower}(?:\s+\S+){{4}}\s+(sky130_fd_pr__[np]fet\w*)\s", found[0])
    if not device:
        raise SystemExit(f"loop: no MOS {follower} in etaclamp_limiter")
    return f"@m.xlim.{follower}.m{device[1].lower()}[id]"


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
    probe's DC until the follower carries the hold current, then the two probe runs there."""
    # BSIM4's id is positive in normal conduction for both types, so the same test serves
    # the sourcing NMOS and the sinking PMOS. The bisection vectors are made in the const
    # plot before any analysis, where every later op plot still finds them.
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
  alter vprobe dc = $&shift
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
alter vprobe dc = $&shift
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


def failure(returncode, log, folder, tables):
    """Why an ngspice run is void, or "" if it is not."""
    if returncode != 0:
        return f"ngspice exited with {returncode}"
    found = re.search(r"(?im)^.*(\berror|\bfatal\b|\baborted\b|timestep too small).*$", log)
    if found:
        return found[0].strip()
    missing = [table for table in tables if not (folder / table).is_file() or (folder / table).stat().st_size == 0]
    if missing:
        return f"no table {', '.join(missing)}"
    return ""


def simulate(name, body, tables):
    """Run NAME.sp of the header, the cells, the surroundings and BODY in the run folder."""
    deck = FOLDER / f"{name}.sp"
    deck.write_text(f"* {name}\n.include \"{HEADER}\"\n.include \"{NETLIST}\"\n{SURROUNDINGS}{body}.end\n")
    for table in tables:
        (FOLDER / table).unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=FOLDER, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (FOLDER / f"{name}.log").write_text(log)
    reason = failure(done.returncode, log, FOLDER, tables)
    if reason:
        raise SystemExit(f"loop: ngspice failed on {name} ({reason}); see {FOLDER / (name + '.log')}")


def gain_40mhz(name, limiter, extra=""):
    """Chain gain in dB at 40 MHz from the echo EMF to the load."""
    simulate(name, f"{extra}vemf emf 0 dc 0 ac 1\nxlna in lna_out en en_n vdd 0 etaclamp_lna\n"
                   f"xlim in lna_out en vdd 0 {limiter}\n"
                   ".control\nset wr_singlescale\nset wr_vecnames\nac lin 1 40meg 40meg\n"
                   f"wrdata {name}.txt v(load)\n.endc\n", [f"{name}.txt"])
    table = measure.read_table(FOLDER / f"{name}.txt")
    return measure.gain_db(measure.column(table, "v(load)")[0])


def run(name, body):
    """Two ac runs of one probe, returned as (frequency, T)."""
    control = f"""
.control
set wr_singlescale
set wr_vecnames
{probe_runs(name)}.endc
"""
    simulate(name, f"vemf emf 0 0\n{body}{control}", [f"{name}_1.txt", f"{name}_2.txt"])
    first = measure.read_table(FOLDER / f"{name}_1.txt")
    second = measure.read_table(FOLDER / f"{name}_2.txt")
    frequency = measure.column(first, "frequency").real
    loop = measure.loop_gain_tian(measure.column(first, "v(probe_x)"), measure.column(first, "i(vprobe)"),
                                  measure.column(second, "v(probe_x)"), measure.column(second, "i(vprobe)"))
    return frequency, loop


# Cf with the clamps' reflected Cgd: the chain with the clamp gates held at AC ground
live = gain_40mhz("gates_live", "etaclamp_limiter")
grounded = gain_40mhz("gates_grounded", "etaclamp_limiter_grounded", grounded_copy(NETLIST.read_text()))
print(f"gates_grounded_delta_db = {grounded - live:.4f}")

# LNA loop, limiter idle
lna = probe_copy(NETLIST.read_text())
frequency, loop = run("lna", lna + """
xlna in lna_out en en_n vdd 0 probe_x etaclamp_lna_probe
vprobe probe_x lna_out dc 0 ac 1
iprobe 0 probe_x dc 0 ac 0
xlim in lna_out en vdd 0 etaclamp_limiter
""")
print(f"lna_pm_deg = {measure.phase_margin_deg(frequency, loop):.2f}")
print(f"lna_loop_100khz = {abs(loop[0]):.4g}")

# limiter loop, cut between the LNA output and sense, each restore follower set conducting
# by the probe's DC so that Rf carries almost none of the hold current
limiter = NETLIST.read_text()

# At 100 uA and ss the p follower needs sense about 2 V below the LNA output, so the
# bisection spans two supplies.
span = 2 * float(os.environ["SIGNOFF_VDD"])
cases = {}
for side, (follower, hold_source, sign) in SIDES.items():
    current = follower_current(limiter, follower)
    holds = {f"limiter_{side}_{hold:g}ua".replace(".", "p"): hold for hold in HOLD_UA}
    tables = [f"{name}{suffix}.txt" for name in holds for suffix in ("_op", "_1", "_2")]
    simulate(f"limiter_{side}", f"""vemf emf 0 0
xlna in lna_out en en_n vdd 0 etaclamp_lna
vprobe probe_x lna_out dc 0 ac 1
iprobe 0 probe_x dc 0 ac 0
xlim in probe_x en vdd 0 etaclamp_limiter
{hold_source} dc 0
{limiter_control(holds, current, sign, span)}""", tables)

    for name, hold in holds.items():
        point = measure.read_table(FOLDER / f"{name}_op.txt")
        first = measure.read_table(FOLDER / f"{name}_1.txt")
        second = measure.read_table(FOLDER / f"{name}_2.txt")
        loop = measure.loop_gain_tian(measure.column(first, "v(probe_x)"), measure.column(first, "i(vprobe)"),
                                      measure.column(second, "v(probe_x)"), measure.column(second, "i(vprobe)"))
        share = float(measure.column(point, "carried")[0]) / (hold * 1e-6)
        cases[name] = (share, measure.column(first, "frequency").real, loop)
        print(f"{name}_vshift_v = {float(measure.column(point, 'shift')[0]):.4f}")

figures, void = limiter_figures(cases)
for figure, value in figures.items():
    print(f"{figure} = {value:.{3 if figure.endswith('_share') else 2}f}")
if void:
    raise SystemExit("loop: limiter cases void\n" + "\n".join(void))
