"""Tests of benches/crossings.py on a saved output of signoff sim."""

import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import crossings  # noqa: E402
from crossings import CrossingsError, Row  # noqa: E402

SAMPLE = (ROOT / "tests" / "cases" / "crossings_sim_sf_1v62_0c_high.txt").read_text()
CORNER = "sf_1v62_0c_high"
# The benches in the saved output
BENCHES = ("ac", "pulse", "pulse_off", "wake", "powerdown", "startup", "loop")

ROWS = {
    "gain": Row("ac.gain_db"),
    "flatness": Row("ac.flatness_db"),
    "gain_mismatch": Row("ac.gain_db", samples=100),
    "clamp_low": Row("pulse.vin_min_v"),
    "clamp_high": Row("pulse.vin_over_v"),
    "recovery": Row("pulse.echo_error_db"),
    "wake": Row("wake.settle_ns"),
    "power": Row("wake.power_mw"),
    "powerdown_current": Row("powerdown.idd_ua", stretch=True),
    "lna_stability": Row("loop.lna_pm_deg"),
    "limiter_stability": Row("loop.limiter_pm_deg"),
    "startup": Row("startup.bias_ratio"),
    "function": Row("frame.echo_gain_db"),
}


def parse(text, returncode=1):
    return crossings.parse(text, returncode, CORNER, BENCHES, ROWS)


def replace_line(text, start, new):
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith(start)]
    assert len(found) == 1, start
    lines[found[0]:found[0] + 1] = [new] if new is not None else []
    return "\n".join(lines) + "\n"


# Known answers

def test_sample_figures_and_judgements():
    outcome = parse(SAMPLE)
    assert outcome.failures == []
    assert len(outcome.figures) == 75
    assert outcome.figures["pulse.echo_error_db"] == "3.0371"
    assert outcome.figures["pulse.clamp_n_600ns_ua"] == "53.059"
    assert outcome.figures["powerdown.idd_ua (temp=85)"] == "0.58253"
    assert outcome.figures["startup.enable_a"] == "2.0011e-06"
    assert outcome.rows["recovery"][0] == "missed"
    assert outcome.rows["clamp_low"] == ("met", "-0.3504 V (at least -0.5) at sf_1v62_0c_high")
    assert len(outcome.rows) == 11
    assert crossings.judge(outcome, ROWS) == {
        "ac.gain_db": "met", "ac.flatness_db": "met", "pulse.vin_min_v": "met", "pulse.vin_over_v": "met",
        "pulse.echo_error_db": "**MISSED**", "wake.settle_ns": "met", "wake.power_mw": "met", "powerdown.idd_ua": "met",
        "loop.lna_pm_deg": "met", "loop.limiter_pm_deg": "met", "startup.bias_ratio": "met",
    }


def test_stretch_miss_is_not_binding():
    text = SAMPLE.replace("row recovery, missed", "row recovery, met")
    text = text.replace("row powerdown_current, met", "row powerdown_current, missed")
    outcome = parse(text, returncode=0)
    assert outcome.failures == []
    assert crossings.judge(outcome, ROWS)["powerdown.idd_ua"] == "missed (stretch)"


def test_failed_bench():
    fault = "the post of bench pulse exited with 1: MeasureError; see build/crossings/sf_1v62_0c_high/spec/pulse/sf_1v62_0c_high/post.log"
    text = replace_line(SAMPLE, "pulse sf_", f"pulse {CORNER}: {fault}")
    for row in ("clamp_low", "clamp_high", "recovery"):
        text = replace_line(text, f"row {row},", f"row {row}, not measured: 1 of 1 runs gave no value: at {CORNER}, {fault}")
    outcome = parse(text)
    assert ("pulse", fault) in outcome.failures
    assert [bench for bench, _ in outcome.failures] == ["pulse"] * 4
    assert not any(key.startswith("pulse.") for key in outcome.figures)


def test_figure_without_value_fails():
    outcome = parse(SAMPLE.replace("off_vin_min_v=-0.8619", "off_vin_min_v=none"))
    assert outcome.failures == [("pulse_off", "off_vin_min_v has no value")]


