"""Known-answer tests of the fine line's sizing deck (benches/fine_sizing.py): its plan, the pairing
of a run's edges and its figures, on a synthetic run written in ngspice's wrdata layout."""
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, HERE)
import fine_sizing as fs  # noqa: E402
import linebench as lb  # noqa: E402
import measure  # noqa: E402
from test_linebench import VDD, wave_edges  # noqa: E402

RX0, TREE, IB, OUT, SPINE = 150e-12, 600e-12, 40e-12, 30e-12, 420e-12
STAGE = 60e-12                         # a node stage at code 0
W = {"n1": 3.3e-12, "n2": 3e-12, "n3": 3e-12, "n4": 3e-12}   # per unit: node 1 10 % heavy
HALF, QUARTER = 1.6e-12, 0.7e-12       # sub-unit banks on node 4: not 2:1, so a swap shows
TAP0, STEP, BUMP = 80e-12, 62e-12, 1e-12


def units(levels):
    """Units on each node for gate levels in fs.GATES' order (fb0 .. fb4, fb5a, fb5b, fbh, fbq)."""
    g = dict(zip(fs.GATES, levels))
    return {"n1": 16 * g["fb5a"], "n2": 16 * g["fb5b"], "n3": 16 * g["fb4"],
            "n4": g["fb0"] + 2 * g["fb1"] + 4 * g["fb2"] + 8 * g["fb3"]}, g


def node_times(levels, rx):
    """Synthetic fall times of ib, n1..n4 and the rise of out for one edge."""
    u, g = units(levels)
    t = {"tree": rx + TREE}
    t["ib"] = t["tree"] + IB
    prev = t["ib"]
    for k in fs.NODES:
        prev = prev + STAGE + W[k] * u[k] + (g["fbh"] * HALF + g["fbq"] * QUARTER) * (k == "n4")
        t[k] = prev
    t["out"] = prev + OUT
    t["leaf"] = t["out"] + SPINE
    return t


FALL = 12e-12                          # the far leaf's falling edge this much later


def write_run(path, bump_at=40, drop=None, short=False):
    """A synthetic run of the plan; each edge's falling half (T/2 after its rise) carries the next
    edge's gates, and the far leaf falls FALL later still; tap step j - 1 -> j is BUMP longer at
    j = bump_at; `drop` removes one edge of that node; `short` leaves out the last tap column."""
    plan = fs.plan()
    edges = lb.timed([(fs.FREQ, 0, 0, "table", 0)] * len(plan))
    half = 0.5 / fs.FREQ
    rx = np.array([e.t + RX0 for e in edges])
    times = [node_times(lv, r) for (_, lv), r in zip(plan, rx)]
    nxt = [node_times(lv, r + half) for (_, lv), r in zip(plan[1:] + plan[-1:], rx)]
    t_end = edges[-1].t + 4e-9
    grid = np.arange(0, t_end, 10e-12)

    def col(name, falling=False):
        x = np.array([tm[name] for tm in times])
        highs = np.array([b[name] for b in nxt]) - x + (FALL if name == "leaf" else 0.0)
        keep = np.ones(x.size, bool)
        if drop == name:
            keep[3] = False
        w = wave_edges(x[keep], highs[keep], grid)
        return VDD - w if falling else w

    cols = [wave_edges(rx, [half] * rx.size, grid), col("tree"), col("out"), col("leaf")]
    cols += [col(k, True) for k in fs.NODES] + [col("ib", True)]
    for j in range(lb.NCOARSE - (1 if short else 0)):
        tj = rx + TAP0 + j * STEP + (BUMP if j >= bump_at else 0.0)
        cols.append(wave_edges(tj, [half] * rx.size, grid))
    with open(path, "w") as fh:
        for i, t in enumerate(grid):
            fh.write(" ".join(f"{t:.6e} {c[i]:.6e}" for c in cols) + "\n")
    return [n for n, _ in plan]


PROBES = list(fs.NODES) + [fs.STAGE0]


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    path = tmp_path_factory.mktemp("fs") / "sizing.dat"
    names = write_run(path)
    return fs.measure_edges(str(path), VDD, names, PROBES, True)


def test_plan_known_order():
    p = fs.plan()
    names = [n for n, _ in p]
    assert names[:6] == ["warm", "0", "0h", "0q", "1", "2"]
    assert names[-2:] == ["5a", "5b"] and len(names) == 20
    assert "15h" in names and "15q" in names
    assert dict(p)["5a"] == (0, 0, 0, 0, 0, 1, 0, 0, 0)
    assert dict(p)["5b"] == (0, 0, 0, 0, 0, 0, 1, 0, 0)
    assert dict(p)["15q"] == (1, 1, 1, 1, 0, 0, 0, 0, 1)
    assert dict(p)["32"] == (0, 0, 0, 0, 0, 1, 1, 0, 0)
    with pytest.raises(ValueError):
        fs.gates(only="fb9")


