"""Known answers and bad inputs for the Icarus testbenches of etaclamp_ctrl."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ctrl_bench  # noqa: E402
import ctrl_reset  # noqa: E402
from ctrl_bench import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
BENCH = ("etaclamp_ctrl_tb", [ctrl_bench.BENCHES / "etaclamp_ctrl_tb.sv", ctrl_bench.MODEL], "failures")
RESET = ("etaclamp_ctrl_reset_tb", [ctrl_bench.BENCHES / "reset_tb.sv"], "unknown")


def rtl_view(source):
    return {"rtl": ([source], ())}


def gate_view(netlist):
    return {"netlist": ([netlist, *ctrl_bench.cell_models()], ctrl_bench.GATE_DEFINES)}


def run(tmp_path, bench, design_views):
    top, files, noun = bench
    return ctrl_bench.run_views(tmp_path, top, files, noun, design_views)


# Known answers
# The testbench visits each of its six input states ten times and compares
# each output twice a visit, so an output wrong in one state gives 20 failures.

def test_bench_passes_rtl_and_gates(tmp_path):
    views = {**rtl_view(ctrl_bench.RTL), **gate_view(CASES / "ctrl_gates.v")}
    assert run(tmp_path, BENCH, views) == (840, 0)


def test_bench_counts_ready_or(tmp_path):
    # ready is wrong with en high and ready_b low, and with en low and ready_b high, unknown or floating
    assert run(tmp_path, BENCH, rtl_view(CASES / "ctrl_ready_or.sv")) == (420, 80)


def test_bench_counts_buffered_en_n(tmp_path):
    assert run(tmp_path, BENCH, gate_view(CASES / "ctrl_gates_en_n_buffered.v")) == (420, 120)


def test_reset_passes_rtl_and_gates(tmp_path):
    views = {**rtl_view(ctrl_bench.RTL), **gate_view(CASES / "ctrl_gates.v")}
    assert run(tmp_path, RESET, views) == (84, 0)


def test_reset_counts_ready_or(tmp_path):
    # Four settled states have en low with ready_b unknown or floating, each looked at twice
    assert run(tmp_path, RESET, rtl_view(CASES / "ctrl_ready_or.sv")) == (42, 8)


# Result lines

def test_result_read():
    text = "FAIL at 1 ns\nFAIL at 2 ns\nresult: 420 checks, 2 failures\n"
    assert ctrl_bench.read_result(text, "failures") == (420, 2)


@pytest.mark.parametrize("text", [
    "",
    "result: 420 checks, 0 failures\nresult: 420 checks, 0 failures\n",
    "result: 420 checks, two failures\n",
    "result: 420 checks, 0 unknown\n",
    "result: 0 checks, 0 failures\n",
    "FAIL at 1 ns\nresult: 420 checks, 0 failures\n",
    "result: 420 checks, 1 failures\n",
])
def test_result_garbled(text):
    with pytest.raises(BenchError):
        ctrl_bench.read_result(text, "failures")


@pytest.mark.parametrize("counts", [(420, 300), (300, 420)])
def test_views_must_agree(tmp_path, monkeypatch, counts):
    texts = {f"etaclamp_ctrl_tb_{view}": f"result: {count} checks, 0 failures\n" for view, count in zip(("rtl", "netlist"), counts)}
    monkeypatch.setattr(ctrl_bench, "simulate", lambda folder, name, *rest: texts[name])
    views = {"rtl": ([], ()), "netlist": ([], ())}
    with pytest.raises(BenchError, match="different numbers of checks"):
        run(tmp_path, BENCH, views)


# Runs that cannot finish

def test_fatal_stop_fails(tmp_path):
    with pytest.raises(BenchError, match="vvp exited"):
        ctrl_bench.simulate(tmp_path, "fatal", "etaclamp_ctrl_tb", [CASES / "ctrl_tb_fatal.sv"])


def test_compile_error_fails(tmp_path):
    with pytest.raises(BenchError, match="iverilog failed"):
        run(tmp_path, BENCH, rtl_view(CASES / "ctrl_timing_slow.log"))


def test_missing_source_fails(tmp_path):
    with pytest.raises(BenchError, match="not found"):
        run(tmp_path, BENCH, gate_view(tmp_path / "missing.v"))


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="iverilog is not on PATH"):
        run(tmp_path, BENCH, rtl_view(ctrl_bench.RTL))


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BenchError, match="PDK_ROOT"):
        ctrl_bench.views()


# Commands

@pytest.mark.parametrize("command, figure", [(ctrl_bench, "failures = 0"), (ctrl_reset, "unknown_outputs = 0")])
def test_command_prints_figures(tmp_path, monkeypatch, capsys, command, figure):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(ctrl_bench, "NETLIST", CASES / "ctrl_gates.v")
    assert command.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert figure in lines
    assert any(line.startswith("checks = ") for line in lines)


@pytest.mark.parametrize("command, figure", [(ctrl_bench, "failures"), (ctrl_reset, "unknown_outputs")])
def test_command_without_netlist_fails(tmp_path, monkeypatch, capsys, command, figure):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(ctrl_bench, "NETLIST", tmp_path / "missing.v")
    assert command.main() != 0
    assert f"{figure} =" not in capsys.readouterr().out