def test_exit_status_that_the_lines_do_not_explain():
    outcome = parse(SAMPLE, returncode=0)
    assert [bench for bench, _ in outcome.failures] == [""]
    assert "exited with 0" in outcome.failures[0][1]


# Garbled and missing lines

@pytest.mark.parametrize("change, message", [
    (lambda text: replace_line(text, "Not a sign-off.", None), "closing line"),
    (lambda text: replace_line(text, "loop sf_", None), "no line for bench loop"),
    (lambda text: replace_line(text, "row startup,", None), "no line for row startup"),
    (lambda text: text.replace("vin_min_v=-0.3504", "vin_min_v=-0.35O4"), "is not a number"),
    (lambda text: text.replace("lna_a0=36.688, ", "lna_a0 36.688, "), "is not NAME=VALUE"),
    (lambda text: text.replace("row gain, met on", "row gain, passed on"), "unknown status"),
    (lambda text: text.replace("row gain,", "row gain2,"), "not in the configuration"),
    (lambda text: text.replace("wake sf_1v62_0c_high:", "wake ss:"), "not understood"),
    (lambda text: text + "extra\n", "after the closing line"),
    (lambda text: "", "closing line"),
], ids=["no closing line", "no bench line", "no row line", "letter in a value", "no equals sign",
        "unknown status", "unknown row", "other corner", "line after the end", "empty"])
def test_garbled_output_fails(change, message):
    with pytest.raises(CrossingsError, match=re.escape(message)):
        parse(change(SAMPLE))


# Document and configuration

def test_document_marks_misses_and_failures():
    good = parse(SAMPLE)
    broken = crossings.Outcome(failures=[("", "signoff could not be started: No such file")])
    chosen = [crossings.CROSSINGS[5], crossings.CROSSINGS[10]]
    assert chosen[0].name == CORNER
    text = crossings.document(chosen, [good, broken], ROWS, "2026-01-02")
    lines = text.splitlines()
    assert lines[0] == "Generated by `make crossings` on 2026-01-02; do not edit."
    echo = next(line for line in lines if line.startswith("| `pulse.echo_error_db`"))
    assert echo == "| `pulse.echo_error_db` | recovery | 3.0371 **MISSED** | **FAILED** |"
    assert "| `tt_1v98_85c_typical` | all | signoff could not be started: No such file |" in lines


def test_config_has_every_crossing_and_pulse_off_once(tmp_path):
    path = tmp_path / "crossings.toml"
    crossings.write_config(path, crossings.CROSSINGS)
    data = tomllib.loads(path.read_text())
    assert data["include"] == "signoff/etaclamp.toml"
    corners = {corner["name"]: corner for corner in data["corner"]}
    assert len(corners) == 11
    assert corners["sf_1v62_0c_high"] == {"name": "sf_1v62_0c_high", "process": "sf", "vdd": 1.62, "temp": 0, "res": "high", "cap": "high"}
    assert corners["tt_1v98_85c_typical"] == {"name": "tt_1v98_85c_typical", "process": "tt", "vdd": 1.98, "temp": 85}
    project = tomllib.loads((ROOT / "signoff" / "etaclamp.toml").read_text())
    names = [bench["name"] for bench in data.get("bench", []) + project["bench"]]
    assert names.count("pulse_off") == 1


def test_own_settings_leave_the_names():
    text = SAMPLE.replace(f"{CORNER}:", f"{CORNER} temp=0.0 vdd=1.62:")
    outcome = crossings.parse(text, 1, CORNER, BENCHES, ROWS, "temp=0.0 vdd=1.62")
    assert outcome.figures == parse(SAMPLE).figures
    other = crossings.parse(text, 1, CORNER, BENCHES, ROWS, "temp=85.0 vdd=1.62")
    assert "ac.gain_db (temp=0.0)" in other.figures and "ac.gain_db" not in other.figures


def test_own_settings_of_a_crossing():
    crossing = next(crossing for crossing in crossings.CROSSINGS if crossing.name == "ff_1v98_0c_low")
    assert crossings.own_settings(crossing) == "temp=0.0 vdd=1.98"


