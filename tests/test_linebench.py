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
# sub-unit banks (s): weights at fine code 0 and at 15, not in a 2:1 ratio, so that a swapped
# bank, a swapped code or a factor of 2 shows
HALF, QUARTER = {0: 1.6e-12, 15: 1.9e-12}, {0: 0.7e-12, 15: 0.85e-12}


def d2_code(f, sub=0):
    """Synthetic D2 at fine code f and sub code `sub`: D2_0 + f * LSB, plus the sub-unit banks."""
    w = D2_0 + f * LSB
    if sub:
        w += HALF[f] * ((sub >> 1) & 1) + QUARTER[f] * (sub & 1)
    return w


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
        leaf.append(u + d2_code(*lb.fine_code(f)))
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


# ---- the line bench's one-process form: plan, clock, run pairing, DNL per bit ----

RX0 = 150e-12                         # source -> rx_out
BIT5 = 0.3e-12                        # fine bit 5 seen at the tree output


def d2_of(e):
    """Synthetic D2 of an edge: D2_0 + f * LSB, plus its sub-unit banks."""
    return d2_code(e.f, e.sub)


def test_run_plan_known_schedule():
    edges = lb.run_plan(800e6, 600e6)
    assert len(edges) == 75
    assert [(e.c, e.f, e.role, e.sub) for e in edges[:11]] == [
        (63, 63, "warm", 0), (63, 63, "low", 0), (63, 0, "low", 0),
        (63, 0, "sub", 0), (63, 0, "sub", 2), (63, 0, "sub", 1), (63, 1, "sub", 0),
        (63, 15, "sub", 0), (63, 15, "sub", 2), (63, 15, "sub", 1), (63, 31, "delta5", 0)]
    assert [(e.c, e.f, e.sub) for e in edges[11:]] == [(c, c, 0) for c in range(63, -1, -1)]
    t6, t8 = 1 / 600e6, 1 / 800e6
    assert edges[0].t == pytest.approx(lb.START)
    assert lb.RELEASE < lb.START and lb.START - lb.QUIET_RUN < lb.RELEASE
    assert edges[1].t - edges[0].t == pytest.approx(t6)
    assert edges[3].t - edges[2].t == pytest.approx(t6 / 2 + t8 / 2)   # 600 -> 800: low half of 800
    assert edges[5].t - edges[4].t == pytest.approx(t8)
    assert edges[-1].t == pytest.approx(lb.START + 2 * t6 + t6 / 2 + t8 / 2 + 71 * t8)
    lb.check_plan(edges)
    assert lb.lead_count(edges) == 12


def test_fine_gate_levels_known_answer():
    # order fb0 fb1 fb2 fb3 fb4 fb5a fb5b fbh fbq; sub bit 1 the half-unit bank, bit 0 the quarter
    assert lb.FINE_GATES[-2:] == ["fbh", "fbq"]
    assert lb.fine_gate_levels(0) == [0] * 9
    assert lb.fine_gate_levels(0, lb.SUB_HALF) == [0] * 7 + [1, 0]
    assert lb.fine_gate_levels(0, lb.SUB_QUARTER) == [0] * 7 + [0, 1]
    assert lb.fine_gate_levels(33, 3) == [1, 0, 0, 0, 0, 1, 1, 1, 1]
    assert lb.fine_gate_levels(*lb.fine_code((15, 2))) == [1, 1, 1, 1, 0, 0, 0, 1, 0]
    assert lb.fine_code(7) == (7, 0)
    for bad in ((64, 0), (0, 4), (0, -1)):
        with pytest.raises(ValueError):
            lb.fine_gate_levels(*bad)


def test_check_plan_refuses_a_bad_sub_code():
    edges = lb.run_plan()
    edges[4].sub = 4
    with pytest.raises(ValueError):
        lb.check_plan(edges)


def test_check_plan_refuses_a_jump():
    edges = lb.run_plan()
    edges[10].c -= 1
    with pytest.raises(ValueError):
        lb.check_plan(edges)


