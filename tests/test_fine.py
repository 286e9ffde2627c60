"""Known-answer tests of bench `fine` (benches/fine.py): its plan, its deck, and its measurement
on a synthetic run written in ngspice's wrdata layout; a missing or extra edge, a node still
moving at the clock's start, a failed ngspice run and a run with no data fail the bench. No
ngspice runs here: a stand-in on PATH plays its part where the bench calls it."""
import os
import stat
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, HERE)
import fine  # noqa: E402
import linebench as lb  # noqa: E402
import measure  # noqa: E402
from test_linebench import VDD, wave_edges  # noqa: E402

ROOT_IN, ROOT, FINE0, UNIT, SPINE = 150e-12, 200e-12, 320e-12, 3e-12, 420e-12
BUMP = 0.6e-12                 # step 47 -> 48 this much longer than a unit
HALF, QUARTER = 1.4e-12, 0.8e-12
PICK = 0.1e-12                 # bit 5 set: tree_out this much later (the fine line's load)
TA, STEPS = 80e-12, (61.0e-12, 62.5e-12, 61.5e-12, 62.0e-12)
REPEAT = 0.05e-12              # the last edge (code 0 again) this much longer than the first 0

SCHEMATIC_PORTS = ("in out fb0 fb1 fb2 fb3 fb4 fb5a fb5b fbh fbq ck1 ck2 ck3 ck4 pr1 pr2 pr3 "
                   "pr4 vdd vss")


def fine_delay(f, sub, last=False):
    """The synthetic fine line, tree_out to out."""
    return (FINE0 + UNIT * f + BUMP * (f >= 48) + HALF * (sub == lb.SUB_HALF)
            + QUARTER * (sub == lb.SUB_QUARTER) + REPEAT * last)


def write_run(path, drop=None, extra=None, late=None, shift_root=None):
    """A synthetic run of fine.PLAN in wrdata form (columns fine.PROBES). drop: a probe that
    loses its fourth edge; extra: a probe that gets a glitch after its third edge; late: a probe
    that crosses mid-supply twice 0.5 ns before the clock starts; shift_root: the root input's
    third edge 30 ps late."""
    ed = fine.edges()
    n = len(ed)
    half = fine.PERIOD / 2
    src = np.array([e.t for e in ed])
    root_in = src + ROOT_IN
    if shift_root:
        root_in[2] += 30e-12
    tree = root_in + ROOT + PICK * np.array([(e.f >> 5) & 1 for e in ed])
    out = tree + np.array([fine_delay(e.f, e.sub, j == n - 1) for j, e in enumerate(ed)])
    leaf = out + SPINE
    taps = [src + TA]
    for s in STEPS:
        taps.append(taps[-1] + s)
    rises = {"clk": src, "root_in": root_in, "tree_out": tree, "fine_out": out, "leaf3": leaf}
    rises.update(dict(zip(fine.TAPS, taps)))
    t_end = ed[-1].t + 3e-9
    grid = np.arange(0, t_end, 10e-12)
    cols = []
    for p in fine.PROBES:
        x = np.array(rises[p])
        keep = np.ones(n, bool)
        if drop == p:
            keep[3] = False
        w = wave_edges(x[keep], [half] * int(keep.sum()), grid)
        if extra == p:
            w += wave_edges([x[2] + half + 0.2e-9], [60e-12], grid)
        if late == p:
            w += wave_edges([fine.START - 0.5e-9], [0.2e-9], grid)
        cols.append(VDD - w if p == "root_in" else w)
    with open(path, "w") as fh:
        for i, t in enumerate(grid):
            fh.write(" ".join(f"{t:.6e} {c[i]:.6e}" for c in cols) + "\n")


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    path = tmp_path_factory.mktemp("fine") / "fine.dat"
    write_run(path)
    return fine.measure_run(str(path), VDD)


@pytest.fixture
def signoff_env(monkeypatch, tmp_path):
    """A signoff run's settings, with a netlist holding the schematic's fine_line ports."""
    net = tmp_path / "cells.spice"
    net.write_text("* cells\n.subckt fine_line in out fb0 fb1 fb2 fb3 fb4 fb5a fb5b fbh fbq\n"
                   "+ ck1 ck2 ck3 ck4 pr1 pr2 pr3 pr4 vdd vss\nR1 in out 1\n.ends fine_line\n")
    for k, v in (("SIGNOFF_HEADER", str(tmp_path / "h.spice")), ("SIGNOFF_NETLIST", str(net)),
                 ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "tt"),
                 ("SIGNOFF_VDD", str(VDD))):
        monkeypatch.setenv(k, v)
    return tmp_path


def test_plan():
    names = [p[0] for p in fine.PLAN]
    assert names == ["warm", "0", "0h", "0q", "1", "2", "4", "7", "8", "15", "16", "31", "32",
                     "47", "48", "63", "0r"]
    assert {int(x) for x in names if x.isdigit()} == set(lb.TABLE_FINE)
    ed = fine.edges()
    assert ed[0].t == fine.START and np.allclose(np.diff([e.t for e in ed]), fine.PERIOD)
    assert fine.RELEASE < fine.START
    levels = dict(zip(names, (lb.fine_gate_levels(e.f, e.sub) for e in ed)))
    g = lb.FINE_GATES
    assert levels["0h"] == [int(x == "fbh") for x in g]
    assert levels["0q"] == [int(x == "fbq") for x in g]
    assert levels["32"] == [int(x in ("fb5a", "fb5b")) for x in g]
    assert levels["warm"] == levels["63"] == [1] * 7 + [0, 0]