def test_shortened_line_keeps_its_figures():
    line = next(line for line in SAMPLE.splitlines() if line.startswith("startup "))
    text = SAMPLE.replace(line, line + " and 4 more")
    assert parse(text).figures == parse(SAMPLE).figures


# Stress sweep

STRESS_ROWS = {
    "node_high": Row("stress.node_over_v"),
    "node_low": Row("stress.node_min_v"),
}
STRESS_OUTPUT = """stress sf_1v98_0c_high temp=0.0 vdd=1.98: pulse_start_ns=100, echo_start_ns=700, node_over_v=1.0305, node_min_v=-0.2956, gate_offset_600ns_mv=39.01
row node_high, missed: 1.0305 V (at most 0.7) at sf_1v98_0c_high temp=0.0 vdd=1.98
row node_low, met: -0.2956 V (at least -0.7) at sf_1v98_0c_high temp=0.0 vdd=1.98
Not a sign-off. Schematic of etaclamp_follower; runs in build/crossings/stress/sf_1v98_0c_high/spec
"""
STRESS_LOG = """node_over_v = 1.0305
node_min_v = -0.2956
gate_offset_600ns_mv = 39.01
highest: v(xtop.xfol.gn) at 3.0105 V, pulse up
lowest: v(in) at -0.2956 V, pulse down
"""


def stress_folder(tmp_path, text=STRESS_LOG, runs=("sf_temp_0.0_vdd_1.98",)):
    for run in runs:
        folder = tmp_path / "spec" / "stress" / run
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(text)
    return tmp_path


def test_stress_sweep_has_every_process_supply_and_temperature():
    names = [crossing.name for crossing in crossings.STRESS_CROSSINGS]
    assert len(set(names)) == 20
    assert "sf_1v98_0c_high" in names and "ff_1v62_85c_low" in names and "tt_1v98_0c_typical" in names
    assert {(crossing.process, crossing.passives) for crossing in crossings.STRESS_CROSSINGS} == set(crossings.CORNER_PASSIVES.items())


def test_stress_nodes_of_a_run(tmp_path):
    assert crossings.stress_nodes(stress_folder(tmp_path)) == {
        "highest": "`v(xtop.xfol.gn)`, pulse up", "lowest": "`v(in)`, pulse down"}


@pytest.mark.parametrize("text, runs, message", [
    (STRESS_LOG.replace("highest:", "top:"), ("sf",), "names no highest or no lowest node"),
    (STRESS_LOG, (), "found 0"),
    (STRESS_LOG, ("sf", "sf_temp_0.0_vdd_1.98"), "found 2"),
], ids=["no highest", "no run", "two runs"])
def test_stress_nodes_reject(tmp_path, text, runs, message):
    with pytest.raises(CrossingsError, match=re.escape(message)):
        crossings.stress_nodes(stress_folder(tmp_path, text, runs))


def test_document_has_the_stress_sweep(tmp_path):
    swept = [next(one for one in crossings.STRESS_CROSSINGS if one.name == "sf_1v98_0c_high")]
    outcome = crossings.parse(STRESS_OUTPUT, 1, swept[0].name, crossings.STRESS, STRESS_ROWS, "temp=0.0 vdd=1.98")
    assert outcome.failures == []
    nodes = [crossings.stress_nodes(stress_folder(tmp_path))]
    broken = crossings.Outcome(failures=[("stress", "expected one stress post.log")])
    text = crossings.document([], [], STRESS_ROWS, "2026-01-02", (swept * 2, [outcome, broken], nodes + [{}]))
    lines = text.splitlines()
    assert ("| `sf_1v98_0c_high` | 1.0305 **MISSED** | `v(xtop.xfol.gn)`, pulse up | -0.2956 met | "
            "`v(in)`, pulse down | 39.01 |") in lines
    assert "| `sf_1v98_0c_high` | **FAILED** | | **FAILED** | | **FAILED** |" in lines
    assert "| `sf_1v98_0c_high` | stress | expected one stress post.log |" in lines