def test_clock_pwl_edges_cross_at_the_planned_times():
    edges = lb.run_plan()[:6]
    pts = [float(x) for x in lb.clock_pwl(edges, VDD, 20e-9).split()]
    t, v = np.array(pts[0::2]), np.array(pts[1::2])
    assert np.all(np.diff(t) >= 0)
    rises = measure.crossings(t, v, VDD / 2, "rise")
    falls = measure.crossings(t, v, VDD / 2, "fall")
    assert rises == pytest.approx([e.t for e in edges], abs=1e-14)
    assert falls - rises == pytest.approx([e.period / 2 for e in edges], abs=2e-14)


def test_bit_boundary_dnl_known_answer():
    w = np.ones(63)
    w[31] = 4.0            # step 31 -> 32 four LSB-units wide
    w[15] = 0.5            # 15 -> 16
    w[47] = 0.25           # 47 -> 48: the worst bit-4 step
    d2 = np.concatenate([[0.0], np.cumsum(w)])
    lsb = d2[63] / 63
    dnl, per_bit = lb.bit_boundary_dnl(d2)
    assert dnl[31] == pytest.approx(4.0 / lsb - 1)
    assert per_bit[5] == (5, 31, pytest.approx(4.0 / lsb - 1))
    assert per_bit[4] == (4, 47, pytest.approx(0.25 / lsb - 1))
    assert per_bit[0][0] == 0 and per_bit[0][1] % 2 == 0   # bit 0 turns on at even -> odd
    assert per_bit[3][1] in (7, 23, 39, 55)
    assert float(np.max(np.abs(dnl))) == pytest.approx(4.0 / lsb - 1)


def wave_edges(rises, highs, grid):
    v = np.zeros_like(grid)
    for r, h in zip(rises, highs):
        for edge, sign in ((r, 1), (r + h, -1)):
            v += sign * VDD * np.clip((grid - (edge - 30e-12)) / 60e-12, 0, 1)
    return v


def write_run(path, edges, t_end, drop_tap=None, glitch=False):
    grid = np.arange(0, t_end, 10e-12)
    rx = np.array([e.t + RX0 for e in edges])
    highs = [e.period / 2 for e in edges]
    taps = [rx + TAP0 + c * STEP for c in range(lb.NCOARSE)]
    tree = np.array([taps[e.c][i] + TREE + BIT5 * (e.f >= 32) for i, e in enumerate(edges)])
    leaf = tree + np.array([d2_of(e) for e in edges])
    cols = [wave_edges(rx, highs, grid)]
    tree_w = wave_edges(tree, highs, grid)
    if glitch:
        tree_w += wave_edges([tree[2] + edges[2].period / 2 + 0.2e-9], [60e-12], grid)
    cols += [tree_w, wave_edges(leaf, highs, grid)]
    for c, te in enumerate(taps):
        keep = te < t_end - 0.2e-9
        if drop_tap == c:
            keep[2] = False
        cols.append(wave_edges(te[keep], np.array(highs)[keep], grid))
    with open(path, "w") as fh:
        for i, t in enumerate(grid):
            fh.write(" ".join(f"{t:.6e} {c[i]:.6e}" for c in cols) + "\n")


def short_plan():
    return lb.run_plan()[:15]         # 600 MHz warm and two codes, seven sub, (63, 31), (63..60, same)


def test_run_known_delays(tmp_path):
    edges = short_plan()
    path = tmp_path / "r.dat"
    t_end = edges[-1].t + 5.5e-9
    write_run(path, edges, t_end)
    r = lb.measure_run(str(path), VDD, edges)
    assert r["rx"] == pytest.approx([e.t + RX0 for e in edges], abs=0.2e-12)
    for i, e in enumerate(edges):
        assert r["dtree"][i] == pytest.approx(TREE + BIT5 * (e.f >= 32), abs=0.2e-12)
        assert r["d2"][i] == pytest.approx(d2_of(e), abs=0.2e-12)
    assert r["tap"][0, 5] == pytest.approx(TAP0 + 5 * STEP, abs=0.2e-12)
    means = lb.tap_means(r["tap"], [1, 2])
    assert means[63] == pytest.approx(TAP0 + 63 * STEP, abs=0.2e-12)