def test_known_delays(run):
    d = run["d"]
    base = TREE + IB + 4 * STAGE + OUT + SPINE
    assert d["0"] == pytest.approx(base, abs=1e-14)
    assert d["5a"] - d["0"] == pytest.approx(16 * W["n1"], abs=1e-14)
    assert d["0h"] - d["0"] == pytest.approx(HALF, abs=1e-14)
    assert d["15q"] - d["15"] == pytest.approx(QUARTER, abs=1e-14)
    st = run["stages"]["63"]
    assert st == pytest.approx([STAGE + 16 * W["n1"], STAGE + 16 * W["n2"], STAGE + 16 * W["n3"],
                                STAGE + 15 * W["n4"]], abs=1e-14)
    # the falling half goes by the gates it carries, the next edge's: code 63's comes from edge
    # 48, whose rising half has code 48's stages
    assert run["stages_fall"]["63"] == pytest.approx(st, abs=1e-14)
    assert run["stages"]["48"][3] == pytest.approx(STAGE, abs=1e-14)
    assert run["d_fall"]["63"] - d["63"] == pytest.approx(FALL, abs=1e-14)
    assert "warm" not in run["d_fall"] and len(run["d_fall"]) == len(d) - 1


def test_known_figures(run):
    f = fs.figures(run)
    span = 16 * (W["n1"] + W["n2"] + W["n3"]) + 15 * W["n4"]
    lsb = span / 63
    assert f["fine_span_ps"] == pytest.approx(span * 1e12, abs=1e-6)
    assert f["fine_monotonic"] == 1
    # 31 -> 32 turns node 1's heavy units on: positive, 15 -> 16 and 47 -> 48 one unit of 3 ps
    assert f["dnl_31_32"] == pytest.approx((16 * W["n1"] + 16 * W["n2"] - 16 * W["n3"]
                                            - 15 * W["n4"]) / lsb - 1, abs=1e-6)
    assert f["dnl_31_32"] > 1.5
    assert f["dnl_15_16"] == pytest.approx(3e-12 / lsb - 1, abs=1e-6)
    assert f["dnl_47_48"] == pytest.approx(3e-12 / lsb - 1, abs=1e-6)
    assert f["unit_n1_lsb"] == pytest.approx(W["n1"] / lsb, abs=1e-6)
    assert f["unit_n4_lsb"] == pytest.approx(W["n4"] / lsb, abs=1e-6)
    assert f["fine_lsb0_ps"] == pytest.approx(3.0, abs=1e-6)
    assert f["fine_half_lsb"] == pytest.approx(HALF / 3e-12, abs=1e-6)
    assert f["fine_quarter_lsb_15"] == pytest.approx(QUARTER / 3e-12, abs=1e-6)
    assert f["d_min_ns"] == pytest.approx((TREE + IB + 4 * STAGE + OUT + SPINE) * 1e9, abs=1e-9)
    assert f["stage1_63_ps"] == pytest.approx((STAGE + 16 * W["n1"]) * 1e12, abs=1e-6)
    assert f["coarse_step_max_ps"] == pytest.approx((STEP + BUMP) * 1e12, abs=1e-6)
    assert f["coarse_step_mean_ps"] == pytest.approx((STEP + BUMP / 59) * 1e12, abs=1e-6)
    assert f["fine_span_coarse"] == pytest.approx(span / (STEP + BUMP), abs=1e-6)
    assert f["fall_offset_min_ps"] == pytest.approx(FALL * 1e12, abs=1e-6)
    assert f["fall_offset_max_ps"] == pytest.approx(FALL * 1e12, abs=1e-6)
    assert f["stage_fall_63_max_ps"] == pytest.approx((STAGE + 16 * W["n1"]) * 1e12, abs=1e-6)


def test_line_that_does_not_grow(run):
    """A node 3 that weighs almost nothing (its bank without its multiplier): code 16 below 15;
    the figures still come, with fine_monotonic 0."""
    res = dict(run)
    d = dict(run["d"])
    d["16"] = d["0"] + 1e-12
    res["d"] = d
    f = fs.figures(res)
    assert f["fine_monotonic"] == 0
    assert f["dnl_15_16"] < -1


def test_coarse_largest_step_either_end(tmp_path):
    """The largest free tap step is found early or late in the line."""
    for j in (6, 60):
        path = tmp_path / f"b{j}.dat"
        names = write_run(path, bump_at=j)
        f = fs.figures(fs.measure_edges(str(path), VDD, names, PROBES, True))
        assert f["coarse_step_max_ps"] == pytest.approx((STEP + BUMP) * 1e12, abs=1e-6)


def test_lost_edge_or_column_fails(tmp_path):
    path = tmp_path / "drop.dat"
    names = write_run(path, drop="n3")
    with pytest.raises(measure.MeasureError):
        fs.measure_edges(str(path), VDD, names, PROBES, True)
    path = tmp_path / "short.dat"
    names = write_run(path, short=True)
    with pytest.raises(measure.MeasureError):
        fs.measure_edges(str(path), VDD, names, PROBES, True)
    with pytest.raises(measure.MeasureError):
        fs.measure_edges(str(tmp_path / "none.dat"), VDD, names, PROBES, True)


def test_subckt_replace():
    text = ("* top\n.subckt a x y\nR1 x y 1\n.ends\n"
            ".subckt fine_line in out\nR1 in\n+ out 2\n.ends\n")
    assert fs.subckt_body(text, "fine_line") == ["R1 in out 2"]
    new = fs.replace_subckt(text, ".subckt fine_line in out\nR9 in out 5\n.ends fine_line\n",
                            "fine_line")
    assert fs.subckt_body(new, "fine_line") == ["R9 in out 5"]
    assert fs.subckt_body(new, "a") == ["R1 x y 1"]
    with pytest.raises(measure.MeasureError):
        fs.subckt_body(text, "spine")
