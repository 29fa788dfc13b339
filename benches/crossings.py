"""Shortest benches of every block at the crossings of the specification's ranges, written to doc/crossings.md."""

import argparse
import dataclasses
import datetime
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "etaclamp.toml"
BUILD = ROOT / "build" / "crossings"
DOCUMENT = ROOT / "doc" / "crossings.md"
BENCHES = ("ac", "pulse", "pulse_off", "release", "stress", "wake", "powerdown", "startup", "loop")
STRESS = ("stress",)
MOST_JOBS = 6

PULSE_OFF = """
[[bench]]
name = "pulse_off"
deck = "benches/pulse_off.sp"
post = "python3 benches/post_excursion.py pulse_off off_"
"""


class CrossingsError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Crossing:
    process: str
    vdd: float
    temp: int
    passives: str

    @property
    def name(self):
        return f"{self.process}_{self.vdd:.2f}".replace(".", "v") + f"_{self.temp}c_{self.passives}"

    def corner(self):
        lines = ["[[corner]]", f'name = "{self.name}"', f'process = "{self.process}"', f"vdd = {self.vdd}", f"temp = {self.temp}"]
        if self.passives != "typical":
            lines += [f'res = "{self.passives}"', f'cap = "{self.passives}"']
        return "\n".join(lines) + "\n"


CROSSINGS = [Crossing(*values) for values in (
    ("ss", 1.62, 85, "high"),
    ("ss", 1.62, 0, "low"),
    ("ff", 1.62, 85, "low"),
    ("ff", 1.98, 0, "low"),
    ("ff", 1.98, 85, "high"),
    ("sf", 1.62, 0, "high"),
    ("sf", 1.98, 85, "high"),
    ("fs", 1.62, 0, "low"),
    ("fs", 1.98, 85, "low"),
    ("tt", 1.62, 0, "typical"),
    ("tt", 1.98, 85, "typical"),
)]

# The stress bench over the whole supply and temperature range, at each process with the
# passives of its own corner
CORNER_PASSIVES = {"tt": "typical", "ss": "high", "ff": "low", "sf": "high", "fs": "low"}
STRESS_CROSSINGS = [Crossing(process, vdd, temp, passives) for process, passives in CORNER_PASSIVES.items()
                    for vdd in (1.62, 1.98) for temp in (0, 85)]


@dataclasses.dataclass(frozen=True)
class Row:
    figure: str
    stretch: bool = False
    samples: int = 0


@dataclasses.dataclass
class Outcome:
    figures: dict = dataclasses.field(default_factory=dict)  # "bench.figure" or "bench.figure (temp=85)": value as printed
    rows: dict = dataclasses.field(default_factory=dict)  # row name: (status, text)
    failures: list = dataclasses.field(default_factory=list)  # (bench or "", text)


# Configuration

