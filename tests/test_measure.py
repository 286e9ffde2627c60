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


# A lock from a preset two steps early: the skew reads -6 ps, steps up 3 ps an update, crosses
# zero at edge 4 and dithers about +1.3 ps (the mean of the second half).
LOCKS = [-6, -6, -6, -3, 1, 4, 7, 4, 1, -2, 1, 4, 1, -2, 1, 4, 1, -2, 1, 4]


def test_lock_index_known_both_signs():
    i, point = m.lock_index(np.array(LOCKS) * 1e-12, band=6e-12, hold=4)
    assert point == pytest.approx(1.3e-12, abs=1e-15)
    assert i == 4    # edge 3 (-3 ps) is inside the band but has not crossed zero yet
    i2, point2 = m.lock_index(-np.array(LOCKS) * 1e-12, band=6e-12, hold=4)
    assert (i2, point2) == (4, pytest.approx(-1.3e-12, abs=1e-15))


def test_lock_index_takes_the_later_of_crossing_and_band():
    # with a 5 ps band the 7 ps of edge 6 lies outside (5.7 from the point): lock from edge 7
    i, _ = m.lock_index(np.array(LOCKS) * 1e-12, band=5e-12, hold=4)
    assert i == 7
    # a band too narrow for the dither: the run never settles
    i, _ = m.lock_index(np.array(LOCKS) * 1e-12, band=2e-12, hold=4)
    assert i is None


def test_lock_index_never_crosses_or_too_short():
    assert m.lock_index(np.full(20, -6e-12), band=9e-12, hold=4)[0] is None
    # locked only for the last 3 edges: shorter than the hold
    late = np.array([-6] * 17 + [1, -1, 1]) * 1e-12
    assert m.lock_index(late, band=3e-12, hold=4)[0] is None
    with pytest.raises(m.MeasureError):
        m.lock_index(np.zeros(5), band=1e-12, hold=1)
    with pytest.raises(m.MeasureError):
        m.lock_index(np.array(LOCKS) * 1e-12, band=0, hold=4)


def test_frozen_run_is_not_lock():
    # the first review's case: +33 ps for 14 cycles, then -5.9 +- 0.1 ps with the codes frozen;
    # the skew alone would pass for lock, the codes show that nothing tracked
    skew = np.concatenate([np.full(14, 33.0), -5.9 + 0.1 * np.tile([1, -1], 20)]) * 1e-12
    assert m.lock_index(skew, band=9e-12, hold=8)[0] == 14
    with pytest.raises(m.MeasureError):
        m.moves_both_ways([32] * 30)
    with pytest.raises(m.MeasureError):
        m.moves_both_ways([32] * 14 + [31] * 16)


def test_slow_walk_is_not_lock():
    # a walk of 0.5 ps an edge through zero stays in a 9 ps band around its second half's mean
    walk = np.linspace(-6, 14, 41) * 1e-12
    assert m.lock_index(walk, band=9e-12, hold=8)[0] is not None
    with pytest.raises(m.MeasureError):
        m.moves_both_ways(np.arange(30, 36))
    with pytest.raises(m.MeasureError):
        m.moves_both_ways(np.arange(36, 30, -1))
    m.moves_both_ways([32, 33, 34, 33, 32, 33])
    with pytest.raises(m.MeasureError):
        m.moves_both_ways([32])


def test_preset_reading():
    times = np.arange(10) * T
    skews = np.array([0, 0, -6.1, -5.9, -6.0, -6.0, 9, 9, 9, 9]) * 1e-12
    got = m.preset_reading(times, skews, 2 * T, 6 * T, expect=-6.0e-12, step=3e-12)
    assert got == pytest.approx(-6.0e-12, abs=1e-15)
    # off by one step, or the sign swapped: the preset did not arrive as set
    with pytest.raises(m.MeasureError):
        m.preset_reading(times, skews, 2 * T, 6 * T, expect=-9.0e-12, step=3e-12)
    with pytest.raises(m.MeasureError):
        m.preset_reading(times, skews, 2 * T, 6 * T, expect=6.0e-12, step=3e-12)
    # a skew that moves while the preset stands, and too few edges
    with pytest.raises(m.MeasureError):
        m.preset_reading(times, skews, 2 * T, 8 * T, expect=-6.0e-12, step=3e-12)
    with pytest.raises(m.MeasureError):
        m.preset_reading(times, skews, 2 * T, 4 * T, expect=-6.0e-12, step=3e-12)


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


# ---- decision_flip: the skew where a bang-bang detector's decision flips ----

PS = 1e-12
SWEEP = np.arange(-15, 16) * PS            # 1 ps a cycle, -15 .. +15 ps


def bang(skews, threshold):
    """Decisions of an ideal detector: 1 (leaf early) below `threshold`."""
    return (np.asarray(skews) < threshold).astype(int)


