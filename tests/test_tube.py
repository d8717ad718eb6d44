"""Drift-tube current of the tail benches."""

import math
from pathlib import Path

import pytest

from aquaslope import tube

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9
FC = 1e-15


def charge(i0, start, stop, steps=200000):
    width = (stop - start) / steps
    return sum(tube.current(start + (k + 0.5) * width, i0) for k in range(steps)) * width


@pytest.mark.parametrize("top", [40 * FC, 100 * FC])
def test_first_20_ns_hold_the_top_charge(top):
    i0 = tube.peak_current(top)
    assert charge(i0, 0, 20 * NS) / FC == pytest.approx(top / FC, rel=1e-4)


def test_known_peak_and_tail():
    # 40 fC over 0.5 ns + 5 ns ln(4.8)
    i0 = tube.peak_current(40 * FC)
    assert i0 == pytest.approx(40 * FC / (0.5 * NS + 5 * NS * math.log(4.8)))
    assert i0 / 1e-6 == pytest.approx(4.794, abs=1e-3)
    assert tube.current(0.5 * NS, i0) == pytest.approx(i0 / 2)
    assert tube.current(1 * NS + 200 * NS, i0) == pytest.approx(i0 / 41)
    assert tube.current(-1 * NS, i0) == 0.0


def test_grid_follows_the_tail_within_half_a_percent():
    i0 = 1.0
    points = [0.0] + tube.grid()
    assert points[-1] >= tube.SPAN
    for before, after in zip(points, points[1:]):
        middle = (before + after) / 2
        chord = (tube.current(tube.RISE + before, i0) + tube.current(tube.RISE + after, i0)) / 2
        exact = tube.current(tube.RISE + middle, i0)
        assert chord / exact - 1 < 0.005


def test_committed_include_matches_its_generator():
    assert (ROOT / "benches" / "tube.inc").read_text() == tube.include()


def test_include_has_every_grid_point():
    text = tube.include().replace("\n+", "")
    assert text.count("{tube_t_hit+") == 1 + len(tube.grid())


@pytest.mark.parametrize("charge_fc, t0", [(-1, 5 * NS), (40, 0.0)])
def test_bad_arguments_raise(charge_fc, t0):
    with pytest.raises(ValueError):
        tube.peak_current(charge_fc * FC, t0)
