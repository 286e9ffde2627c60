"""Known-answer tests of the detector offset bench (benches/delta.py): its plan's placing
arithmetic, its deck, its reading of a sweep from synthetic piecewise-linear waveforms in
ngspice's wrdata layout, and its MOSFET count."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import delta  # noqa: E402
import measure  # noqa: E402
import netlist  # noqa: E402
import spicerun  # noqa: E402

VDD = 1.8
PS = 1e-12
FREQ = 800e6
D_RX = 203e-12            # source -> rx_out
D_FB = 424e-12            # spine's source -> leaf3
FEED = 293e-12            # feeder delay, each side
GRID_STEP = 2e-12         # the ramps are linear between grid points: crossings are exact


def ramp_wave(grid, rises, high):
    """0/VDD clock with 50 % crossings at `rises`, high for `high`, 60 ps linear ramps."""
    v = np.zeros_like(grid)
    for r in rises:
        for edge, sign in ((r, 1), (r + high, -1)):
            v += sign * VDD * np.clip((grid - (edge - 30e-12)) / 60e-12, 0, 1)
    return v


def level_wave(grid, changes, first):
    """A level (0/1 times VDD) that starts at `first` and takes level d at time t for each
    (t, d) of `changes`, with 30 ps ramps."""
    v = np.full_like(grid, first * VDD)
    last = first
    for t, d in changes:
        if d != last:
            v += (d - last) * VDD * np.clip((grid - t) / 30e-12, 0, 1)
            last = d
    return v


LEAVES = (-1.5 * PS, 2.0 * PS, 0.5 * PS)   # leaf0, leaf1, leaf2 against leaf3: spread 3.5 ps


def sweep(threshold=1.3 * PS, rate=None, offset=0.0, drop_leaf=None, sense=1, stuck_at=None,
          direction=1, hyst=0.0, leaves=LEAVES):
    """Synthetic waveforms of a sweep as the plan lays it out: edges, feeders, and pd_out taking
    the decision [skew < threshold +- hyst/2] (+ after a 1, - after a 0) 150 ps after each ref_pd
    edge. rate: the leaf's move a cycle (the plan's by default); offset: a misplaced window;
    drop_leaf: a far-leaf edge lost; sense -1: pd's sense swapped; stuck_at: a cycle whose pd_out
    stays mid-supply; direction: the sweep's (+1 up, -1 down); leaves: the other three leaves'
    edges against leaf3's (None: leaf0 stays low)."""
    p = delta.Plan(FREQ, direction)
    rate = p.move if rate is None else rate
    T = p.period
    grid = np.arange(0, p.t_end + GRID_STEP / 2, GRID_STEP)
    rx = delta.START + np.arange(p.n_ref) * T + D_RX
    j = np.arange(p.n_ref - 1)
    leaf = rx[j + 1] + p.skew0 + offset + j * rate      # pulse j meets clock edge j + 1
    leaf = leaf[leaf < p.t_end - T / 2]
    if drop_leaf is not None:
        leaf = np.delete(leaf, drop_leaf)
    ref, fb = rx + FEED, leaf + FEED + 0.4 * PS
    changes = [(ref[0] + 150e-12, 0)]
    state = None
    for k in range(1, p.n_ref):
        skew = leaf[k - 1] - rx[k] if k - 1 < leaf.size else 1.0
        turn = threshold + (0.0 if state is None else (hyst / 2 if state == 1 else -hyst / 2))
        d = int(skew < turn) if sense == 1 else int(skew >= turn)
        state = d
        changes.append((ref[k] + 150e-12, d))
    out = level_wave(grid, changes, 0)
    if stuck_at is not None:
        k = delta.WARM + 1 + stuck_at
        out[(grid > ref[k] + 200e-12) & (grid < ref[k + 1] + 100e-12)] = VDD / 2
    cols = [ramp_wave(grid, x, T / 2) for x in (rx, leaf, ref, fb)] + [out]
    if leaves is None:
        cols += [np.zeros_like(grid)] + [ramp_wave(grid, leaf, T / 2)] * 2
    else:
        cols += [ramp_wave(grid, leaf + d, T / 2) for d in leaves]
    return p, grid, cols


def write(path, grid, cols):
    with open(path, "w") as fh:
        for i, t in enumerate(grid):
            fh.write(" ".join(f"{t:.6e} {c[i]:.6e}" for c in cols) + "\n")


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    p, grid, cols = sweep()
    path = tmp_path_factory.mktemp("delta") / "good.dat"
    write(path, grid, cols)
    return p, str(path)