def test_run_glitch_on_tree_fails(tmp_path):
    edges = short_plan()
    path = tmp_path / "r.dat"
    write_run(path, edges, edges[-1].t + 5.5e-9, glitch=True)
    with pytest.raises(measure.MeasureError):
        lb.measure_run(str(path), VDD, edges)


def test_run_lost_tap_edge_fails(tmp_path):
    edges = short_plan()
    path = tmp_path / "r.dat"
    write_run(path, edges, edges[-1].t + 5.5e-9, drop_tap=9)
    with pytest.raises(measure.MeasureError):
        lb.measure_run(str(path), VDD, edges)


def test_line_figures_known_answer():
    """line.figures on a synthetic run: the bit-5 pick-up at the tree is taken out of the coarse
    path, the 600 MHz figures use the 800 MHz tree path where the docstring says."""
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
    import line  # noqa: E402
    edges = lb.run_plan()
    n = len(edges)
    tapd = np.array([[TAP0 + c * STEP for c in range(64)]] * n)
    tapd[1:3] += np.arange(64) * 0.5e-12      # 600 MHz taps: 0.5 ps a tap longer
    dtree = np.array([TREE + 0.1e-12 * e.c + BIT5 * (e.f >= 32) for e in edges])
    d2 = np.array([d2_of(e) for e in edges])
    out, _ = line.figures(edges, {"rx": None, "tap": tapd, "dtree": dtree, "d2": d2})
    names = [k for k, _ in out]
    assert names[:4] == ["range_ns", "fine_span_coarse", "range_ns", "fine_span_coarse"]
    fig = dict(out[4:])
    step = STEP + 0.1e-12
    span = 63 * LSB
    d00 = TAP0 + TREE + D2_0
    assert out[0][1] == pytest.approx((63 * step + span) * 1e9, abs=1e-6)
    assert out[1][1] == pytest.approx(span / step, abs=1e-6)
    step600 = step + 0.5e-12
    assert out[3][1] == pytest.approx(span / step600, abs=1e-6)
    # 600 MHz D(63, 63) from its own edge (bit 5 included), D(0, 0) from the 800 MHz tree path
    assert out[2][1] == pytest.approx((63 * step600 + BIT5 + span) * 1e9, abs=1e-6)
    assert fig["d_min_ns"] == pytest.approx(d00 * 1e9, abs=1e-6)
    assert fig["fine_bit5_tree_ps"] == pytest.approx(BIT5 * 1e12, abs=1e-6)
    assert fig["coarse_spread_ps"] == pytest.approx(0, abs=1e-6)
    assert fig["fine_dnl_lsb"] == pytest.approx(0, abs=1e-6)
    assert fig["fine_monotonic"] == 1
    # sub-unit banks, in ps and in the LSB of fb0 at code 0 (3 ps)
    assert fig["fine_lsb0_ps"] == pytest.approx(LSB * 1e12, abs=1e-6)
    assert fig["fine_half_ps"] == pytest.approx(1.6, abs=1e-6)
    assert fig["fine_quarter_ps"] == pytest.approx(0.7, abs=1e-6)
    assert fig["fine_half_ps_15"] == pytest.approx(1.9, abs=1e-6)
    assert fig["fine_quarter_ps_15"] == pytest.approx(0.85, abs=1e-6)
    assert fig["fine_half_lsb"] == pytest.approx(1.6 / 3, abs=1e-6)
    assert fig["fine_quarter_lsb"] == pytest.approx(0.7 / 3, abs=1e-6)
    assert fig["fine_half_lsb_15"] == pytest.approx(1.9 / 3, abs=1e-6)
    assert fig["fine_quarter_lsb_15"] == pytest.approx(0.85 / 3, abs=1e-6)


def synthetic_figures_input(edges):
    n = len(edges)
    tapd = np.array([[TAP0 + c * STEP for c in range(64)]] * n)
    dtree = np.array([TREE + BIT5 * (e.f >= 32) for e in edges])
    d2 = np.array([d2_of(e) for e in edges])
    return {"rx": None, "tap": tapd, "dtree": dtree, "d2": d2}


def test_line_figures_fail_without_a_sub_edge():
    import line  # noqa: E402
    edges = lb.run_plan()
    del edges[5]                               # (63, 0) with the quarter-unit bank
    with pytest.raises(ValueError):
        line.figures(edges, synthetic_figures_input(edges))


