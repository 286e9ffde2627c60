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
