"""Self-checking testbench of etaclamp_ctrl in Icarus, on the RTL and on the synthesised netlist."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "ctrl"
MODEL = BENCHES / "etaclamp_ctrl_model.sv"
RTL = ROOT / "rtl" / "etaclamp_ctrl.sv"
NETLIST = ROOT / "build" / "ctrl" / "etaclamp_ctrl.v"
GATE_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")


class BenchError(Exception):
    pass


def run_folder(name):
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def cell_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    return [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


def views():
    """Sources and defines of each design view that the testbenches simulate."""
    return {
        "rtl": ([RTL], ()),
        "netlist": ([NETLIST, *cell_models()], GATE_DEFINES),
    }


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def simulate(folder, name, top, files, defines=()):
    """Compile `files` with `top` as the root and run it; the simulator's printout."""
    for path in files:
        if not Path(path).is_file():
            raise BenchError(f"{path} not found")
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    image.unlink(missing_ok=True)

    command = [tool("iverilog"), "-g2012", *defines, "-s", top, "-o", str(image), *map(str, files)]
    compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log.write_text(" ".join(command) + "\n" + compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"{name}: iverilog failed, see {log}")

    run = subprocess.run([tool("vvp"), "-n", str(image)], cwd=folder, capture_output=True, text=True)
    with log.open("a") as out:
        out.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {run.returncode}, see {log}")
    return run.stdout


def read_result(text, noun):
    """Checks and misses from a testbench's printout, which must end with one result line."""
    found = re.findall(rf"^result: (\d+) checks, (\d+) {noun}$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"expected one result line with {noun}, found {len(found)}")
    checks, misses = (int(value) for value in found[0])
    if checks == 0:
        raise BenchError("the testbench made no checks")

    # Every miss prints one FAIL line
    reported = len(re.findall(r"^FAIL\b", text, re.M))
    if reported != misses:
        raise BenchError(f"the result line gives {misses} {noun} but {reported} FAIL lines were printed")
    return checks, misses


def run_views(folder, top, bench_files, noun, design_views):
    """Total checks and misses of one testbench over the design views."""
    totals = []
    for view, (sources, defines) in design_views.items():
        text = simulate(folder, f"{top}_{view}", top, [*bench_files, *sources], defines)
        checks, misses = read_result(text, noun)
        for line in text.splitlines():
            if line.startswith("FAIL"):
                print(f"{view}: {line}")
        print(f"{view}: {checks} checks, {misses} {noun}")
        totals.append((checks, misses))

    # The views run the same testbench, so a different count means one stopped early
    if len({checks for checks, _ in totals}) != 1:
        raise BenchError(f"the views made different numbers of checks: {[checks for checks, _ in totals]}")
    return sum(checks for checks, _ in totals), sum(misses for _, misses in totals)


def main():
    try:
        bench_files = [BENCHES / "etaclamp_ctrl_tb.sv", MODEL]
        checks, failures = run_views(run_folder("ctrl_bench"), "etaclamp_ctrl_tb", bench_files, "failures", views())
    except (OSError, BenchError) as error:
        print(f"ctrl_bench: {error}", file=sys.stderr)
        return 1
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
