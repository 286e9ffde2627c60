"""The tie-off of a core's idle part (benches/tieoff.py) on the project's own netlists (no
ngspice)."""
import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import spicerun  # noqa: E402
import tieoff  # noqa: E402


def _text(name):
    with open(os.path.join(ROOT, "spice", name)) as fh:
        return fh.read()


def _netlist():
    return _text("code_reg.spice") + "\n" + _text("tap_tree.spice")


def test_code_reg_keeps_the_written_part():
    text = "\n".join(tieoff.code_reg_idle(_text("code_reg.spice"), [10, 11]))
    assert ".subckt code_reg_idle " in text and text.rstrip().endswith(".ends code_reg_idle")
    assert "Xp10 b1_10 req w10 vdd vss cr_pair" in text
    assert "Xp11 b1_11 req w11 vdd vss cr_pair" in text
    assert "Xp9 " not in text and "Xp9ld req pld9 vdd vss cr_inv" in text
    kept = [i for i in range(64) if f"\nXs{i} " in text]
    assert kept == [19, 20, 21, 22, 23, 24]
    # cell 19's own pair (9) is idle: its write input tied low; cell 24's outer one (13) too
    assert "Xs19 vss w10 rst csel19 " in text
    assert "Xs24 w12 w11 rst" not in text and "Xs24 vss w11 rst csel24 " in text
    assert "XT9 tl vss vss vss " in text and "XT10 tl w10 vss vss " in text
    assert text.count(" rst vss vss sky130_fd_pr__nfet_01v8 w=1.0") == 2 * 58


def test_code_reg_fails_on_an_unexpected_netlist():
    text = _text("code_reg.spice").replace("Xp7 b1_7 req w7 vdd vss cr_pair",
                                           "Xp7 b1_7 req w7 vdd vss cr_pairx")
    with pytest.raises(spicerun.BenchError):
        tieoff.code_reg_idle(text, [10, 11])
    with pytest.raises(spicerun.BenchError):
        tieoff.code_reg_idle("* nothing\n", [10, 11])


def _tree(leaves):
    lines, counts = tieoff.tap_tree_idle(_text("tap_tree.spice"), set(leaves))
    body = lines[lines.index(next(ln for ln in lines if ln.startswith(".subckt tap_tree_idle"))):]
    return lines, body, counts


def test_tap_tree_keeps_the_path_of_the_selecting_leaves():
    lines, body, (kept, idle_leaves, left) = _tree(range(19, 25))
    names = {ln.split()[0] for ln in body[1:-1] if ln.split() and ln[0] in "XR"}
    # the six leaves that can select, with their wires; the other 58 whole, select low, no wire
    for i in range(19, 25):
        assert f"Xg{i}" in names and f"Xgw{i}" in names
    assert idle_leaves == 58
    for i in list(range(19)) + list(range(25, 64)):
        assert f"Xg{i} t{i} vss g{i} vdd vss tt_snand2 wn=0.42 wp=0.84" in body
        assert f"Xgw{i}" not in names
    # every tap keeps its riser, so every tap carries its load
    assert all(f"Xr{i}" in names for i in range(64))
    # the root and its path from leaf 20 (level-1 gate 10, level-2 gate 5, ...), never an idle branch
    for n in ("X6n0", "X1n10", "X2n5", "X3n2", "X4n1", "X5n0"):
        assert n in names
    assert "X1n0" not in names and "X5n1" not in names
    # a kept merge gate's idle input held high (level 1 gate 9: leaves 18 (idle) and 19)
    assert next(ln for ln in body if ln.startswith("X1n9 ")).split()[1:3] == ["vdd", "g19w"]
    # level-1 nodes that never move are tied to their level (high); the moving ones are not
    assert "Rtie_b1_0 b1_0 vdd 1" in body and not any(ln.startswith("Rtie_b1_10 ") for ln in body)
    # every instance of the tree is kept, kept as an idle leaf or left out: 64 leaves, 63 merges,
    # each with its wire (the root has none) and all but the root an inverter, 64 risers
    assert kept + idle_leaves + left == 64 * 3 + 32 * 3 + 16 * 3 + 8 * 3 + 4 * 3 + 2 * 3 + 1


def test_tap_tree_fails_without_a_selecting_leaf_or_tree():
    with pytest.raises(spicerun.BenchError):
        tieoff.tap_tree_idle(_text("tap_tree.spice"), set())
    with pytest.raises(spicerun.BenchError):
        tieoff.tap_tree_idle("* nothing\n", {20})


def test_core_idle_ties_the_idle_lines_and_drops_their_buffers():
    text, summary = tieoff.core_idle(_netlist(), _text("dll_core.spice"), [7])
    assert "pairs [7] (select cells 13..16)" in summary
    lines = tieoff.logical_lines(text)
    core = tieoff.subckt(text, "dll_core_idle")
    assert not any(ln.startswith("Xbc0 ") for ln in core)
    assert any(ln.startswith("Xbc13 ") for ln in core) and any(ln.startswith("Xbc16 ") for ln in core)
    xpath = next(ln for ln in core if ln.startswith("Xpath "))
    assert xpath.endswith(" dll_path_idle") and " sel13 " in xpath and " sel0 " not in xpath
    xcr = next(ln for ln in core if ln.startswith("Xcr "))
    assert xcr.endswith(" code_reg_idle") and " csel0 " not in xcr and " csel14 " in xcr
    path = tieoff.subckt(text, "dll_path_idle")
    assert next(ln for ln in path if ln.startswith("Xtt ")).endswith(" tap_tree_idle")
    # dll_core_idle has dll_core's ports
    assert lines and core[0].split()[2:] == tieoff.subckt(_text("dll_core.spice"), "dll_core")[0].split()[2:]


def test_write_core_idle_writes_what_core_idle_gives(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(_netlist())
    out = tmp_path / "core_idle.spice"
    summary = tieoff.write_core_idle(str(net), [10, 11], str(out))
    text, want = tieoff.core_idle(_netlist(), _text("dll_core.spice"), [10, 11])
    assert summary == want and out.read_text() == text