def test_flip_known_answer():
    r = m.decision_flip(SWEEP, bang(SWEEP, 2.3 * PS))
    # between the last 1 (2 ps) and the first 0 (3 ps): a factor of 2 or a sign would show
    assert r["flip"] == pytest.approx(2.5 * PS, abs=1e-15)
    assert (r["last1"], r["first0"]) == (pytest.approx(2 * PS), pytest.approx(3 * PS))
    assert r["changes"] == 1 and r["strays"] == []


def test_flip_uneven_skews_interpolate_between_neighbours():
    s = SWEEP + np.linspace(0, 0.4, SWEEP.size) * PS       # measured skews, not on the grid
    r = m.decision_flip(s, bang(s, -4.1 * PS))
    i = int(np.nonzero(bang(s, -4.1 * PS) == 0)[0][0])
    assert r["flip"] == pytest.approx((s[i - 1] + s[i]) / 2, abs=1e-16)
    assert r["flip"] < -4 * PS


def test_flip_both_sweep_directions_agree():
    up = m.decision_flip(SWEEP, bang(SWEEP, -6.6 * PS))
    down = m.decision_flip(SWEEP[::-1], bang(SWEEP[::-1], -6.6 * PS))
    assert up["flip"] == pytest.approx(-6.5 * PS) and down["flip"] == pytest.approx(-6.5 * PS)


def test_flip_stray_near_the_point_is_accepted_and_reported():
    d = bang(SWEEP, 0.5 * PS)                 # last 1 at 0 ps, first 0 at 1 ps
    d[SWEEP.tolist().index(2 * PS)] = 1       # a stray 1 at +2 ps
    r = m.decision_flip(SWEEP, d)
    assert r["changes"] == 3
    assert r["flip"] == pytest.approx(1.5 * PS)        # from the first 0 (1) to the last 1 (2)
    assert r["strays"] == [(pytest.approx(1 * PS), 0), (pytest.approx(2 * PS), 1)]
    # the same stray in a down sweep gives the same answer
    r2 = m.decision_flip(SWEEP[::-1], d[::-1])
    assert r2["flip"] == pytest.approx(1.5 * PS) and r2["changes"] == 3


def test_flip_too_many_strays_fail():
    d = bang(SWEEP, 0.5 * PS)
    d[SWEEP.tolist().index(2 * PS)] = 1
    d[SWEEP.tolist().index(-2 * PS)] = 0      # two strays: five changes
    with pytest.raises(m.MeasureError, match="decision changes"):
        m.decision_flip(SWEEP, d)


def test_flip_stray_far_from_the_point_fails():
    d = bang(SWEEP, 0.5 * PS)
    d[SWEEP.tolist().index(9 * PS)] = 1       # one stray, but 8 ps from the flip
    with pytest.raises(m.MeasureError, match="within 3.0 ps"):
        m.decision_flip(SWEEP, d)


@pytest.mark.parametrize("threshold", [-30, -13.5, 13.5, 30])
def test_flip_outside_the_window_fails(threshold):
    with pytest.raises(m.MeasureError):
        m.decision_flip(SWEEP, bang(SWEEP, threshold * PS))


def test_flip_swapped_sense_fails():
    with pytest.raises(m.MeasureError, match="swapped"):
        m.decision_flip(SWEEP, 1 - bang(SWEEP, 0.5 * PS))


@pytest.mark.parametrize("case", ["length", "nan", "level", "bool", "order", "short"])
def test_flip_garbled_input_fails(case):
    s, d = SWEEP.copy(), bang(SWEEP, 0.5 * PS)
    if case == "length":
        d = d[:-1]
    elif case == "nan":
        s[4] = np.nan
    elif case == "level":
        d = d * 2                               # a level read as 0/2
    elif case == "bool":
        d = d.astype(bool)
    elif case == "order":
        s[[10, 11]] = s[[11, 10]]               # the sweep doubles back
    elif case == "short":
        s, d = s[12:19], d[12:19]
    with pytest.raises(m.MeasureError):
        m.decision_flip(s, d)

# A bang-bang loop at K = 1 with L updates of latency, one update every 8 cycles, 3 ps a fine
# step, the flip between codes 0 and 1 (at 0.4): the code goes on 2 L + 1 updates each way, so a
# dither period is 2 (2 L + 1) updates. From the preset two codes short (-2) at L = 2 the codes are
# -2 -1 0 1 2 3 2 1 0 -1 -2 -1 0 1 ...: the first level above zero is code 1, entered at update 3
# (cycle 24), and the next upward crossings follow every 10 updates (cycles 104, 184, ...).
def bang_bang(latency, updates, preset=-2, flip=0.4, step=3.0, sign=1):
    code, skews, codes = preset, [], []
    for k in range(updates):
        skews.append((code - flip) * step)
        early = skews[max(k - latency, 0)] < 0
        codes.append(code)
        code += 1 if early else -1
    c = np.repeat(codes, 8)
    return sign * np.repeat(skews, 8) * 1e-12, sign * c


