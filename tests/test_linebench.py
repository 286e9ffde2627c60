"""Known-answer tests of the line benches' measurement (benches/linebench.py, benches/line.py): the
run's plan, pairing, tables and figures, on synthetic piecewise-linear waveforms written in
ngspice's wrdata layout."""
import copy
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import linebench as lb  # noqa: E402
import measure  # noqa: E402

VDD = 1.8
TAP0, STEP = 80e-12, 62e-12          # tap(c) = TAP0 + c * STEP
TREE = 565e-12                       # tap_c -> tree_out
D2_0, LSB = 670e-12, 3e-12           # tree_out -> leaf at fine f: D2_0 + f * LSB
# sub-unit banks (s): weights at fine code 0 and at 15, not in a 2:1 ratio, so that a swapped
# bank, a swapped code or a factor of 2 shows
HALF, QUARTER = {0: 1.6e-12, 15: 1.9e-12}, {0: 0.7e-12, 15: 0.85e-12}


def d2_code(f, sub=0):
    """Synthetic D2 at fine code f and sub code `sub`: D2_0 + f * LSB, plus the sub-unit banks."""
    w = D2_0 + f * LSB
    if sub:
        w += HALF[f] * ((sub >> 1) & 1) + QUARTER[f] * (sub & 1)
    return w


RX0 = 150e-12                         # source -> rx_out
BIT5 = 0.3e-12                        # fine bit 5 seen at the tree output
LOAD = 0.6e-12                        # the selected tap's leaf gate: step c -> c + 1 this longer


def tap_true(c, sel, step=STEP):
    """Synthetic rx_out -> tap c with tap `sel` selected: the step after the selected tap longer."""
    return TAP0 + c * step + (LOAD if c > sel else 0.0)


def tree_true(c):
    """Synthetic tree path at coarse c: not linear in c, so that interpolation shows."""
    return TREE + 0.05e-12 * c + (0.2e-12 if c % 2 else 0.0)


def d2_of(e, extra=0.0):
    """Synthetic D2 of an edge: D2_0 + f * LSB (+ `extra` on codes 32 and up), plus its banks."""
    return d2_code(e.f, e.sub) + (extra if e.f >= 32 else 0.0)


def line_plan():
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
    import line  # noqa: E402
    return line.plan()


def test_walk_codes_known_answer():
    assert lb.walk_codes(11) == [0, 6, 11, 17, 23, 29, 34, 40, 46, 52, 57, 63]
    assert lb.walk_codes(1) == [0, 63]
    assert max(np.diff(lb.walk_codes(11))) == 6
    with pytest.raises(ValueError):
        lb.walk_codes(0)


def test_fine_groups_known_answer():
    g = lb.fine_groups(lb.TABLE_FINE, (0, 15))
    assert g[0] == [(0, 0), (0, lb.SUB_HALF), (0, lb.SUB_QUARTER), (1, 0)]
    assert g[5] == [(15, 0), (15, lb.SUB_HALF), (15, lb.SUB_QUARTER)]
    assert [x[0][0] for x in g] == [0, 2, 4, 7, 8, 15, 16, 31, 32, 47, 48, 63]
    assert lb.fine_groups(lb.TABLE_FINE, ())[1] == [(1, 0)]
    for fine, sub in (((0, 2, 2), ()), ((0, 2), (0,)), ((0, 1), (5,)), ((0, 64), ())):
        with pytest.raises(ValueError):
            lb.fine_groups(fine, sub)