def test_ports_and_instance():
    text = ("* x\n.SUBCKT fine_line vss vdd out in\n+ fb0 fb1 fb2 fb3 fb4 fb5a fb5b fbh fbq\n"
            "+ ck1 ck2 ck3 ck4 pr1 pr2 pr3 pr4 params: a=1\nR1 a b 1\n.ends\n")
    ports = fine.subckt_ports(text, "fine_line")
    assert ports[:4] == ["vss", "vdd", "out", "in"] and len(ports) == 21
    # the instance follows the netlist's port order, whatever it is
    line = fine.instance(ports).split()
    assert line[0] == "Xfl" and line[-1] == "fine_line"
    assert line[1:5] == ["vss", "vpwr", "fine_out", "tree_out"]
    assert fine.instance(SCHEMATIC_PORTS.split()).split()[1:3] == ["tree_out", "fine_out"]
    with pytest.raises(measure.MeasureError):
        fine.subckt_ports(text, "fine_lines")
    with pytest.raises(measure.MeasureError):
        fine.instance([p for p in SCHEMATIC_PORTS.split() if p != "pr4"])
    with pytest.raises(measure.MeasureError):
        fine.instance(SCHEMATIC_PORTS.split() + ["n1"])


def test_deck(signoff_env):
    text = fine.deck(SCHEMATIC_PORTS.split(), VDD)
    lines = text.splitlines()
    # the blocks around the fine line come from the project's files; the line from the netlist
    for inc in fine.INCLUDES + [os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"]]:
        assert any(x.startswith(".include") and x.endswith(os.path.basename(inc)) for x in lines)
    assert "Xfl tree_out fine_out " in text and text.count(" fine_line\n") == 1
    # the tap tree's root stage at the tree's sizes
    assert "Xroot b5aw b5bw tree_out vpwr vss tt_snand2 wn=1.26 wp=2.52" in lines
    assert "Xi5 h5 b5a vpwr vss tt_inv wn=1.26 wp=2.52" in lines
    assert "Xw5 b5a b5aw wire_m1 len=96" in lines
    # loads: spine, four 100 fF leaves and the feeder; code_reg's fine-node cells and drivers
    assert "Xsp fine_out leaf0 leaf1 leaf2 leaf3 vpwr vss spine" in lines
    assert sum("cap_mim_m3_1 w=7.07 l=7.07" in x for x in lines) == 4
    assert "Xffb leaf3 fb_pd vpwr vss feed" in lines
    for k in range(1, 5):
        assert f"Xn{k} ck{k} vss wc{k} pr{k} vpwr vss cr_node" in lines
    for g, cell in (("fb5a", "cr_fout"), ("fb5b", "cr_fout"), ("fb4", "cr_fout"),
                    ("fb3", "cr_fout07"), ("fb0", "cr_fout04"), ("fbq", "cr_fout04")):
        assert f"Xd{g} {g}_d {g} vpwr vss {cell}" in lines
    # coarse: shaping cell, four measured, one after; a leaf gate on each of their outputs
    assert sum(x.endswith(" cl_pair") for x in lines) == fine.NCELLS + 2
    assert sum("tt_snand2 wn=0.42 wp=0.84" in x for x in lines) == fine.NCELLS + 2
    assert "Xca clk ta vpwr vss cl_pair" in lines and "Xc4 c4 tap4 vpwr vss cl_pair" in lines
    # one bench flop a bank gate on its node's clock, one token a edge
    assert sum(x.startswith("ar") and not x.startswith("arhold") for x in lines) == len(fine.PLAN)
    # the last token holds (the last edge's falling half keeps its code)
    n = len(fine.PLAN)
    assert f"arhold [dr{n - 2} dr{n - 1}] drhold dor" in lines
    assert any(x.startswith(f"ar{n - 1} drhold dtree ") for x in lines)
    assert any(x.startswith("abfb5a dnfb5a dck1 ") for x in lines)
    # one thread, T/200, the run stops on the last edge; no probe inside the fine line
    assert "set num_threads=1" in lines
    tran = next(x for x in lines if x.startswith("tran "))
    assert float(tran.split()[1]) == pytest.approx(fine.PERIOD / 200, rel=1e-3)
    assert any(x.startswith("stop when v(done)") for x in lines)
    wr = next(x for x in lines if x.startswith("wrdata "))
    assert wr.split()[2:] == [f"v({fine.SAVED[p]})" for p in fine.PROBES]
    assert "xfl." not in text.lower()
    with pytest.raises(ValueError):
        fine.deck(SCHEMATIC_PORTS.split(), VDD, step_div=100)


def test_known_delays(run):
    d = run["d"]
    base = ROOT + FINE0 + SPINE
    assert d["0"] == pytest.approx(base, abs=1e-15)
    assert d["63"] - d["0"] == pytest.approx(63 * UNIT + BUMP + PICK, abs=1e-15)
    assert run["fine"]["0"] == pytest.approx(FINE0, abs=1e-15)
    assert run["root"]["32"] - run["root"]["31"] == pytest.approx(PICK, abs=1e-15)
    assert run["steps"]["16"] == pytest.approx(STEPS, abs=1e-15)
    assert run["settled"] == 0.0


def test_known_figures(run):
    f, coarse = fine.figures(run)
    span = 63 * UNIT + BUMP + PICK
    lsb = span / 63
    assert coarse == pytest.approx(STEPS, abs=1e-15)
    assert f["span_ps"] == pytest.approx(span * 1e12, abs=1e-6)
    assert f["lsb_ps"] == pytest.approx(lsb * 1e12, abs=1e-6)
    assert f["coarse_step_max_ps"] == pytest.approx(62.5, abs=1e-6)
    assert f["coarse_step_min_ps"] == pytest.approx(61.0, abs=1e-6)
    assert f["span_coarse"] == pytest.approx(span / 62.5e-12, abs=1e-6)
    assert f["step_15_16_lsb"] == pytest.approx(UNIT / lsb, abs=1e-6)
    assert f["step_31_32_lsb"] == pytest.approx((UNIT + PICK) / lsb, abs=1e-6)
    assert f["step_47_48_lsb"] == pytest.approx((UNIT + BUMP) / lsb, abs=1e-6)
    assert f["d0_ps"] == pytest.approx((ROOT + FINE0 + SPINE) * 1e12, abs=1e-6)
    assert f["fine_dnl_lsb"] == pytest.approx((UNIT + BUMP) / lsb - 1, abs=1e-6)
    assert f["fine_fit_miss_ps"] == pytest.approx(0, abs=1e-6)
    assert f["fine_monotonic"] == 1
    assert f["half_lsb0"] == pytest.approx(HALF / UNIT, abs=1e-6)
    assert f["quarter_lsb0"] == pytest.approx(QUARTER / UNIT, abs=1e-6)
    assert f["root_pickup_ps"] == pytest.approx(PICK * 1e12, abs=1e-6)
    assert f["d0_repeat_ps"] == pytest.approx(REPEAT * 1e12, abs=1e-6)
    assert f["coarse_scatter_ps"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("kw", [{"drop": "leaf3"}, {"drop": "tap4"}, {"drop": "root_in"},
                                {"extra": "tree_out"}, {"extra": "fine_out"},
                                {"late": "ta"}, {"late": "leaf3"}, {"shift_root": True}])
def test_bad_run_fails(tmp_path, kw):
    path = tmp_path / "fine.dat"
    write_run(path, **kw)
    with pytest.raises(measure.MeasureError):
        fine.measure_run(str(path), VDD)


def test_flat_line_fails(run):
    flat = {k: dict(v) for k, v in run.items() if isinstance(v, dict)}
    flat["settled"] = 0.0
    flat["d"]["63"] = flat["d"]["0"]
    with pytest.raises(measure.MeasureError):
        fine.figures(flat)


def stand_in(tmp_path, monkeypatch, body):
    """An `ngspice` on PATH that runs `body` (sh) in the run folder."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    exe = bindir / "ngspice"
    exe.write_text("#!/bin/sh\n" + body + "\n")
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")


def test_run_reads_the_simulation(signoff_env, monkeypatch, capsys):
    good = signoff_env / "synthetic.dat"
    write_run(good)
    stand_in(signoff_env, monkeypatch, f"cp {good} fine.dat\necho run_done = 1")
    assert fine.main() == 0
    out = dict(x.split(" = ") for x in capsys.readouterr().out.splitlines() if " = " in x)
    assert float(out["span_coarse"]) == pytest.approx((63 * UNIT + BUMP + PICK) / 62.5e-12,
                                                      abs=1e-4)
    assert "cpu_s" in out
    deck = (signoff_env / "fine.sp").read_text()
    assert "Xfl tree_out fine_out" in deck


@pytest.mark.parametrize("body", [
    "exit 1",                                            # ngspice fails
    "echo 'Error: unknown subckt: xfl'\necho run_done = 1",  # an error line in the log
    "echo run_done = 1",                                 # no data written
    "cp {good} fine.dat",                                # the control block did not finish
    "cp {cut} fine.dat\necho run_done = 1",              # the run lost an edge
])
def test_failed_run_fails(signoff_env, monkeypatch, body):
    good, cut = signoff_env / "synthetic.dat", signoff_env / "cut.dat"
    write_run(good)
    write_run(cut, drop="leaf3")
    stand_in(signoff_env, monkeypatch, body.format(good=good, cut=cut))
    assert fine.main() == 1


def test_unknown_ports_fail(signoff_env, monkeypatch):
    (signoff_env / "cells.spice").write_text(".subckt fine_line in out vdd vss\n.ends\n")
    stand_in(signoff_env, monkeypatch, "echo run_done = 1")
    assert fine.main() == 1