@pytest.mark.parametrize("direction", [1, -1])
def test_plan_places_the_window(direction):
    p = delta.Plan(FREQ, direction)
    assert p.n_sweep == 33 and p.n_ref == 1 + delta.WARM + 33 + 1
    assert p.step == pytest.approx(1 / FREQ / 200)
    # the placing transient's edges after clock edge PLACE_EDGE; the sweep's pulse j then meets
    # clock edge j + 1 at skew -HALF_WINDOW + (j - WARM) ps
    t0 = delta.START + delta.PLACE_EDGE * p.period
    td = p.fb_td(t0 + D_RX, t0 + D_FB)
    j = np.arange(delta.WARM, delta.WARM + p.n_sweep)
    leaf = td + delta.RISE / 2 + j * p.fb_period + D_FB
    rx = delta.START + (j + 1) * p.period + D_RX
    assert (leaf - rx) / PS == pytest.approx(p.expected_skews() / PS, abs=1e-6)
    assert p.expected_skews()[[0, 16, -1]] / PS == pytest.approx([-4 * direction, 0, 4 * direction])
    with pytest.raises(ValueError):
        delta.Plan(8e3)
    with pytest.raises(ValueError):
        delta.Plan(FREQ, 0)


def test_sweep_known_answer(good):
    p, path = good
    r = delta.analyse(path, VDD, p)
    assert r["skews"] == pytest.approx(list(np.arange(-4, 4.01, 0.25)), abs=0.01)
    assert r["decisions"] == [1] * 22 + [0] * 11          # 1 up to +1.25 ps, 0 from +1.5 ps
    assert r["flip_skew_ps"] == pytest.approx(1.375, abs=0.01)
    assert r["changes"] == 1
    assert r["feeder"] == pytest.approx([0.4] * 32, abs=0.01)
    assert r["rise_rx_ps"] == pytest.approx(36, abs=0.1)   # 20-80 % of a 60 ps ramp
    assert r["rise_leaf_ps"] == pytest.approx(36, abs=0.1)
    assert r["leaf_spread_ps"] == pytest.approx(3.5, abs=0.05)


@pytest.mark.parametrize("leaves, spread", [((1.0 * PS, 3.0 * PS, 2.0 * PS), 3.0),
                                            ((-3.0 * PS, -1.0 * PS, -2.0 * PS), 3.0)])
def test_leaf_spread_with_the_far_leaf_at_either_end(tmp_path, leaves, spread):
    p, grid, cols = sweep(leaves=leaves)
    write(tmp_path / "s.dat", grid, cols)
    assert delta.analyse(str(tmp_path / "s.dat"), VDD, p)["leaf_spread_ps"] == pytest.approx(
        spread, abs=0.05)


def test_a_leaf_without_edges_fails(tmp_path):
    p, grid, cols = sweep(leaves=None)
    write(tmp_path / "s.dat", grid, cols)
    with pytest.raises(delta.measure.MeasureError):
        delta.analyse(str(tmp_path / "s.dat"), VDD, p)


def test_sweep_flip_moves_with_the_detector(tmp_path):
    p, grid, cols = sweep(threshold=-2.2 * PS)
    write(tmp_path / "s.dat", grid, cols)
    assert delta.analyse(str(tmp_path / "s.dat"), VDD, p)["flip_skew_ps"] == pytest.approx(
        -2.125, abs=0.01)


def test_both_sweeps_give_delta_and_hysteresis(tmp_path):
    # turns at +0.8 ps going late (state 1) and -0.2 ps going early (state 0): centre +0.3 ps
    res = {}
    for name, d in delta.SWEEPS:
        p, grid, cols = sweep(threshold=0.3 * PS, hyst=1.0 * PS, direction=d)
        write(tmp_path / f"{name}.dat", grid, cols)
        res[name] = delta.analyse(str(tmp_path / f"{name}.dat"), VDD, p)
    assert res["up"]["flip_skew_ps"] == pytest.approx(0.875, abs=0.01)     # between 0.75 and 1.0
    assert res["down"]["flip_skew_ps"] == pytest.approx(-0.125, abs=0.01)  # between -0.25 and 0
    c = delta.combine(res["up"], res["down"])
    assert c["hyst_ps"] == pytest.approx(1.0, abs=0.01)
    assert c["delta_ps"] == pytest.approx(-0.375, abs=0.01)   # the model's sign: -(centre)
    assert c["feeder_after1_ps"] == pytest.approx(0.4, abs=0.01)
    assert c["feeder_after0_ps"] == pytest.approx(0.4, abs=0.01)
    # turns crossed by more than a sweep step fail
    with pytest.raises(measure.MeasureError, match="cross"):
        delta.combine(res["down"], res["up"])


@pytest.mark.parametrize("fault, match", [
    ({"rate": 2 * delta.SWEEP_STEP}, "a cycle"),   # the leaf moves two steps a cycle
    ({"offset": 1.5 * PS}, "placing"),             # the window misplaced
    ({"direction": -1, "rate": delta.SWEEP_STEP}, "a cycle"),   # a down sweep moving up
    ({"drop_leaf": 12}, "edge"),                   # a far-leaf edge lost
    ({"sense": -1}, "swapped"),                    # pd's sense swapped
    ({"stuck_at": 9}, "not resolved"),             # pd_out mid-supply when read
])
def test_sweep_faults_fail(tmp_path, fault, match):
    p, grid, cols = sweep(**fault)
    write(tmp_path / "s.dat", grid, cols)
    with pytest.raises(measure.MeasureError, match=match):
        delta.analyse(str(tmp_path / "s.dat"), VDD, p)