def load_rows(path):
    """The [[spec]] rows of a configuration and of the files that it includes, by name."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"{path}: {error}") from None
    rows = {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows |= load_rows(ROOT / name)
    for entry in data.get("spec", []):
        rows[entry["name"]] = Row(entry["figure"], bool(entry.get("stretch", False)), int(entry.get("samples", 0)))
    return rows


def has_bench(path, name):
    data = tomllib.loads(Path(path).read_text())
    return any(entry.get("name") == name for entry in data.get("bench", []))


def write_config(path, crossings):
    text = f'include = "{CONFIG.relative_to(ROOT)}"\nname = "crossings"\n'
    if not has_bench(CONFIG, "pulse_off"):
        text += PULSE_OFF
    unique = {crossing.name: crossing for crossing in crossings}
    text += "".join("\n" + crossing.corner() for crossing in unique.values())
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


# Output of signoff sim

FIGURE = re.compile(r"(\w+)=(\S+)")
STATUS = re.compile(r"(met|missed|measured|not measured)( on the schematic)?")


def parse(text, returncode, corner, benches, rows, own=""):
    """What signoff sim printed for one corner: the figures, the rows' judgements and the failures.

    Every line must be understood, every bench must have printed a line, and every row
    on these benches that runs without samples must have been judged. Settings printed
    after the corner that equal `own` (the crossing's own supply and temperature, as
    "temp=T vdd=V") are dropped from the figures' names.
    """
    bench_line = re.compile(rf"({'|'.join(map(re.escape, benches))}) {re.escape(corner)}((?: [\w.]+=\S+)*): (.*)")
    row_line = re.compile(r"row ([\w.+-]+), ([^:]+): (.*)")
    outcome = Outcome()
    ran, ended = set(), False
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        if ended:
            raise CrossingsError(f"line {number} after the closing line: {line!r}")
        if found := bench_line.fullmatch(line):
            bench, changes, summary = found[1], found[2].strip(), found[3]
            changes = " ".join(piece for piece in changes.split() if piece not in own.split())
            ran.add(bench)
            read_summary(outcome, bench, changes, summary, number)
        elif found := row_line.fullmatch(line):
            name, status, detail = found[1], found[2], found[3]
            if name not in rows:
                raise CrossingsError(f"line {number}: row {name} is not in the configuration")
            if not STATUS.fullmatch(status):
                raise CrossingsError(f"line {number}: row {name} has an unknown status {status!r}")
            outcome.rows[name] = (status.replace(" on the schematic", ""), detail)
        elif line.startswith("Not a sign-off."):
            ended = True
        else:
            raise CrossingsError(f"line {number} not understood: {line!r}")

    if not ended:
        raise CrossingsError("the closing line 'Not a sign-off. ...' is missing")
    if missing := [bench for bench in benches if bench not in ran]:
        raise CrossingsError(f"no line for bench {', '.join(missing)}")
    wanted = [name for name, row in rows.items() if row.figure.split(".")[0] in benches and not row.samples]
    if missing := [name for name in wanted if name not in outcome.rows]:
        raise CrossingsError(f"no line for row {', '.join(missing)}")

    for name, (status, detail) in outcome.rows.items():
        if status == "not measured":
            outcome.failures.append((rows[name].figure.split(".")[0], f"row {name} not measured: {detail}"))
    missed = any(status == "missed" and not rows[name].stretch for name, (status, _) in outcome.rows.items())
    if (returncode != 0) != bool(outcome.failures or missed):
        outcome.failures.append(("", f"signoff sim exited with {returncode}, which its lines do not explain"))
    return outcome


def read_summary(outcome, bench, changes, summary, number):
    # signoff sim shortens a long line to its first figures and "and N more"; the rows on
    # the figures it leaves out are still judged on their own lines.
    summary = re.sub(r" and \d+ more$", "", summary)
    pieces = summary.split(", ")
    if not FIGURE.fullmatch(pieces[0]):
        outcome.failures.append((bench, summary))
        return
    for piece in pieces:
        found = FIGURE.fullmatch(piece)
        if not found:
            raise CrossingsError(f"line {number}: {piece!r} is not NAME=VALUE")
        name, value = found[1], found[2]
        if value == "none":
            outcome.failures.append((bench, f"{name} has no value"))
            continue
        try:
            float(value)
        except ValueError:
            raise CrossingsError(f"line {number}: {name}={value} is not a number") from None
        outcome.figures[f"{bench}.{name}" + f" ({changes})" * bool(changes)] = value


# Runs

def own_settings(crossing):
    """The settings that signoff sim prints for a run at the crossing's own supply and temperature."""
    return f"temp={float(crossing.temp):.1f} vdd={crossing.vdd:g}"


def simulate(config, crossing, benches=BENCHES, folder=BUILD):
    # The crossing's own supply and temperature replace every row's sweep, so each bench
    # runs once here.
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *benches, "--corner", crossing.name,
               "--at", f"vdd={crossing.vdd:g}", "--at", f"temp={crossing.temp:g}",
               "--samples", "0", "-j", "1", "--out", str((folder / crossing.name).relative_to(ROOT))]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        return None, str(error)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{crossing.name}.log").write_text(done.stdout + done.stderr)
    return done.returncode, done.stdout


