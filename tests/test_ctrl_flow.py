"""Known answers and bad inputs for the readouts of the etaclamp_ctrl flow script."""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import ctrl_flow  # noqa: E402
from ctrl_flow import FlowError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TIMING = (CASES / "ctrl_timing_slow.log").read_text()
SLACK_LINES = [line for line in TIMING.splitlines() if line.startswith("slack ")]


# Router report

def test_clean_report():
    assert ctrl_flow.count_route_violations(CASES / "ctrl_route_drc_clean.rpt") == 0


def test_two_violations():
    assert ctrl_flow.count_route_violations(CASES / "ctrl_route_drc_two.rpt") == 2


@pytest.mark.parametrize("change", ["cut", "garble"])
def test_broken_report(tmp_path, change):
    lines = (CASES / "ctrl_route_drc_two.rpt").read_text().splitlines()
    if change == "cut":
        lines = lines[:4]
    else:
        lines[2] = lines[2].replace("on Layer met1", "met1")
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("\n".join(lines) + "\n")
    with pytest.raises(FlowError):
        ctrl_flow.count_route_violations(report)


def test_missing_report(tmp_path):
    with pytest.raises(FlowError, match="not found"):
        ctrl_flow.count_route_violations(tmp_path / "5_route_drc.rpt")


# Slack

def test_worst_slack():
    assert ctrl_flow.worst_slack(TIMING) == pytest.approx(0.327038)


@pytest.mark.parametrize("position", [0, -1])
def test_worst_slack_either_place(position):
    # A hold miss first or last in the printout
    lines = list(SLACK_LINES)
    index = range(len(lines))[position]
    words = lines[index].split()
    lines[index] = " ".join(words[:4] + ["-0.25"])
    assert ctrl_flow.worst_slack("\n".join(lines)) == pytest.approx(-0.25)
    assert ctrl_flow.worst_slack("\n".join(reversed(lines))) == pytest.approx(-0.25)


@pytest.mark.parametrize("change", ["drop", "none", "twice", "garble", "extra", "infinite"])
def test_broken_slack(change):
    lines = list(SLACK_LINES)
    words = lines[3].split()
    if change == "drop":
        del lines[3]
    elif change == "none":
        lines[3] = " ".join(words[:4] + ["none"])
    elif change == "twice":
        lines.append(lines[3])
    elif change == "garble":
        lines[3] = " ".join(words[:4] + ["1.2O"])
    elif change == "extra":
        lines[3] += " ns"
    else:
        lines[3] = " ".join(words[:4] + ["1e+30"])
    with pytest.raises(FlowError):
        ctrl_flow.worst_slack("\n".join(lines))


def test_no_printout():
    with pytest.raises(FlowError, match="no slack"):
        ctrl_flow.worst_slack("")


# Flow set-up

def test_timing_script():
    final = {"odb": "6_final.odb", "sdc": "6_final.sdc", "spef": "6_final.spef"}
    script = ctrl_flow.timing_script(final, ["slow_a.lib", "slow_b.lib"])
    lines = script.splitlines()
    assert "set_timing_derate -early 0.95" in lines
    assert "set_timing_derate -late 1.05" in lines
    assert "read_liberty slow_a.lib" in lines and "read_liberty slow_b.lib" in lines
    assert "read_spef 6_final.spef" in lines
    assert "en en_i en en_n en ready ready_b ready" in script


def make_command(folder):
    return ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={ctrl_flow.CONFIG}", f"WORK_HOME={folder}"]


def test_flow_corners(tmp_path):
    slow = ctrl_flow.flow_variable(make_command(tmp_path), "SLOW_LIB_FILES")
    fast = ctrl_flow.flow_variable(make_command(tmp_path), "FAST_LIB_FILES")
    assert [Path(path).name for path in slow] == ["sky130_fd_sc_hd__ss_100C_1v60.lib"]
    assert [Path(path).name for path in fast] == ["sky130_fd_sc_hd__ff_n40C_1v95.lib"]
    assert all(Path(path).is_file() for path in slow + fast)


def test_unset_flow_variable(tmp_path):
    with pytest.raises(FlowError):
        ctrl_flow.flow_variable(make_command(tmp_path), "NO_SUCH_VARIABLE")


def test_flow_without_orfs(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "missing"))
    assert ctrl_flow.main() != 0
    assert " = " not in capsys.readouterr().out