def test_line_plan_known_schedule():
    edges = line_plan()
    assert len(edges) == 20
    t6, t8 = 1 / 600e6, 1 / 800e6
    assert [(e.c, e.f, e.sub, e.role, round(e.period * 1e12)) for e in edges[:7]] == [
        (0, 63, 0, "warm", 1250), (0, 0, 0, "low", 1667), (0, 63, 0, "bit5", 1250),
        (0, 0, 0, "table", 1250), (0, 0, 2, "table", 1250), (0, 0, 1, "table", 1250),
        (0, 1, 0, "table", 1250)]
    assert [(e.c, e.f, e.sub, round(e.period * 1e12)) for e in edges[7:]] == [
        (6, 2, 0, 1250), (11, 4, 0, 1250), (17, 7, 0, 1250), (23, 8, 0, 1250), (29, 15, 0, 1250),
        (29, 15, 2, 1250), (29, 15, 1, 1250), (34, 16, 0, 1250), (40, 31, 0, 1250),
        (46, 32, 0, 1250), (52, 47, 0, 1250), (57, 48, 0, 1250), (63, 63, 0, 1667)]
    assert edges[-1].role == "low"
    assert edges[0].t == pytest.approx(lb.START)
    assert lb.RELEASE < lb.START and lb.START - lb.QUIET_RUN < lb.RELEASE
    assert edges[1].t - edges[0].t == pytest.approx(t8 / 2 + t6 / 2)   # 800 -> 600: low half of 600
    assert edges[2].t - edges[1].t == pytest.approx(t6 / 2 + t8 / 2)
    assert edges[-1].t - edges[-2].t == pytest.approx(t8 / 2 + t6 / 2)
    assert edges[-1].t == pytest.approx(lb.START + 17.5 * t8 + 1.5 * t6)


def test_table_plan_default_lead():
    edges = lb.table_plan(600e6)
    assert [(e.c, e.f, e.role) for e in edges[:4]] == [(0, 63, "warm"), (0, 63, "bit5"),
                                                       (0, 0, "table"), (0, 0, "table")]
    assert len(edges) == 2 + 15
    assert [e.c for e in edges][-11:] == lb.walk_codes(11)[1:]
    assert {round(e.period * 1e15) for e in edges} == {round(1e15 / 600e6)}


def test_check_plan_refuses_bad_plans():
    good = line_plan()
    lb.check_plan(good)
    bad = copy.deepcopy(good)
    bad[12].c = 28                           # 29 -> 28 inside fine 15's group: a move down
    with pytest.raises(ValueError):
        lb.check_plan(bad)
    bad = copy.deepcopy(good)
    bad[8].c = 17                            # a long stride up is fine (each tap times its own
    lb.check_plan(bad)                       # select): 6 -> 17 -> 17
    bad[9].c = 5                             # 17 -> 5 goes down
    with pytest.raises(ValueError):
        lb.check_plan(bad)
    bad = copy.deepcopy(good)
    bad[3].f = 32                            # the 'bit5' pair must change bit 5
    with pytest.raises(ValueError):
        lb.check_plan(bad)
    bad = copy.deepcopy(good)
    bad[4].sub = 4
    with pytest.raises(ValueError):
        lb.check_plan(bad)


def test_deck_counts_the_edges_at_each_selected_tap(monkeypatch, tmp_path):
    """Each visited tap's select is the OR of its own edge counter's stages for the edges at that
    tap, the counter clocked by the tap's falling edge; the other selects are tied low."""
    for k, v in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "n.spice"),
                 ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(k, v)
    edges = line_plan()
    text, t_end = lb.run_deck("line", edges)
    lines = text.splitlines()
    ors = {ln.split()[0]: ln for ln in lines if ln.startswith("asor")}
    assert sorted(int(k[4:]) for k in ors) == lb.walk_codes(11)
    assert ors["asor0"] == "asor0 [do0_0 do0_1 do0_2 do0_3 do0_4 do0_5 do0_6 dzero] dsb0 dnor"
    assert ors["asor29"] == "asor29 [do29_11 do29_12 do29_13 dzero] dsb29 dnor"
    assert ors["asor63"] == "asor63 [do63_19 dzero] dsb63 dnor"
    # each through code_reg's select output stage: its inverse into cr_inv, with 1 fF of wire
    assert "Xbs29 sb29_d sel29 vpwr vss cr_inv" in lines and "asel29 [dsb29] [sb29_d] dacb" in lines
    stages = [ln for ln in lines if ln.startswith("ao63_")]
    assert len(stages) == 20
    assert stages[0] == "ao63_0 dzero ~dt63 dhold null do63_0 null dff1"      # stands for edge 0
    assert stages[7] == "ao63_7 do63_6 ~dt63 null dhold do63_7 null dff0"
    xpath = next(ln for ln in lines if ln.startswith("Xpath"))
    assert " sel6 " in xpath and " sel5 " not in xpath and xpath.split().count("vss") == 64 - 12 + 1
    assert sum(ln.startswith("Xbs") for ln in lines) == 12
    assert any(ln.startswith("stop when v(done)") for ln in lines)
    assert t_end == pytest.approx(edges[-1].t + lb.RUN_AFTER)