NODE_LINE = re.compile(r"(highest|lowest): (\S+) at (\S+) V, (pulse up|pulse down)")


def stress_nodes(folder):
    """{"highest": "NODE, POLARITY", "lowest": ...} from the one post.log of a stress run under FOLDER."""
    logs = sorted(folder.glob("spec/stress/*/post.log"))
    if len(logs) != 1:
        raise CrossingsError(f"expected one stress post.log under {folder}, found {len(logs)}")
    found = {match[1]: f"`{match[2]}`, {match[4]}" for match in NODE_LINE.finditer(logs[0].read_text())}
    if set(found) != {"highest", "lowest"}:
        raise CrossingsError(f"{logs[0]} names no highest or no lowest node")
    return found


def judge(outcome, rows):
    """{bench.figure: word} from the judgements that signoff printed for the rows on each figure."""
    judged = {}
    for name, (status, _) in outcome.rows.items():
        row = rows[name]
        if status == "missed" and not row.stretch:
            judged[row.figure] = "**MISSED**"
        elif status == "missed":
            judged.setdefault(row.figure, "missed (stretch)")
        elif status == "met":
            judged.setdefault(row.figure, "met")
    return judged


def stress_section(crossings, outcomes, nodes, rows):
    """The stress sweep, a crossing a line, with the node that set each extreme."""
    lines = ["", "## Stress over supply and temperature", "",
             "The `stress` bench was run once at every process at 1.62 and 1.98 V and 0 and 85 C, with the "
             "passives of the process's own corner. It saves every node of the top level, the follower and the "
             "bias through the pulse in both polarities, and prints the highest node above the supply and the "
             "lowest node, each with the node that set it and the polarity whose run did.", "",
             "| Crossing | `stress.node_over_v` | Highest node | `stress.node_min_v` | Lowest node | "
             "`stress.gate_offset_600ns_mv` |", "|---|---|---|---|---|---|"]
    for crossing, outcome, named in zip(crossings, outcomes, nodes):
        judged = judge(outcome, rows)
        if outcome.failures:
            lines.append(f"| `{crossing.name}` | **FAILED** | | **FAILED** | | **FAILED** |")
            continue
        cells = []
        for figure in ("node_over_v", "node_min_v", "gate_offset_600ns_mv"):
            key = f"stress.{figure}"
            cells.append(" ".join(filter(None, [outcome.figures.get(key, ""), judged.get(key)])))
        lines.append(f"| `{crossing.name}` | {cells[0]} | {named.get('highest', '')} | {cells[1]} | "
                     f"{named.get('lowest', '')} | {cells[2]} |")
    return lines


