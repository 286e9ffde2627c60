"""Known answers for the retimer timing bench (benches/retimer_timing.py), without ngspice: the
margins from made-up clock and reference edges, clock-to-Q pairing, the feeder delay pairing, the
sweep's plan and the leaf source, and pd_out's changes read from synthetic waveforms."""
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import measure  # noqa: E402
import retimer_timing as rt  # noqa: E402

PS = 1e-12
T = 1250 * PS


def test_margins_known_answer():
    rx = np.arange(10) * T
    # a clock 1100 ps after each reference edge; changes 300..700 ps after their edge
    ts = rx[1:8] + 1100 * PS
    after, before, n = rt.margins(ts, rx, 700 * PS, 300 * PS)
    assert after / PS == pytest.approx(400) and before / PS == pytest.approx(450) and n == 7
    # the same clock 50 ps after the next edge: the change window is counted from that edge's
    # previous one, and the two margins swap their roles
    after, before, _ = rt.margins(rx[1:8] + 50 * PS, rx, 700 * PS, 300 * PS)
    assert after / PS == pytest.approx(600) and before / PS == pytest.approx(250)
    # a clock inside the change window: the margin to the latest change is negative
    after, _, _ = rt.margins(rx[1:8] + 500 * PS, rx, 700 * PS, 300 * PS)
    assert after / PS == pytest.approx(-200)
    # the least over the edges: one late clock edge sets the 'before' figure
    ts2 = ts.copy()
    ts2[3] += 20 * PS
    assert rt.margins(ts2, rx, 700 * PS, 300 * PS)[1] / PS == pytest.approx(430)
    with pytest.raises(measure.MeasureError):
        rt.margins(np.array([-5 * T]), rx, 700 * PS, 300 * PS)


def test_clock_to_q_pairs_the_latest_clock_edge():
    clk = np.array([1.0, 11.0, 21.0]) * 1e-9
    qr, qf = rt.clock_to_q(clk, np.array([11.2e-9]), np.array([1.15e-9, 21.17e-9]))
    assert qr / PS == pytest.approx([200]) and qf / PS == pytest.approx([150, 170])
    with pytest.raises(measure.MeasureError):
        rt.clock_to_q(clk, np.array([0.5e-9]), np.array([]))


def test_follow():
    d = rt.follow(np.array([0.0, T]), np.array([150 * PS, T + 160 * PS, 3 * T]), T, "x")
    assert d / PS == pytest.approx([150, 160])
    with pytest.raises(measure.MeasureError):
        rt.follow(np.array([0.0, 2 * T]), np.array([150 * PS]), T, "x")   # an edge lost


def test_plan():
    sk, idx, late = rt.plan_skews()
    n_fine = int(round(2 * rt.HALF / rt.STEP)) + 1
    assert len(idx["rise"]) == len(idx["fall"]) == n_fine
    assert sk.size == rt.WARM + 8 * rt.CKQ_BLOCKS + 4 * n_fine + 2
    # each fine cycle follows a far one of the sweep's kind; the fine cycles step STEP about CENTRE
    assert np.all(sk[np.array(idx["rise"]) - 1] == rt.FAR)
    assert np.all(sk[np.array(idx["fall"]) - 1] == -rt.FAR)
    assert np.diff(sk[idx["rise"]]) / PS == pytest.approx(rt.STEP / PS)
    assert np.mean(sk[idx["fall"]]) / PS == pytest.approx(rt.CENTRE / PS)
    # the late blocks' first cycles follow an early block
    assert all(sk[k] == rt.FAR and sk[k - 1] == -rt.FAR for k in late)
    with pytest.raises(ValueError):
        rt.plan_skews(half=1.01 * PS)


def test_leaf_pwl():
    text = rt.leaf_pwl([1e-9, 2.25e-9], [1.625e-9, 2.875e-9], 100 * PS, 100 * PS, 1.8)
    v = [float(x) for x in text.split()]
    assert v[2:4] == pytest.approx([0.95e-9, 0.0]) and v[4:6] == pytest.approx([1.05e-9, 1.8])
    with pytest.raises(ValueError):
        rt.leaf_pwl([1e-9, 1.3e-9], [1.2e-9, 1.5e-9], 100 * PS, 100 * PS, 1.8)   # overlapping


def _ramp(grid, times, rising=True, ramp=20 * PS):
    v = np.zeros_like(grid)
    for t in times:
        v += np.clip((grid - t + ramp / 2) / ramp, 0, 1)
    return v


def test_changes_read_from_synthetic_waveforms():
    n = 4
    grid = np.arange(0, (n + 1) * T, 1 * PS)
    rx = 0.5e-9 + np.arange(n) * T
    ref = rx + 150 * PS

    def clock(times):
        return 1.8 * (_ramp(grid, times) - _ramp(grid, times + T / 2))
    # pd_out: up 400 ps after ref 0, down 300 ps after ref 2
    out = 1.8 * (_ramp(grid, [ref[0] + 400 * PS]) - _ramp(grid, [ref[2] + 300 * PS]))
    data = {"time": grid, "rx": clock(rx), "leaf": clock(rx), "ref": clock(ref), "fb": clock(ref),
            "out": out}
    dec, chg, r = rt.changes(grid, data, 1.8, T, n)
    assert dec.tolist() == [1, 1, 0]
    assert (chg[0] - rx[0]) / PS == pytest.approx(550, abs=0.5)
    assert np.isnan(chg[1]) and (chg[2] - rx[2]) / PS == pytest.approx(450, abs=0.5)
    with pytest.raises(measure.MeasureError):
        rt.changes(grid, data, 1.8, T, n + 1)                      # an edge missing
    half = dict(data, out=np.where(grid > ref[1] - 50 * PS, 0.9, out))
    with pytest.raises(measure.MeasureError):
        rt.changes(grid, half, 1.8, T, n)                          # pd_out stuck mid-supply