def test_clock_pwl_edges_cross_at_the_planned_times():
    edges = line_plan()[:6]
    pts = [float(x) for x in lb.clock_pwl(edges, VDD, 20e-9).split()]
    t, v = np.array(pts[0::2]), np.array(pts[1::2])
    assert np.all(np.diff(t) >= 0)
    rises = measure.crossings(t, v, VDD / 2, "rise")
    falls = measure.crossings(t, v, VDD / 2, "fall")
    assert rises == pytest.approx([e.t for e in edges], abs=1e-14)
    assert falls - rises == pytest.approx([e.period / 2 for e in edges], abs=2e-14)


def wave_edges(rises, highs, grid):
    v = np.zeros_like(grid)
    for r, h in zip(rises, highs):
        for edge, sign in ((r, 1), (r + h, -1)):
            v += sign * VDD * np.clip((grid - (edge - 30e-12)) / 60e-12, 0, 1)
    return v


def write_run(path, edges, t_end, drop_tap=None, glitch=False, step=STEP, extra=0.0, late=None):
    """A synthetic run of `edges` in wrdata form: taps by tap_true after rx_out, the tree path
    tree_true(c) (+ BIT5 with fine bit 5 set), D2 by d2_of; `late` = (t, dt): every node
    crosses mid-supply once more at t - dt (a node still moving at the end of the settle)."""
    grid = np.arange(0, t_end, 10e-12)
    rx = np.array([e.t + RX0 for e in edges])
    highs = [e.period / 2 for e in edges]
    taps = [rx + np.array([tap_true(c, e.c, step) for e in edges]) for c in range(lb.NCOARSE)]
    tree = np.array([taps[e.c][i] + tree_true(e.c) + BIT5 * (e.f >= 32) for i, e in enumerate(edges)])
    leaf = tree + np.array([d2_of(e, extra) for e in edges])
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
    if late is not None:
        t0, w = late
        cols = [c + wave_edges([t0 - w], [w / 2], grid) for c in cols]
    with open(path, "w") as fh:
        for i, t in enumerate(grid):
            fh.write(" ".join(f"{t:.6e} {c[i]:.6e}" for c in cols) + "\n")


def run_end(edges):
    return edges[-1].t + RX0 + TAP0 + 63 * STEP + TREE + 1.5e-9 + LOAD


@pytest.fixture(scope="module")
def line_run(tmp_path_factory):
    edges = line_plan()
    path = tmp_path_factory.mktemp("run") / "r.dat"
    write_run(path, edges, run_end(edges), extra=1.5e-12)
    return edges, lb.measure_run(str(path), VDD, edges)


def test_run_known_delays(line_run):
    edges, r = line_run
    assert r["rx"] == pytest.approx([e.t + RX0 for e in edges], abs=0.2e-12)
    for i, e in enumerate(edges):
        assert r["dtree"][i] == pytest.approx(tree_true(e.c) + BIT5 * (e.f >= 32), abs=0.2e-12)
        assert r["d2"][i] == pytest.approx(d2_of(e, 1.5e-12), abs=0.2e-12)
        assert r["tap"][i, 40] == pytest.approx(tap_true(40, e.c), abs=0.2e-12)
    assert r["settled"] == 0.0


def test_run_reports_when_the_nodes_last_moved(tmp_path):
    edges = line_plan()[:8]
    path = tmp_path / "r.dat"
    write_run(path, edges, edges[-1].t + 5e-9, late=(lb.START - lb.QUIET_RUN - 1e-9, 0.4e-9))
    r = lb.measure_run(str(path), VDD, edges)
    assert r["settled"] == pytest.approx(lb.START - lb.QUIET_RUN - 1.2e-9, abs=2e-12)
    write_run(path, edges, edges[-1].t + 5e-9, late=(lb.START - 1e-9, 0.4e-9))
    with pytest.raises(measure.MeasureError):
        lb.measure_run(str(path), VDD, edges)


