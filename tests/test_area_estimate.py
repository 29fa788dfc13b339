"""Known-answer and bad-input tests for doc/area_estimate.py."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import area_estimate  # noqa: E402
from area_estimate import AreaError  # noqa: E402


def test_mos_footprint():
    line = "xmn out in nsrc vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=12 ad=17.4"
    assert area_estimate.footprint_um2(line) == pytest.approx(120 * 1.06)


def test_mim_footprint():
    assert area_estimate.footprint_um2("xcf in out sky130_fd_pr__cap_mim_m3_1 w=5 l=10") == pytest.approx(50)


def test_resistor_footprints():
    assert area_estimate.footprint_um2("xrf out in vss sky130_fd_pr__res_high_po_0p35 l=123") == pytest.approx(0.65 * 125)
    assert area_estimate.footprint_um2("xr3 src out vss sky130_fd_pr__res_high_po w=5.73 l=0.6") == pytest.approx(6.03 * 2.6)
    assert area_estimate.footprint_um2("xrd vdd dn vss sky130_fd_pr__res_high_po_5p73 l=0.52") == pytest.approx(6.03 * 2.52)


def test_other_lines_are_not_devices():
    assert area_estimate.footprint_um2("* comment w=5 l=5") is None
    assert area_estimate.footprint_um2("xtop in out en ready vdd 0 etaclamp_top") is None


def test_subcircuit_sum():
    text = (".subckt blk a b\nxc a b sky130_fd_pr__cap_mim_m3_1 w=2 l=3\n"
            "xm a b a a sky130_fd_pr__pfet_01v8 w=1 l=0.44\n.ends\n")
    assert area_estimate.device_area_um2(text, "blk") == pytest.approx(6 + 1.0)


@pytest.mark.parametrize("drawn, devices, density", [(200.0, 100.0, 2.0), (100.0, 200.0, 0.5)])
def test_estimate_scales_by_the_core_density(drawn, devices, density):
    found, blocks, total = area_estimate.estimate(drawn, devices, {"a": 10.0, "b": 30.0}, 5.0)
    assert found == pytest.approx(density)
    assert blocks == pytest.approx({"a": 10 * density, "b": 30 * density, "etaclamp_ctrl": 5.0})
    assert total == pytest.approx(drawn + 40 * density + 5)


def test_logic_area():
    stat = "   Chip area for module '\\etaclamp_ctrl': 32.531200\n"
    assert area_estimate.logic_area_um2(stat) == pytest.approx(32.5312 * area_estimate.LOGIC_OVERHEAD)


# Bad input

@pytest.mark.parametrize("line", [
    "xm a b c d sky130_fd_pr__nfet_01v8 l=0.15",
    "xm a b c d sky130_fd_pr__nfet_01v8 w=1x l=0.15",
    "xq a b c sky130_fd_pr__npn_05v5_W1p00L1p00 m=1",
])
def test_bad_device_fails(line):
    with pytest.raises(AreaError):
        area_estimate.footprint_um2(line)


def test_missing_subcircuit_fails():
    with pytest.raises(AreaError):
        area_estimate.device_area_um2(".subckt other a\n.ends\n", "blk")


def test_missing_logic_area_fails():
    with pytest.raises(AreaError):
        area_estimate.logic_area_um2("Number of cells: 3\n")