def document(crossings, outcomes, rows, date, stress=None):
    lines = [f"Generated by `make crossings` on {date}; do not edit.", "",
             "# Crossings of the specification's ranges", "",
             f"The shortest bench of every block ({', '.join(f'`{bench}`' for bench in BENCHES)}) was run once at "
             f"{len(crossings)} of the {len(CROSSINGS)} crossings of supply, temperature, process and passives, "
             "without mismatch, with every block as `signoff/etaclamp.toml` gives it (the drawn core extracted, "
             "the other blocks as schematics). Each figure is as `signoff sim` printed it, and so is the "
             "judgement of each row on it, every row being held at every crossing, including those that the "
             "specification sets at one corner only (`power`, at tt). A miss is marked **MISSED** and a bench "
             "that did not run **FAILED**.", "",
             "| Crossing | Process | Supply (V) | Temperature (C) | Passives |", "|---|---|---|---|---|"]
    lines += [f"| `{one.name}` | {one.process} | {one.vdd:.2f} | {one.temp} | {one.passives} |" for one in crossings]

    figures = list(dict.fromkeys(key for outcome in outcomes for key in outcome.figures))
    figures.sort(key=lambda key: BENCHES.index(key.split(".")[0]))
    failed = [{bench for bench, _ in outcome.failures} for outcome in outcomes]
    for bench in BENCHES:
        if not any(key.split(".")[0] == bench for key in figures) and any(bench in benches for benches in failed):
            figures.append(f"{bench}.")
    judged = [judge(outcome, rows) for outcome in outcomes]

    lines += ["", "## Figures", "", "| Figure | Rows | " + " | ".join(f"`{one.name}`" for one in crossings) + " |",
              "|---" * (len(crossings) + 2) + "|"]
    for key in figures:
        bench, base = key.split(".")[0], key.split(" ")[0]
        names = ", ".join(name for name, row in rows.items() if row.figure == base and not row.samples)
        cells = []
        for outcome, benches, judgement in zip(outcomes, failed, judged):
            if bench in benches or "" in benches:
                cells.append("**FAILED**")
            elif key in outcome.figures:
                cells.append(" ".join(filter(None, [outcome.figures[key], judgement.get(base)])))
            else:
                cells.append("")
        lines.append(f"| `{key.rstrip('.')}` | {names} | " + " | ".join(cells) + " |")

    if stress:
        lines += stress_section(*stress, rows)
        crossings = crossings + stress[0]
        outcomes = outcomes + stress[1]
    failures = [(crossing, bench, text) for crossing, outcome in zip(crossings, outcomes) for bench, text in outcome.failures]
    if failures:
        lines += ["", "## Failures", "", "| Crossing | Bench | What signoff sim printed |", "|---|---|---|"]
        lines += [f"| `{crossing.name}` | {bench or 'all'} | {text.replace('|', '/')} |" for crossing, bench, text in failures]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="*", help="crossings to run, all by default")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS, help=f"crossings run at once, at most {MOST_JOBS}")
    args = parser.parse_args()
    if not 1 <= args.jobs <= MOST_JOBS:
        parser.error(f"--jobs takes 1 to {MOST_JOBS}")
    known = {crossing.name for crossing in CROSSINGS + STRESS_CROSSINGS}
    if unknown := [name for name in args.names if name not in known]:
        parser.error(f"no crossing {', '.join(unknown)}; there are {', '.join(sorted(known))}")
    chosen = [crossing for crossing in CROSSINGS if not args.names or crossing.name in args.names]
    swept = [crossing for crossing in STRESS_CROSSINGS if not args.names or crossing.name in args.names]

    config = BUILD / "crossings.toml"
    write_config(config, CROSSINGS + STRESS_CROSSINGS)
    rows = load_rows(config)
    folder = BUILD / "stress"
    jobs = [(crossing, BENCHES, BUILD) for crossing in chosen] + [(crossing, STRESS, folder) for crossing in swept]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(lambda job: simulate(config, *job), jobs))

    outcomes, nodes = [], []
    for (crossing, benches, where), (returncode, output) in zip(jobs, done):
        if returncode is None:
            outcomes.append(Outcome(failures=[("", f"signoff could not be started: {output}")]))
            nodes.append({})
            continue
        log = (where / f"{crossing.name}.log").relative_to(ROOT)
        try:
            outcomes.append(parse(output, returncode, crossing.name, benches, rows, own_settings(crossing)))
        except CrossingsError as error:
            outcomes.append(Outcome(failures=[("", f"output not understood ({error}); see {log}")]))
        nodes.append({})
        if benches == STRESS:
            try:
                nodes[-1] = stress_nodes(where / crossing.name)
            except CrossingsError as error:
                outcomes[-1].failures.append(("stress", str(error)))

    count = len(chosen)
    DOCUMENT.write_text(document(chosen, outcomes[:count], rows, datetime.datetime.now(datetime.timezone.utc).date().isoformat(),
                                 (swept, outcomes[count:], nodes[count:])))
    failed = [job[0].name for job, outcome in zip(jobs, outcomes) if outcome.failures]
    print(f"wrote {DOCUMENT.relative_to(ROOT)}" + f"; failures at {', '.join(failed)}" * bool(failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