def test_run_glitch_on_tree_fails(tmp_path):
    edges = line_plan()[:8]
    path = tmp_path / "r.dat"
    write_run(path, edges, edges[-1].t + 5e-9, glitch=True)
    with pytest.raises(measure.MeasureError):
        lb.measure_run(str(path), VDD, edges)


def test_run_lost_tap_edge_fails(tmp_path):
    edges = line_plan()[:8]
    path = tmp_path / "r.dat"
    write_run(path, edges, edges[-1].t + 5e-9, drop_tap=9)
    with pytest.raises(measure.MeasureError):
        lb.measure_run(str(path), VDD, edges)


def test_table_from_run_known_answer(line_run):
    edges, r = line_run
    t8 = lb.table_from_run(edges, r, 800e6, tree_also=(600e6,))
    assert t8.bit5 == pytest.approx(BIT5, abs=0.1e-12)        # 63 less 0 at coarse 0, 800 MHz
    assert list(t8.tree) == lb.walk_codes(11)                   # 63 from the 600 MHz edge
    for c, x in t8.tree.items():                 # bit 5 taken out of codes 46 and 63 (fine >= 32)
        assert x == pytest.approx(tree_true(c), abs=0.2e-12)
    # the taps in their own state, tap c selected: no trace of the selected tap's load, which a
    # mean over the edges would carry (LOAD on most edges for the high taps)
    assert t8.free == pytest.approx(np.full(63, STEP), abs=0.05e-12)
    assert t8.tap == pytest.approx(TAP0 + np.arange(64) * STEP, abs=0.2e-12)
    # D1 at a visited code is measured; between, the tree is linear between its neighbours
    assert t8.d1[17] == pytest.approx(TAP0 + 17 * STEP + tree_true(17), abs=0.2e-12)
    for c, a, b in ((3, 0, 6), (20, 17, 23), (61, 57, 63)):
        lin = tree_true(a) + (tree_true(b) - tree_true(a)) * (c - a) / (b - a)
        assert t8.d1[c] == pytest.approx(TAP0 + c * STEP + lin, abs=0.2e-12)
    # D2 with fine bit 5's pick-up at the tree output: D = D1 + D2 is rx_out to the leaf
    assert t8.d2[32] == pytest.approx(D2_0 + 32 * LSB + 1.5e-12 + BIT5, abs=0.2e-12)
    assert t8.d2[31] == pytest.approx(D2_0 + 31 * LSB, abs=0.2e-12)
    assert sorted(t8.d2) == sorted(lb.TABLE_FINE)
    assert t8.d2_fit[33] == pytest.approx(D2_0 + 33 * LSB + 1.5e-12 + BIT5, abs=0.2e-12)
    assert t8.fit_miss == pytest.approx(0, abs=0.2e-12)
    assert t8.grows
    assert t8.sub[0] == pytest.approx((HALF[0], QUARTER[0]), abs=0.05e-12)     # half first
    assert t8.sub[15] == pytest.approx((HALF[15], QUARTER[15]), abs=0.05e-12)
    assert t8.lsb0 == pytest.approx(LSB, abs=0.05e-12)
    assert t8.lsb == pytest.approx((63 * LSB + 1.5e-12 + BIT5) / 63, abs=0.01e-12)
    t6 = lb.table_from_run(edges, r, 600e6, bit5=t8.bit5)
    assert list(t6.tree) == [0, 63] and t6.d2_fit is None and t6.sub == {}
    assert t6.d1[63] - t6.d1[0] == pytest.approx(63 * STEP + tree_true(63) - tree_true(0), abs=0.3e-12)
    with pytest.raises(ValueError):
        lb.bit_weight_at_tree(edges, r, 600e6)   # no pair at 600 MHz in the line bench's plan


def test_free_steps_leave_out_the_selected_taps_neighbourhood():
    edges = lb.timed([(800e6, 10, 0, "table", 0), (800e6, 40, 0, "table", 0)])
    tapd = np.array([[tap_true(c, e.c) for c in range(64)] for e in edges])
    free = lb.free_steps(tapd, edges, [0, 1])
    assert free == pytest.approx(np.full(63, STEP), abs=1e-18)
    # a single edge leaves its own neighbourhood without a step
    with pytest.raises(measure.MeasureError):
        lb.free_steps(tapd, edges, [0])


