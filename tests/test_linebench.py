"""Known-answer tests of the line sweeps' pairing (benches/linebench.py), on synthetic
piecewise-linear waveforms written in ngspice's wrdata layout."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import linebench as lb  # noqa: E402
import measure  # noqa: E402

VDD = 1.8
T = 1.25e-9
TAP0, STEP = 80e-12, 62e-12          # tap(c) = TAP0 + c * STEP
TREE = 565e-12                       # tap_c -> tree_out
D2_0, LSB = 670e-12, 3e-12           # tree_out -> leaf at fine f: D2_0 + f * LSB
GRID = np.arange(0, 40e-9, 10e-12)   # ramps of 60 ps are linear between grid points: exact


def wave(rises):
    """0/VDD clock with 50 % crossings at `rises`, high for T/2, 60 ps linear ramps."""
    v = np.zeros_like(GRID)
    for r in rises:
        for edge, sign in ((r, 1), (r + T / 2, -1)):
            ramp = np.clip((GRID - (edge - 30e-12)) / 60e-12, 0, 1)
            v += sign * VDD * ramp
    return v


def write(path, schedule, cycles, drop_tap=None):
    seg = cycles * T
    rx = lb.SETTLE + T / 4 + np.arange(0, 20) * T
    rx = rx[rx < GRID[-1] - 5e-9]
    code_at = lambda t: schedule[max(k for k in range(len(schedule)) if lb.segment(k, seg)[0] <= t)]
    taps = [rx + TAP0 + c * STEP for c in range(lb.NCOARSE)]
    if drop_tap is not None:
        taps[drop_tap] = np.delete(taps[drop_tap], 3)
    tree, leaf = [], []
    for r in rx:
        cs, _ = code_at(r + TAP0 + 20 * STEP)
        tau = r + TAP0 + min(cs) * STEP
        u = tau + TREE
        _, f = code_at(u)
        tree.append(u)
        leaf.append(u + D2_0 + f * LSB)
    cols = [wave(rx), wave(tree), wave(leaf)] + [wave(t) for t in taps]
    with open(path, "w") as fh:
        for i, t in enumerate(GRID):
            fh.write(" ".join(f"{t:.6e} {c[i]:.6e}" for c in cols) + "\n")


SCHED = [({20}, 0), ({21}, 0), ({21}, 32), ({22}, 32)]


def test_sweep_known_delays(tmp_path):
    path = tmp_path / "s.dat"
    write(path, SCHED, 3)
    out, tapd = lb.measure_sweep(str(path), VDD, 1 / T, SCHED, 3)
    assert tapd[5] == pytest.approx(TAP0 + 5 * STEP, abs=0.2e-12)
    for (cs, f), (d1, d2) in zip(SCHED, out):
        assert d1 == pytest.approx(TAP0 + min(cs) * STEP + TREE, abs=0.2e-12)
        assert d2 == pytest.approx(D2_0 + f * LSB, abs=0.2e-12)   # a factor of 2 in LSB shows


def test_sweep_lost_tap_edge_fails(tmp_path):
    path = tmp_path / "s.dat"
    write(path, SCHED, 3, drop_tap=7)
    with pytest.raises(measure.MeasureError):
        lb.measure_sweep(str(path), VDD, 1 / T, SCHED, 3)