def test_dither_lock_proper_run_index_and_period():
    s, c = bang_bang(2, 40)
    got = m.dither_lock(s, c, band=9e-12, periods=2)
    assert got["index"] == 24
    assert got["crossings"][:3] == [24, 104, 184]
    assert got["period_cycles"] == pytest.approx(80)       # 10 updates, not 5 or 20
    assert got["periods"] >= 2
    # the lock point: the mean over whole periods (codes -2..3 about the flip at 0.4)
    assert got["point"] == pytest.approx(0.3e-12, abs=1e-15)
    s3, c3 = bang_bang(3, 40)
    got3 = m.dither_lock(s3, c3, band=12e-12, periods=2)
    assert (got3["index"], got3["period_cycles"]) == (24, pytest.approx(112))


def test_dither_lock_both_signs():
    # the preset above the flip (leaf late): the mirror image locks at the same cycle
    s, c = bang_bang(2, 40, sign=-1)
    got = m.dither_lock(s, c, band=9e-12, periods=2)
    assert got["index"] == 24
    assert got["point"] == pytest.approx(-0.3e-12, abs=1e-15)


def test_dither_lock_ends_inside_its_first_period():
    # the run stops after one and a half periods: one whole period after the crossing is not lock
    s, c = bang_bang(2, 3 + 15)
    got = m.dither_lock(s, c, band=9e-12, periods=2)
    assert got["index"] is None and got["periods"] == 1
    # one more period makes it lock at the same cycle
    s, c = bang_bang(2, 3 + 25)
    assert m.dither_lock(s, c, band=9e-12, periods=2)["index"] == 24


def test_dither_lock_frozen_and_slow_walk_are_not_lock():
    frozen = np.full(200, -6e-12)
    assert m.dither_lock(frozen, np.full(200, 30), band=9e-12)["index"] is None
    # a walk of one code an update through zero never turns back
    codes = np.repeat(np.arange(-2, 23), 8)
    walk = (codes - 0.4) * 3e-12
    got = m.dither_lock(walk, codes, band=90e-12)
    assert got["index"] is None and got["crossings"] == [24]


def test_dither_lock_band_takes_the_later_excursion_in_both_orders():
    s, c = bang_bang(2, 40)
    for a, b in ((40, 60), (60, 40)):
        t = s.copy()
        t[a] += 20e-12 if a < b else 15e-12            # two excursions of unequal size
        t[b] += 15e-12 if a < b else 20e-12
        got = m.dither_lock(t, c, band=9e-12, periods=2)
        # lock after the later excursion; the next whole periods start at 104 and 184
        assert got["index"] == 61
        assert got["periods"] >= 2
    # a band narrower than the dither (+-7.5 ps about the point): never settles
    assert m.dither_lock(s, c, band=5e-12, periods=2)["index"] is None


def test_dither_lock_garbled_input_fails():
    s, c = bang_bang(2, 40)
    with pytest.raises(m.MeasureError):
        m.dither_lock(s[:-1], c, band=9e-12)
    bad = s.copy()
    bad[50] = np.nan
    with pytest.raises(m.MeasureError):
        m.dither_lock(bad, c, band=9e-12)
    with pytest.raises(m.MeasureError):
        m.dither_lock(s, c + 0.5, band=9e-12)
    with pytest.raises(m.MeasureError):
        m.dither_lock(s, c, band=0)
    with pytest.raises(m.MeasureError):
        m.dither_lock(s[:5], c[:5], band=9e-12)
    with pytest.raises(m.MeasureError):
        m.dither_lock(np.concatenate([np.zeros(8), s]), np.concatenate([np.full(8, -3), c]),
                      band=9e-12)


def test_phases_known_and_garbled():
    T = 1.25e-9
    rises = np.arange(10) * T
    falls = rises + 0.45 * T
    falls[4] = rises[4] + 0.30 * T           # one short high phase, one long low phase
    ph = m.phases(rises, falls, 0.0)
    assert ph.size == 19
    assert ph.min() == pytest.approx(0.30 * T)
    assert np.count_nonzero(ph < 0.40 * T) == 1
    # from a later start the short phase is left out
    assert m.phases(rises, falls, 5 * T).min() == pytest.approx(0.45 * T)
    with pytest.raises(m.MeasureError):
        m.phases(np.delete(rises, 3), falls, 0.0)     # two falls in a row
    with pytest.raises(m.MeasureError):
        m.phases(rises[:1], falls[:1], 0.0)