def test_fine_steps_take_measured_steps_where_both_codes_were():
    fit = np.arange(64) * 1.0
    steps = lb.fine_steps(fit, {31: 31.0, 32: 34.0, 7: 7.0})
    assert steps[31] == 3.0 and steps[30] == 1.0 and steps[7] == 1.0 and steps[6] == 1.0
    with pytest.raises(ValueError):
        lb.fine_steps(fit[:63], {})


def test_bit_boundary_dnl_known_answer():
    w = np.ones(63)
    w[31] = 4.0            # step 31 -> 32 four LSB-units wide
    w[15] = 0.5            # 15 -> 16
    w[47] = 0.25           # 47 -> 48: the worst bit-4 step
    lsb = w.sum() / 63
    dnl, per_bit = lb.bit_boundary_dnl(w)
    assert dnl[31] == pytest.approx(4.0 / lsb - 1)
    assert per_bit[5] == (5, 31, pytest.approx(4.0 / lsb - 1))
    assert per_bit[4] == (4, 47, pytest.approx(0.25 / lsb - 1))
    assert per_bit[0][0] == 0 and per_bit[0][1] % 2 == 0   # bit 0 turns on at even -> odd
    assert per_bit[3][1] in (7, 23, 39, 55)
    assert float(np.max(np.abs(dnl))) == pytest.approx(4.0 / lsb - 1)
    with pytest.raises(ValueError):
        lb.bit_boundary_dnl(w[:62])


def test_model_table_known_answer():
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
    from model import line as model_line  # noqa: E402
    t = lb.Table(d1=TAP0 + np.arange(64) * STEP + TREE, d2_fit=D2_0 + np.arange(64) * LSB,
                 sub={0: (HALF[0], QUARTER[0])})
    doc = lb.model_table([(1.8, t)], 800e6, "tt", "synthetic")
    m = model_line.LineTable(doc)
    assert m.delay(5, 7) == pytest.approx((TAP0 + 5 * STEP + TREE + D2_0 + 7 * LSB) * 1e12, abs=1e-3)
    assert list(m.sub()) == pytest.approx([1.6, 0.7])
    assert m.freq_mhz == 800.0
    with pytest.raises(ValueError):
        lb.model_table([(1.8, lb.Table(d1=None, d2_fit=t.d2_fit, sub=t.sub))], 800e6, "tt", "x")


def synthetic_res(edges, extra=0.0):
    low = [abs(e.period - 1 / 600e6) < 1e-15 for e in edges]
    # 600 MHz taps: 0.5 ps a tap longer
    tapd = np.array([[tap_true(c, e.c) + 0.5e-12 * c * lo for c in range(64)] for e, lo in zip(edges, low)])
    dtree = np.array([tree_true(e.c) + BIT5 * (e.f >= 32) for e in edges])
    d2 = np.array([d2_of(e, extra) for e in edges])
    return {"rx": None, "tap": tapd, "dtree": dtree, "d2": d2, "settled": 0.0}


