"""Tests of the measurement code on signals with known answers."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure as m  # noqa: E402

VDD = 1.8


def clock(t, period, delay, tr=60e-12, duty=0.5):
    """Trapezoid clock, 0..VDD, first rising edge starting at `delay` (50 % point at delay + tr/2)."""
    ph = np.mod(t - delay, period)
    v = np.zeros_like(t)
    rise = ph < tr
    v[rise] = VDD * ph[rise] / tr
    high = (ph >= tr) & (ph < duty * period)
    v[high] = VDD
    fall = (ph >= duty * period) & (ph < duty * period + tr)
    v[fall] = VDD * (1 - (ph[fall] - duty * period) / tr)
    v[t < delay] = 0.0
    return v


T = 1.25e-9
t = np.arange(0, 20 * T, 1e-12)


def test_crossings_known_edges():
    v = clock(t, T, 100e-12)
    r = m.crossings(t, v, VDD / 2, "rise")
    f = m.crossings(t, v, VDD / 2, "fall")
    assert r[0] == pytest.approx(130e-12, abs=0.5e-12)
    assert np.diff(r) == pytest.approx(np.full(r.size - 1, T), abs=0.5e-12)
    # falling edges lie half a period after the rising ones: a swapped edge would give 0 or T
    assert f[0] - r[0] == pytest.approx(T / 2, abs=0.5e-12)


def test_paired_delay_factor_two_and_order():
    a = m.crossings(t, clock(t, T, 100e-12), VDD / 2)
    b = m.crossings(t, clock(t, T, 100e-12 + 2.3e-9), VDD / 2)
    d = m.paired_delays(a, b)
    assert d.mean() == pytest.approx(2.3e-9, abs=0.5e-12)  # spans ~2 periods, count kept
    with pytest.raises(m.MeasureError):
        m.paired_delays(b, a)  # swapped: output before input
    with pytest.raises(m.MeasureError):
        m.paired_delays([], b)


def test_skew_sign_and_wrap():
    ref = m.crossings(t, clock(t, T, 100e-12), VDD / 2)
    late = m.crossings(t, clock(t, T, 100e-12 + 2 * T + 30e-12), VDD / 2)
    early = m.crossings(t, clock(t, T, 100e-12 + 2 * T - 30e-12), VDD / 2)
    _, s_late = m.wrap_skew(ref, late, T)
    _, s_early = m.wrap_skew(ref, early, T)
    assert s_late.mean() == pytest.approx(30e-12, abs=0.5e-12)
    assert s_early.mean() == pytest.approx(-30e-12, abs=0.5e-12)
    with pytest.raises(m.MeasureError):
        m.wrap_skew(ref[:1], late, T)


def test_spread_both_orders():
    assert m.spread([70e-12, 72e-12, 69e-12]) == pytest.approx((69e-12, 72e-12, 3e-12))
    assert m.spread([72e-12, 69e-12, 70e-12]) == pytest.approx((69e-12, 72e-12, 3e-12))
    with pytest.raises(m.MeasureError):
        m.spread([])


def test_lock_cycle_known():
    # settles from +10 ps toward 0 by 2.5 ps a cycle, then dithers +-1 ps
    s = [10, 7.5, 5, 2.5, 0.5, -1, 1, -1, 1, -1, 1, -1, 1, -1, 1, -1, 1, -1, 1, -1]
    cyc, settled = m.lock_cycle(np.array(s) * 1e-12, band=2e-12)
    assert settled == pytest.approx(0, abs=1e-13)
    assert cyc == 5  # cycle 4 (0.5 ps) is inside the band but has not yet reached the settled point
    # the same from below: sign must not matter
    cyc2, _ = m.lock_cycle(-np.array(s) * 1e-12, band=2e-12)
    assert cyc2 == 5


def test_lock_cycle_never_settles():
    ramp = np.linspace(30, 0, 20) * 1e-12
    with pytest.raises(m.MeasureError):
        m.lock_cycle(np.concatenate([ramp, ramp]), band=2e-12)


def test_lock_cycle_slow_walk_is_not_lock():
    # a walk of 0.5 ps a cycle stays inside a 9 ps band around its own mean but never dithers
    walk = np.linspace(90, 70, 40) * 1e-12
    with pytest.raises(m.MeasureError):
        m.lock_cycle(walk, band=9e-12)


def test_segment_means():
    times = np.arange(0, 10, 1.0)
    vals = np.array([9, 9, 1, 1, 9, 9, 3, 3, 3, 3], dtype=float)
    got = m.segment_means(times, vals, starts=[0, 4], settle=2, length=4)
    assert got == pytest.approx([1, 3])
    with pytest.raises(m.MeasureError):
        m.segment_means(times, vals, starts=[20], settle=0, length=1)


def test_read_wrdata_good_missing_garbled(tmp_path):
    good = tmp_path / "w.txt"
    good.write_text("0 0.1 0 0.2\n1e-12 0.3 1e-12 0.4\n2e-12 0.5 2e-12 0.6\n")
    d = m.read_wrdata(good, ["a", "b"])
    assert d["b"][2] == pytest.approx(0.6)
    with pytest.raises(m.MeasureError):
        m.read_wrdata(tmp_path / "none.txt", ["a", "b"])
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0.1 0 0.2\n1e-12 x 1e-12 0.4\n2e-12 0.5 2e-12 0.6\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(bad, ["a", "b"])
    short = tmp_path / "short.txt"
    short.write_text("0 0.1 0 0.2\n1e-12 0.3\n2e-12 0.5 2e-12 0.6\n")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(short, ["a", "b"])


def test_parse_figures():
    log = "x = 1.5\nfoo bar\ny = 2e-9 targ= 3\nx = 2.5\n"
    assert m.parse_figures(log, ["x", "y"]) == {"x": 2.5, "y": 2e-9}
    with pytest.raises(m.MeasureError):
        m.parse_figures(log, ["x", "z"])
    with pytest.raises(m.MeasureError):
        m.parse_figures("x = failed\n", ["x"])
