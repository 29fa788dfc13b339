"""Known-answer and bad-input tests for the pulse-rate limit of the clamp current paths."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[0:0] = [str(ROOT / "benches"), str(ROOT / "layout")]
import electromigration as em  # noqa: E402
import etaclamp_core as layout  # noqa: E402


def pulse(amplitude, width, step=10e-12, stop=100e-9, start=20e-9):
    time = np.arange(0.0, stop + step / 2, step)
    current = np.where((time >= start - step / 2) & (time <= start + width + step / 2), amplitude, 0.0)
    return time, current


# Wires and cuts

def test_single_metal_takes_its_rating():
    assert em.wire_capacity_ma({"met2": 1.0}) == pytest.approx((2.8, 6.1))
    assert em.wire_capacity_ma({"met3": 2.0}) == pytest.approx((13.6, 29.8))


def test_stack_divides_by_conductance():
    # Metal 3 takes 21.3/29.3 of the current, so it reaches its rating first
    share = (1 / 0.047) / (1 / 0.047 + 1 / 0.125)
    average, rms = em.wire_capacity_ma({"met2": 1.0, "met3": 1.0})
    assert average == pytest.approx(6.8 / share, rel=1e-6)
    assert rms == pytest.approx(14.9 / share, rel=1e-6)
    assert average == pytest.approx(9.357, abs=0.01)


def test_cuts_and_parallel_pieces():
    assert em.piece_capacity_ma({"name": "vias", "cut": ("via1", 9), "parallel": 30}) == pytest.approx((78.3, None))
    average, rms = em.piece_capacity_ma({"name": "strips", "metals": {"met1": 0.26}, "parallel": 30})
    assert (average, rms) == pytest.approx((2.8 * 0.26 * 30, 6.1 * 0.26 * 30))


@pytest.mark.parametrize("piece, message", [
    ({"name": "a", "metals": {"li1": 1.0}}, "no current rating for li1"),
    ({"name": "a", "metals": {"met2": 0.0}}, "met2 is 0.0 um wide"),
    ({"name": "a", "metals": {}}, "at least one metal"),
    ({"name": "a", "cut": ("licon", 4)}, "no current rating for licon"),
    ({"name": "a", "cut": ("via2", 0)}, "0 cuts"),
    ({"name": "a", "metals": {"met2": 1.0}, "parallel": 0}, "0 pieces"),
])
def test_bad_pieces_fail(piece, message):
    with pytest.raises(em.RatingError, match=message):
        em.piece_capacity_ma(piece)


# Pulse records

def test_integrals_of_a_rectangular_pulse():
    # 40 mA for 10 ns, of either sign
    for sign in (1, -1):
        charge, square = em.pulse_integrals(*pulse(sign * 40e-3, 10e-9))
        assert charge == pytest.approx(0.4e-9, rel=2e-3)
        assert square == pytest.approx(16e-12, rel=2e-3)


@pytest.mark.parametrize("change, message", [
    (lambda time, current: (time[::-1], current), "does not rise"),
    (lambda time, current: (time, np.where(time > 50e-9, np.nan, current)), "not finite"),
    (lambda time, current: (time, current[:-1]), "matching"),
    (lambda time, current: (time, 0 * current), "no charge"),
])
def test_bad_records_fail(change, message):
    with pytest.raises(em.RatingError, match=message):
        em.pulse_integrals(*change(*pulse(40e-3, 10e-9)))


# Rate limits

def test_short_strong_pulse_is_limited_by_rms():
    # 0.4 nC and 16e-12 A^2 s: 7 MHz on the average and 2.33 MHz on the rms rating of 1 um of met2
    charge, square = 0.4e-9, 16e-12
    rate, name, kind = em.rate_limit_hz([{"name": "wire", "metals": {"met2": 1.0}}], charge, square)
    assert (name, kind) == ("wire", "rms")
    assert rate == pytest.approx(6.1e-3 ** 2 / square, rel=1e-9)
    assert rate == pytest.approx(2.3256e6, rel=1e-4)


def test_long_weak_pulse_is_limited_by_average():
    # 1 mA for 1 us: 2.8 MHz on the average rating, 37 MHz on the rms one
    rate, name, kind = em.rate_limit_hz([{"name": "wire", "metals": {"met2": 1.0}}], 1e-9, 1e-12)
    assert (name, kind) == ("wire", "average")
    assert rate == pytest.approx(2.8e6, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_weakest_piece_sets_the_rate_in_either_order(order):
    # The five vias allow 1.45 mA on average, under the 2.8 mA of the wire
    pieces = [{"name": "wire", "metals": {"met2": 1.0}}, {"name": "vias", "cut": ("via1", 5)}][::order]
    rate, name, kind = em.rate_limit_hz(pieces, 1e-9, 1e-12)
    assert (name, kind) == ("vias", "average")
    assert rate == pytest.approx(1.45e6, rel=1e-9)


def test_no_pieces_fail():
    with pytest.raises(em.RatingError, match="at least one piece"):
        em.rate_limit_hz([], 1e-9, 1e-12)


def test_poly_peak_density():
    time, current = pulse(-43e-3, 10e-9)
    assert em.poly_peak_ma_per_um(current, 34.38) == pytest.approx(1.2507, abs=1e-3)
    with pytest.raises(em.RatingError, match="wide"):
        em.poly_peak_ma_per_um(current, 0.0)
    with pytest.raises(em.RatingError, match="empty"):
        em.poly_peak_ma_per_um([], 34.38)


# The drawn paths

def test_drawn_paths_carry_every_piece():
    paths = layout.clamp_paths()
    assert set(paths) == {"n", "p"}
    for pieces in paths.values():
        for piece in pieces:
            average, _ = em.piece_capacity_ma(piece)
            assert average > 0
    assert layout.drain_poly_width() == pytest.approx(6 * 5.73)