def test_line_figures_fail_on_a_garbled_sub_code():
    import line  # noqa: E402
    edges = lb.run_plan()
    edges[5].sub = lb.SUB_HALF                 # two half-unit edges at code 0, no quarter
    with pytest.raises(ValueError):
        line.figures(edges, synthetic_figures_input(edges))


def test_line_figures_fail_when_fb0_weighs_nothing():
    import line  # noqa: E402
    edges = lb.run_plan()
    res = synthetic_figures_input(edges)
    sub1 = next(i for i, e in enumerate(edges) if e.role == "sub" and e.f == 1)
    res["d2"][sub1] = D2_0                     # D2(1) = D2(0): no LSB to scale by
    with pytest.raises(measure.MeasureError):
        line.figures(edges, res)


# ---- the loop bench's table: the sub-unit banks' segments (benches/loop.py) ----

def test_table_schedule_puts_the_sub_codes_after_code_0():
    import loop  # noqa: E402
    sched = loop.table_schedule([0, 1, 2])
    assert sched == [({loop.TABLE_AT}, 0), ({loop.TABLE_AT}, (0, 2)), ({loop.TABLE_AT}, (0, 1)),
                     ({loop.TABLE_AT}, 1), ({loop.TABLE_AT}, 2)]
    with pytest.raises(ValueError):
        loop.table_schedule([1, 2])


def test_table_measure_known_sub_weights(tmp_path, monkeypatch):
    """A synthetic sweep of the table's form: the fine codes reach the fit without the sub
    codes, and the sub-unit banks' weights come out as written, half first."""
    import loop  # noqa: E402
    path = tmp_path / "table.dat"
    sched = loop.table_schedule([0, 1, 2])
    write(path, sched, loop.TABLE_CYCLES)
    monkeypatch.setattr(lb, "dat", lambda title: str(path))
    tapd, tree, d2, sub = loop.table_measure(VDD, 1 / T, sched, "table")
    assert tree == pytest.approx(TREE, abs=0.2e-12)
    assert d2 == pytest.approx([d2_code(0), d2_code(1), d2_code(2)], abs=0.2e-12)
    assert sub == pytest.approx([HALF[0], QUARTER[0]], abs=0.05e-12)
    # a schedule without its sub codes fails
    with pytest.raises(ValueError):
        loop.table_measure(VDD, 1 / T, [x for x in sched if not isinstance(x[1], tuple)], "table")


def test_table_json_writes_sub_ps_that_the_model_reads():
    import loop  # noqa: E402
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
    from model import line as model_line  # noqa: E402
    tapd = TAP0 + np.arange(64) * STEP
    d2full = D2_0 + np.arange(64) * LSB
    doc = loop.table_json([(1.8, tapd, TREE, d2full, np.array([HALF[0], QUARTER[0]]))], 800e6, "tt",
                          "synthetic")
    assert doc["tables"][0]["sub_ps"] == [1.6, 0.7]
    assert doc["tables"][0]["fine_ps"][1] == pytest.approx(3.0)
    assert list(model_line.LineTable(doc).sub()) == pytest.approx([1.6, 0.7])
    with pytest.raises(ValueError):
        loop.table_json([(1.8, tapd, TREE, d2full, np.array([HALF[0]]))], 800e6, "tt", "synthetic")


def test_line_figures_take_the_lsb_from_the_sub_edges():
    """fb0's weight for the sub-unit figures comes from the sub-unit edges (63, 1) and (63, 0),
    not from the diagonal, whose edge (1, 1) here reads 0.5 ps long."""
    import line  # noqa: E402
    edges = lb.run_plan()
    res = synthetic_figures_input(edges)
    diag1 = next(i for i, e in enumerate(edges) if e.role == "diag" and e.f == 1)
    res["d2"][diag1] += 0.5e-12
    fig = dict(line.figures(edges, res)[0])
    assert fig["fine_lsb0_ps"] == pytest.approx(LSB * 1e12, abs=1e-6)
    assert fig["fine_half_lsb"] == pytest.approx(1.6 / 3, abs=1e-6)