def test_sweep_missing_or_garbled_file_fails(tmp_path, good):
    p, path = good
    with pytest.raises(measure.MeasureError):
        delta.analyse(str(tmp_path / "none.dat"), VDD, p)
    lines = open(path).read().splitlines()
    lines[500] = lines[500].rsplit(" ", 1)[0]               # a row one column short
    (tmp_path / "g.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        delta.analyse(str(tmp_path / "g.dat"), VDD, p)
    (tmp_path / "h.dat").write_text("\n".join(lines[:3000]) + "\n")   # the run cut short
    with pytest.raises(measure.MeasureError):
        delta.analyse(str(tmp_path / "h.dat"), VDD, p)


def test_settling_node_fails(tmp_path):
    p, grid, cols = sweep()
    cols[1] = cols[1] + ramp_wave(grid, [delta.START - 0.5e-9], 0.2e-9)   # leaf3 moves late
    write(tmp_path / "s.dat", grid, cols)
    with pytest.raises(measure.MeasureError, match="settling"):
        delta.analyse(str(tmp_path / "s.dat"), VDD, p)


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    for k, v in {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                 "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}.items():
        monkeypatch.setenv(k, v)
    return tmp_path


def test_deck(signoff_env):
    text, p = delta.sweep_deck("d", 600e6)
    step = f"{1 / 600e6 / 200:.4e}"
    trans = [x for x in text.splitlines() if x.startswith("tran ")]
    assert len(trans) == 3 and all(x.split()[1] == step and x.split()[4] == step for x in trans)
    assert all(x.split()[-1] == "uic" for x in trans)
    assert "set num_threads=1" in text and "method=trap" in text
    alter = [x for x in text.splitlines() if x.startswith("alter @vfb[pulse]")]
    assert [a.split()[-2] for a in alter] == [f"{1 / 600e6 + 0.25e-12:.6e}",
                                              f"{1 / 600e6 - 0.25e-12:.6e}"]
    assert [x.split()[1] for x in text.splitlines() if x.startswith("wrdata")] == ["d_up.dat",
                                                                                   "d_down.dat"]
    for inst in ("Xrx pad rx_out", "Xfref rx_out ref_pd", "Xffb leaf3 fb_pd", "Xpd ref_pd fb_pd pd_out",
                 "Xsp fine_out leaf0 leaf1 leaf2 leaf3", "Xdiv rx_out", "Xc0 rx_out"):
        assert inst in text
    assert text.count("sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07") == 4


def test_header_at_another_supply(tmp_path, monkeypatch):
    h = tmp_path / "h.spice"
    h.write_text("* ss\n.temp 125\n.param vdd=1.71\n.lib x ss\n")
    for k, v in {"SIGNOFF_HEADER": str(h), "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path),
                 "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "1.71"}.items():
        monkeypatch.setenv(k, v)
    out = spicerun.header_at(1.80, str(tmp_path))
    assert spicerun.header_vdd(out) == pytest.approx(1.80)
    assert open(out).read().replace("1.8", "1.71") == h.read_text()   # nothing else changed
    h.write_text("* ss\n.temp 125\n")
    with pytest.raises(spicerun.BenchError):
        spicerun.header_at(1.80, str(tmp_path))


def test_header_supply(tmp_path):
    h = tmp_path / "h.spice"
    h.write_text("* ss\n.param vdd=1.71\n")
    assert spicerun.header_vdd(str(h)) == pytest.approx(1.71)
    h.write_text("* ss\n.param vdd=1.71\n.param vdd=1.8\n")
    with pytest.raises(Exception):
        spicerun.header_vdd(str(h))
    h.write_text("* ss\n.temp 125\n")
    with pytest.raises(Exception):
        spicerun.header_vdd(str(h))


LIB = """
.subckt inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends inv
.subckt buf a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss inv
XC y vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
C1 m 0 {1e-15*sw_fox_cap}
.ends buf
"""


def test_mosfet_count():
    deck = ("* t\nV1 a 0 1\nXa a b vdd 0 buf\nXb b c vdd 0 buf\nXc c d vdd 0 buf\nXd d e vdd 0 inv\n"
            "XM1 e f 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.control\nXz e f g\n.endc\n")
    assert delta.mosfet_count(deck, LIB) == 3 * 4 + 2 + 1
    with pytest.raises(netlist.NetlistError):
        delta.mosfet_count("* t\nXa a b vdd 0 nosuch\n", LIB)