def test_line_figures_known_answer():
    """line.figures on a synthetic run: the bit-5 pick-up at the tree moved from the coarse path
    to the fine delay, the taps in their own state, the 600 MHz figures from its own two ends, the
    DNL from the measured step 31 -> 32."""
    import line  # noqa: E402
    edges = line.plan()
    extra = 1.5e-12                            # step 31 -> 32 1.5 ps long
    out, _ = line.figures(edges, synthetic_res(edges, extra))
    names = [k for k, _ in out]
    assert names[:4] == ["range_ns", "fine_span_coarse", "range_ns", "fine_span_coarse"]
    fig = dict(out[4:])
    tr = tree_true
    walk = lb.walk_codes(11)
    span = 63 * LSB + extra + BIT5
    d00 = TAP0 + tr(0) + D2_0
    d6363 = TAP0 + 63 * STEP + tr(63) + D2_0 + span
    smax = STEP + max(np.diff(np.interp(np.arange(64), walk, [tr(c) for c in walk])))
    assert out[0][1] == pytest.approx((d6363 - d00) * 1e9, abs=1e-6)
    assert out[1][1] == pytest.approx(span / smax, abs=1e-6)
    assert fig["d_min_ns"] == pytest.approx(d00 * 1e9, abs=1e-6)
    assert fig["fine_span_ps"] == pytest.approx(span * 1e12, abs=1e-6)
    assert fig["fine_bit5_tree_ps"] == pytest.approx(BIT5 * 1e12, abs=1e-6)
    assert fig["coarse_step_max_ps"] == pytest.approx(smax * 1e12, abs=1e-6)
    assert fig["tree_spread_ps"] == pytest.approx((max(tr(c) for c in walk) -
                                                   min(tr(c) for c in walk)) * 1e12, abs=1e-6)
    # 600 MHz: taps 0.5 ps a tap longer, its own tree path at 0 and 63
    step600_max = STEP + 0.5e-12 + (tr(63) - tr(0)) / 63
    assert out[2][1] == pytest.approx((63 * (STEP + 0.5e-12) + tr(63) - tr(0) + span) * 1e9, abs=1e-6)
    assert out[3][1] == pytest.approx(span / step600_max, abs=1e-6)
    assert fig["coarse_step_600_vs_800_ps"] == pytest.approx(0.5, abs=1e-6)
    assert fig["tree_600_vs_800_ps"] == pytest.approx(0, abs=1e-6)
    # DNL: the measured step 31 -> 32 (bit 5's pick-up in it) in the span's LSB
    lsb = span / 63
    assert fig["fine_dnl_b5"] == pytest.approx((LSB + extra + BIT5) / lsb - 1, abs=1e-9)
    assert fig["fine_dnl_lsb"] == pytest.approx((LSB + extra + BIT5) / lsb - 1, abs=1e-9)
    # the boundary row takes the heavy 31 -> 32 step; every other step is LSB / lsb - 1
    assert fig["fine_boundary_dnl"] == pytest.approx((LSB + extra + BIT5) / lsb - 1, abs=1e-9)
    assert fig["fine_other_dnl"] == pytest.approx(abs(LSB / lsb - 1), abs=1e-9)
    assert fig["fine_monotonic"] == 1
    # the calibration banks, in ps and in the LSB of fb0 at code 0 (3 ps)
    assert fig["fine_lsb0_ps"] == pytest.approx(LSB * 1e12, abs=1e-6)
    assert fig["fine_half_ps"] == pytest.approx(1.6, abs=1e-6)
    assert fig["fine_quarter_ps"] == pytest.approx(0.7, abs=1e-6)
    assert fig["fine_half_ps_15"] == pytest.approx(1.9, abs=1e-6)
    assert fig["fine_quarter_ps_15"] == pytest.approx(0.85, abs=1e-6)
    assert fig["fine_half_lsb"] == pytest.approx(1.6 / 3, abs=1e-6)
    assert fig["fine_quarter_lsb_15"] == pytest.approx(0.85 / 3, abs=1e-6)


def test_line_figures_print_a_line_that_does_not_grow():
    """A fine line whose 32-unit bank weighs less than the rest (as the fault
    fine_banks_without_multiplier makes it) still gives its span, with fine_monotonic 0."""
    import line  # noqa: E402
    edges = line.plan()
    fig = dict(line.figures(edges, synthetic_res(edges, extra=-40 * LSB))[0][4:])
    assert fig["fine_monotonic"] == 0
    assert fig["fine_span_ps"] == pytest.approx((23 * LSB + BIT5) * 1e12, abs=1e-6)


def test_line_figures_fail_without_a_bank_edge():
    import line  # noqa: E402
    edges = line.plan()
    del edges[5]                               # (0, 0) with the quarter-unit bank
    with pytest.raises(ValueError):
        line.figures(edges, synthetic_res(edges))


def test_line_figures_fail_when_fb0_weighs_nothing():
    import line  # noqa: E402
    edges = line.plan()
    res = synthetic_res(edges)
    one = next(i for i, e in enumerate(edges) if e.f == 1)
    res["d2"][one] = res["d2"][one - 3]        # D2(1) = D2(0): no LSB to scale by
    with pytest.raises(measure.MeasureError):
        line.figures(edges, res)


def test_line_figures_fail_when_the_tree_left_through_another_tap():
    import line  # noqa: E402
    edges = line.plan()
    res = synthetic_res(edges)
    res["dtree"][10] += STEP                   # edge 10 followed the tap above its own
    with pytest.raises(measure.MeasureError):
        line.figures(edges, res)
