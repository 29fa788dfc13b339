"""Stock OpenROAD flow on etaclamp_ctrl, then its slow and fast timing with a 5% derate."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "etaclamp_ctrl"
PLATFORM = "sky130hd"
CORES = 2
CORNERS = ("slow", "fast")
DERATE = 0.05
PATHS = (("en", "en_i"), ("en", "en_n"), ("en", "ready"), ("ready_b", "ready"))
CHECKS = ("max", "min")

TIMING_SCRIPT = """\
read_db {odb}
{liberty}
read_sdc {sdc}
read_spef {spef}
set_timing_derate -early {early}
set_timing_derate -late {late}
foreach check {{{checks}}} {{
    foreach {{from to}} {{{paths}}} {{
        set found [find_timing_paths -from [get_ports $from] -to [get_ports $to] -path_delay $check]
        if {{[llength $found] == 1}} {{
            puts "slack $check $from $to [get_property [lindex $found 0] slack]"
        }} else {{
            puts "slack $check $from $to none"
        }}
    }}
}}
exit
"""

DRC_LINES = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"srcs:( .*)?"),
    re.compile(r"bbox = \( [-\d.e]+, [-\d.e]+ \) - \( [-\d.e]+, [-\d.e]+ \) on Layer \S+"),
)


class FlowError(Exception):
    pass


def count_route_violations(path):
    """Violations in the detailed router's DRC report, three lines each."""
    if not path.is_file():
        raise FlowError(f"{path} not found")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) % len(DRC_LINES):
        raise FlowError(f"{path}: {len(lines)} lines do not make whole violations")
    for number, line in enumerate(lines):
        if not DRC_LINES[number % len(DRC_LINES)].fullmatch(line):
            raise FlowError(f"{path}: unexpected line {line!r}")
    return len(lines) // len(DRC_LINES)


def worst_slack(text):
    """Worst slack over every constrained path of the timing printout, in ns."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        words = line.split()
        if len(words) != 5:
            raise FlowError(f"unparsed line {line!r}")
        key = tuple(words[1:4])
        if key in slacks:
            raise FlowError(f"path {' '.join(key)} printed twice")
        if words[4] == "none":
            raise FlowError(f"no {key[0]} path from {key[1]} to {key[2]}")
        try:
            slack = float(words[4])
        except ValueError:
            raise FlowError(f"unparsed slack in {line!r}") from None
        if not abs(slack) < 1e3:
            raise FlowError(f"slack {words[4]} of {' '.join(key)} is not a constrained figure")
        slacks[key] = slack

    wanted = {(check, start, end) for check in CHECKS for start, end in PATHS}
    missing = wanted - set(slacks)
    if missing:
        raise FlowError(f"no slack for {sorted(missing)}")
    return min(slacks.values())


def timing_script(final, liberty):
    """OpenROAD commands that print the slack of every path at one corner."""
    return TIMING_SCRIPT.format(
        odb=final["odb"], sdc=final["sdc"], spef=final["spef"],
        liberty="\n".join(f"read_liberty {path}" for path in liberty),
        early=f"{1 - DERATE:.2f}", late=f"{1 + DERATE:.2f}", checks=" ".join(CHECKS),
        paths=" ".join(f"{start} {end}" for start, end in PATHS))


def flow_variable(make, name):
    """A variable of the flow's own configuration, as make prints it."""
    result = subprocess.run([*make, f"print-{name}"], capture_output=True, text=True)
    found = re.findall(rf"^{name}: (.*)$", result.stdout, re.M)
    if result.returncode != 0 or len(found) != 1 or not found[0].split():
        raise FlowError(f"make print-{name} failed: {result.stderr.strip()}")
    return found[0].split()


def main():
    try:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home or not Path(flow_home, "Makefile").is_file():
            raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
        for name in ("make", "openroad"):
            if shutil.which(name) is None:
                raise FlowError(f"{name} is not on PATH")
        folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "ctrl_flow"
        folder = folder.resolve()
        make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}", f"NUM_CORES={CORES}"]

        # Flow from a clean work area
        for part in ("logs", "objects", "reports", "results"):
            shutil.rmtree(folder / part, ignore_errors=True)
        folder.mkdir(parents=True, exist_ok=True)
        with (folder / "flow.log").open("w") as log:
            if subprocess.run(make, stdout=log, stderr=subprocess.STDOUT).returncode != 0:
                raise FlowError(f"the flow failed, see {folder / 'flow.log'}")

        results = folder / "results" / PLATFORM / DESIGN / "base"
        reports = folder / "reports" / PLATFORM / DESIGN / "base"
        violations = count_route_violations(reports / "5_route_drc.rpt")

        # Sign-off timing, one corner a session, against the project's own constraints
        final = {kind: results / f"6_final.{kind}" for kind in ("odb", "spef")}
        final["sdc"] = ROOT / "flow" / f"{DESIGN}.sdc"
        for path in final.values():
            if not path.is_file():
                raise FlowError(f"{path} not found")
        slack = {}
        for corner in CORNERS:
            liberty = flow_variable(make, f"{corner.upper()}_LIB_FILES")
            script = folder / f"timing_{corner}.tcl"
            script.write_text(timing_script(final, liberty))
            run = subprocess.run(["openroad", "-no_init", "-exit", "-threads", "1", str(script)],
                                 cwd=folder, capture_output=True, text=True)
            (folder / f"timing_{corner}.log").write_text(run.stdout + run.stderr)
            if run.returncode != 0:
                raise FlowError(f"timing at the {corner} corner failed, see timing_{corner}.log")
            slack[corner] = worst_slack(run.stdout)
    except (OSError, FlowError) as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {slack[corner]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
