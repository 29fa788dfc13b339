"""Known-answer and bad-input tests for benches/noise_budget.py."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise_budget  # noqa: E402
from noise_budget import BudgetError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
BAND = 120e6 - 10e6


def divider_log(folder, transducer, termination):
    deck = folder / f"divider_{transducer}_{termination}.sp"
    text = (CASES / "noise_budget_divider.sp").read_text()
    text = text.replace("rtransducer=1k rtermination=3k", f"rtransducer={transducer} rtermination={termination}")
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    return result.stdout


def divider_noise(own, other):
    # Thermal noise of one resistor through the divider that the other makes
    return math.sqrt(4 * BOLTZMANN * KELVIN * own * (other / (own + other)) ** 2 * BAND)


# Known answers, both orders

@pytest.mark.parametrize("transducer, termination", [(1e3, 3e3), (3e3, 1e3)])
def test_divider_blocks(tmp_path, transducer, termination):
    total, devices = noise_budget.read_totals(divider_log(tmp_path, transducer, termination))
    blocks = noise_budget.budget(total, devices)
    assert set(blocks) == {"transducer", "load"}
    assert blocks["transducer"] == pytest.approx(divider_noise(transducer, termination), rel=0.01)
    assert blocks["load"] == pytest.approx(divider_noise(termination, transducer), rel=0.01)
    assert total == pytest.approx(math.hypot(blocks["transducer"], blocks["load"]), rel=0.01)


def test_blocks_by_path():
    assert noise_budget.block_of("m.xtop.xcore.xlna.xmn.msky130_fd_pr__nfet_01v8_lvt") == "lna"
    assert noise_budget.block_of("r.xtop.xcore.xlna.xrf.rbody") == "feedback"
    assert noise_budget.block_of("m.xtop.xcore.xlim.xmcn.msky130_fd_pr__nfet_01v8") == "limiter"
    assert noise_budget.block_of("r.xtop.xcore.rx12") == "core"
    assert noise_budget.block_of("r.xtop.xfol.xr7.rbody") == "follower"
    assert noise_budget.block_of("dpair2") == "pulser"
    assert noise_budget.block_of("m.xenbuf.x0.msky130_fd_pr__nfet_01v8") == "other"


# Bad input

def test_no_total_fails():
    with pytest.raises(BudgetError):
        noise_budget.read_totals("onoise_total_rtx = 1e-6\nonoise_total_rtx_thermal = 1e-6\n")


def test_no_devices_fails():
    with pytest.raises(BudgetError):
        noise_budget.read_totals("onoise_total = 1e-6\n")


@pytest.mark.parametrize("word", ["nan", "-1e-6", "1.0e-6x"])
def test_garbled_value_fails(word):
    with pytest.raises(BudgetError):
        noise_budget.read_totals(f"onoise_total = 1e-6\nonoise_total_rtx = {word}\nonoise_total_rtx_thermal = 1e-6\n")


def test_missing_device_fails():
    text = "onoise_total = 2e-6\nonoise_total_rtx = 1e-6\nonoise_total_rtx_thermal = 1e-6\n"
    total, devices = noise_budget.read_totals(text)
    with pytest.raises(BudgetError):
        noise_budget.budget(total, devices)
