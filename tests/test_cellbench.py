"""Known answers for code_reg's cell bench measurements (benches/cellbench.py)."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import cellbench  # noqa: E402
import measure  # noqa: E402

T = 1.25e-9
PS = 1e-12


def test_update_edges_one_edge_and_outside():
    lt = np.arange(10) * T
    sk = np.array([0, 0, 0, 0, 9, 9, 9, 9, 9, 9]) * PS          # one clean step at edge 4
    assert cellbench.update_edges(lt, sk, 2.5 * T, 9.5 * T, 0.0, 3 * PS) == (1, 0, pytest.approx(0.0))
    sk2 = sk.copy()
    sk2[4] = 13 * PS                                           # carrier 4 ps past the new delay
    took, split, out = cellbench.update_edges(lt, sk2, 2.5 * T, 9.5 * T, 0.0, 3 * PS)
    assert (took, split) == (1, 1) and out == pytest.approx(4 * PS)
    sk3 = sk.copy()
    sk3[4] = 5 * PS                                            # between old and new: not outside
    took, split, out = cellbench.update_edges(lt, sk3, 2.5 * T, 9.5 * T, 0.0, 3 * PS)
    assert split == 0 and out == pytest.approx(0.0)
    sk4 = np.array([0, 0, 0, 0, 9, 0, 9, 9, 9, 9]) * PS       # the change over two edges
    assert cellbench.update_edges(lt, sk4, 2.5 * T, 9.5 * T, 0.0, 3 * PS)[0] == 3
    with pytest.raises(measure.MeasureError):
        cellbench.update_edges(lt, sk, 8.5 * T, 9.5 * T, 0.0, 3 * PS)


def test_schedule_phases():
    sch = cellbench.schedule(T)
    assert len(sch) == len(cellbench.MOVES) * cellbench.ROUNDS
    starts = np.array([a for a, _, _, _ in sch]) / T
    # each move every fourth update, a quarter period later each time
    ph = (starts[::len(cellbench.MOVES)] % 1.0)
    assert np.allclose(np.diff(ph) % 1.0, 0.25)
    # codes change while upd is low, between one update's end and the next one's start
    for (a, b, c, _), (a2, _, c2, _) in zip(sch, sch[1:]):
        assert b < c2 < a2


def _square(t, rises, width):
    v = np.zeros_like(t)
    for a in rises:
        v[(t >= a) & (t < a + width)] = 1.8
    return v


def _selects(t, moves):
    """sel21 and sel22 from [(t_set, new)]: the new one rises at t_set, the old falls 80 ps on."""
    s = {21: np.full_like(t, 1.8), 22: np.zeros_like(t)}
    for x, new in moves:
        old = 43 - new
        s[new][t >= x] = 1.8
        s[old][t >= x + 80 * PS] = 0.0
    return s


@pytest.mark.parametrize("order", [(300, 500), (500, 300)])
def test_set_margins_known_answer(order):
    t = np.arange(0, 20 * T, 1 * PS)
    edges = np.arange(1, 19) * T
    taps = {21: _square(t, edges, T / 2), 22: _square(t, edges + 70 * PS, T / 2)}
    # two moves up, set `order` ps after tap 21 rises, and a move down between them, set late
    a, b = order
    moves = [(3 * T + a * PS, 22), (7 * T + 600 * PS, 21), (11 * T + b * PS, 22)]
    sm = cellbench.set_margins(t, taps, _selects(t, moves), 1.8, 0.5 * T, T)
    assert [(c, k) for _, c, _, k in sm] == [(21, "up"), (21, "down"), (21, "up")]
    got = [m / PS for _, _, m, k in sm if k == "up"]
    assert got == pytest.approx([625 - a, 625 - b], abs=1.5)
    assert min(got) == pytest.approx(125, abs=1.5)
    # the move down: set 600 ps after tap 21 rose, whose own high phase ends at 625 ps
    assert [m / PS for _, _, m, k in sm if k == "down"] == pytest.approx([25], abs=1.5)


def test_set_margins_late_set_is_negative():
    t = np.arange(0, 8 * T, 1 * PS)
    edges = np.arange(1, 7) * T
    taps = {21: _square(t, edges, T / 2), 22: _square(t, edges + 70 * PS, T / 2)}
    sm = cellbench.set_margins(t, taps, _selects(t, [(3 * T + 680 * PS, 22)]), 1.8, 0.5 * T, T)
    assert len(sm) == 1 and sm[0][2] / PS == pytest.approx(625 - 680, abs=1.5)


def test_set_margins_fails_on_garbled_input():
    t = np.arange(0, 8 * T, 1 * PS)
    edges = np.arange(1, 7) * T
    taps = {21: _square(t, edges, T / 2), 22: _square(t, edges + 70 * PS, T / 2)}
    sels = _selects(t, [(3 * T + 300 * PS, 22)])
    both = {21: sels[21], 22: sels[22], 23: np.full_like(t, 1.8)}      # two neighbours selected
    with pytest.raises(measure.MeasureError):
        cellbench.set_margins(t, taps, both, 1.8, 0.5 * T, T)
    with pytest.raises(measure.MeasureError):                          # no lower tap
        cellbench.set_margins(t, {22: taps[22]}, sels, 1.8, 0.5 * T, T)
    with pytest.raises(measure.MeasureError):                          # the lower tap never rose
        cellbench.set_margins(t, {21: np.zeros_like(t), 22: taps[22]}, sels, 1.8, 0.5 * T, T)
