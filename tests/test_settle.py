"""Tests of the settling run's behavioural line (tb/dll_settle.sv, in Icarus alone, no ngspice)
and of the settling bench's functions (benches/settle.py) on inputs with known answers."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import measure  # noqa: E402
import settle  # noqa: E402
from test_measure import bang_bang  # noqa: E402
from model import line as mline  # noqa: E402

BENCH = os.path.join(ROOT, "tests", "cases", "settle", "tb_settle.sv")
T_FS = 1250000
# dll_settle's defaults (fs): the reference edges, the line's output delay, code_reg's timing
P = {"R0": 1230000, "OUT": 467000, "LEAD": 300000, "UPD": 135000, "REQ": 300000, "H1": 1000000,
     "RST": 5730000}
C0, F0, N = 18, 22, 2


def uneven_table():
    """A table with uneven rows (every code's delay different, steps not multiples of each other)
    whose lock point at N = 2, 800 MHz lies at coarse 18 between fine 24 and 25."""
    coarse = [1300.0 + 62.0 * c + 0.37 * (c % 5) for c in range(64)]
    fine = [0.0]
    for f in range(1, 64):
        fine.append(fine[-1] + 2.9 + 0.23 * ((f * 7) % 5))
    shift = 2500.0 - (coarse[18] + (fine[24] + fine[25]) / 2)
    coarse = [x + shift for x in coarse]
    doc = {"source": "test table, not a run", "corner": "tt", "freq_mhz": 800.0, "offset_ps": 0.0,
           "tables": [{"vdd": 1.8, "coarse_ps": coarse, "fine_ps": fine, "sub_ps": [1.43, 0.61]}]}
    return mline.LineTable(doc)


def d_fs(table, c, f, s=0):
    """D(c, f, s) in fs, from the table's rows each rounded to fs as dll_settle reads them."""
    ps = lambda x: int(round(x * 1e3))   # noqa: E731
    sub = table.sub()
    return ps(table.coarse()[c]) + ps(table.fine()[f]) + (ps(sub[0]) if s & 2 else 0) + \
        (ps(sub[1]) if s & 1 else 0)


def run_bench(tmp_path, table, mode, stop_ns, schedule=None, extra=()):
    settle.write_table(table, tmp_path / "settle_table.hex")
    if schedule is not None:
        settle.write_schedule(schedule, tmp_path / "settle_schedule.hex")
    rtl = sorted(os.path.join(ROOT, "rtl", f) for f in os.listdir(os.path.join(ROOT, "rtl"))
                 if f.endswith(".sv"))
    vvp = tmp_path / "tb.vvp"
    cmd = ["iverilog", "-g2012", "-o", str(vvp), "-s", "tb_settle", f"-Ptb_settle.MODE={mode}",
           f"-Ptb_settle.C0={C0}", f"-Ptb_settle.F0={F0}", f"-Ptb_settle.STOP={stop_ns * 1000000}"]
    cmd += [f"-Ptb_settle.{k}={v}" for k, v in extra]
    cmd += [BENCH, os.path.join(ROOT, "tb", "dll_settle.sv")] + rtl
    subprocess.run(cmd, check=True, capture_output=True)
    return subprocess.run(["vvp", "-N", str(vvp)], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)


def bench_edges(tmp_path):
    out = {"L": [], "l": [], "C": []}
    for line in (tmp_path / "tb_edges.log").read_text().splitlines():
        k, t = line.split()
        out[k].append(int(t))
    return {k: np.array(v, dtype=np.int64) for k, v in out.items()}


def expect_rises(table, codes_per_edge, p=P):
    n = np.arange(len(codes_per_edge))
    d = np.array([d_fs(table, *code) for code in codes_per_edge])
    return p["R0"] + n * T_FS + d - p["OUT"]


def test_frozen_codes_land_to_the_femtosecond(tmp_path):
    table = uneven_table()
    sched = [(0, C0, F0, 0), (5, C0, 63, 0), (9, C0, 0, 3), (13, C0 + 1, 40, 2), (17, C0 - 1, 7, 1)]
    proc = run_bench(tmp_path, table, 1, 30, sched)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    e = bench_edges(tmp_path)
    codes = []
    for n in range(e["L"].size):
        codes.append([(c, f, s) for first, c, f, s in sched if first <= n][-1])
    want = expect_rises(table, codes)
    assert np.array_equal(e["L"], want)       # every edge to the fs: a swapped row or code, a
    k = min(e["l"].size, e["L"].size)          # factor in the delay or a lost edge all show
    assert np.array_equal(e["l"][:k] - e["L"][:k], np.full(k, T_FS // 2))
    log = settle.read_line_log(tmp_path / "settle_line.log")
    k = min(log["edges"].shape[0], want.size)  # the log may hold an edge scheduled past STOP
    assert k >= want.size - 1
    assert np.allclose(log["edges"][:k, 5] * 1e15, want[:k] + P["OUT"], atol=0.5)
    # one decision logged at each rising edge of clk_log, at its time
    assert np.allclose(log["decisions"][:, 0] * 1e15, e["C"][:log["decisions"].shape[0]], atol=0.5)
    # the sensed rx edges are logged as they came (RX_LATE after r(n))
    assert np.allclose(log["sensed"][:4] * 1e15, P["R0"] + 6000 + np.arange(4) * T_FS, atol=0.5)


def follow_updates(table, log):
    """Each update's first edge by the rule of dll_settle's header, computed here from the log's
    update times and the codes held before it; and the code each edge should carry."""
    held = (C0, F0, 0)
    firsts, codes = [], []
    sample = d_fs(table, C0, F0) - P["H1"] - P["LEAD"]
    for u in log["updates"]:
        t_u = int(round(u[0] * 1e15))
        t_req = t_u + P["UPD"] + P["REQ"]
        dh = d_fs(table, *held) - P["H1"]
        m = 0 if t_req < P["R0"] + dh else (t_req - P["R0"] - dh) // T_FS + 1
        firsts.append(m + 1)
        new = (int(u[1]), int(u[2]), int(u[3]))
        codes.append(new)
        held = new
        assert P["R0"] + m * T_FS + sample + T_FS // 2 > t_u      # the switch lies ahead
    return firsts, codes


def test_loop_updates_follow_code_reg_rule(tmp_path):
    table = uneven_table()
    proc = run_bench(tmp_path, table, 0, 300)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    log = settle.read_line_log(tmp_path / "settle_line.log")
    firsts, codes = follow_updates(table, log)
    assert list(log["updates"][:, 4].astype(int)) == firsts
    # the code of every edge: the preset, then each update's from its first edge on
    per_edge = []
    for n in range(log["edges"].shape[0]):
        got = [code for first, code in zip(firsts, codes) if first <= n]
        per_edge.append(got[-1] if got else (C0, F0, 0))
    assert [tuple(int(x) for x in r[2:5]) for r in log["edges"]] == per_edge
    e = bench_edges(tmp_path)
    want = expect_rises(table, per_edge)
    assert np.array_equal(e["L"], want[:e["L"].size])
    # the stand-in loop (a detector with no latency of its own) walks up from the preset and
    # then dithers over the two codes about the table's lock point, 24 and 25
    fine = log["updates"][:, 2].astype(int)
    assert list(fine[:4]) == [F0, F0 + 1, F0 + 2, F0 + 3]
    assert set(fine[3:]) == {24, 25}
    measure.moves_both_ways(fine)
    # one decision logged at each rising edge of clk_log
    assert log["decisions"].shape[0] == e["C"].size
    # the logic's first update follows its reset release (RST) through its two-flop synchroniser
    assert log["updates"][0, 0] * 1e15 > P["RST"] + T_FS


def test_short_or_missing_table_stops_the_run(tmp_path):
    table = uneven_table()
    proc = run_bench(tmp_path, table, 1, 5, [(0, C0, F0, 0)])
    assert proc.returncode == 0
    rerun = lambda: subprocess.run(["vvp", "-N", str(tmp_path / "tb.vvp")], cwd=tmp_path,  # noqa: E731
                                   capture_output=True, text=True, timeout=60)
    (tmp_path / "settle_table.hex").write_text("0000000a\n" * 20)       # 20 of 130 words
    proc = rerun()
    assert proc.returncode != 0 and "table" in proc.stdout + proc.stderr
    (tmp_path / "settle_table.hex").unlink()
    proc = rerun()
    assert proc.returncode != 0 and "table" in proc.stdout + proc.stderr


def test_table_and_schedule_files(tmp_path):
    table = uneven_table()
    settle.write_table(table, tmp_path / "t.hex")
    words = [int(x, 16) for x in (tmp_path / "t.hex").read_text().split()]
    assert len(words) == 130
    assert words[18] == int(round(table.coarse()[18] * 1e3))
    assert words[64 + 25] == int(round(table.fine()[25] * 1e3))
    assert words[128:] == [1430, 610]
    settle.write_schedule([(0, 18, 22, 0), (7, 19, 1, 3)], tmp_path / "s.hex")
    words = [int(x, 16) for x in (tmp_path / "s.hex").read_text().split()]
    assert words[:2] == [(18 << 6) | 22, (7 << 16) | (3 << 12) | (19 << 6) | 1]
    assert words[2:] == [0xffffffff] * 62
    for bad in ([], [(5, 1, 1, 0), (5, 2, 2, 0)], [(0, 64, 0, 0)], [(0, 1, 1, 4)]):
        with pytest.raises(ValueError):
            settle.write_schedule(bad, tmp_path / "x.hex")


def test_read_line_log_garbled(tmp_path):
    p = tmp_path / "l.log"
    p.write_text("E 0 1230000 18 22 0 3700000\nD 5000 1\nU 9000 18 23 0 7 100 200\nR 1236000\n")
    log = settle.read_line_log(p)
    assert log["edges"][0, 5] == pytest.approx(3.7e-9)
    assert log["updates"][0, 2] == 23 and log["updates"][0, 6] == pytest.approx(200e-15)
    for text in ("E 0 1 2\n", "U 9000 18 23 0 7 100 200 300\n", "X 1 2\n", "E 0 1230000 18 22 0 x\n", ""):
        p.write_text(text)
        with pytest.raises(measure.MeasureError):
            settle.read_line_log(p)
    with pytest.raises(measure.MeasureError):
        settle.read_line_log(tmp_path / "none.log")


def toy_run(latency, updates):
    """Cycles, skews (s) and codes of a bang-bang loop at K = 1 on a table of 3 ps a code, from
    the preset F0 with the flip at 24.4 (test_measure's bang_bang)."""
    sk, c = bang_bang(latency, updates, preset=F0, flip=24.4)
    return np.arange(c.size), sk, c


def linear_table(step=3.0, flip=24.4):
    coarse = [2500.0 - step * flip + 60.0 * (c - 10) for c in range(64)]
    doc = {"source": "test table, not a run", "corner": "tt", "freq_mhz": 800.0, "offset_ps": 0.0,
           "tables": [{"vdd": 1.8, "coarse_ps": coarse, "fine_ps": [step * f for f in range(64)],
                       "sub_ps": [1.5, 0.75]}]}
    return mline.LineTable(doc)


def test_lock_figures_known_run():
    table = linear_table()
    cyc, sk, codes = toy_run(2, 40)
    got = settle.lock_figures(cyc, sk, codes, table, N, 10, F0, 2)
    assert got["locked"] and got["lock_cycles"] == 24
    assert got["fine_step"] == pytest.approx(3e-12)
    assert got["band"] == pytest.approx(9e-12)
    assert got["preset_expect"] == pytest.approx(-7.2e-12)
    assert got["preset_skew"] == pytest.approx(-7.2e-12)
    assert got["dither_codes"] == (22, 27)
    assert got["period_updates"] == pytest.approx(10)
    assert got["dither_pp"] == pytest.approx(15e-12)
    # L = 3: wider dither, longer period, locks at the same cycle
    cyc, sk, codes = toy_run(3, 40)
    got = settle.lock_figures(cyc, sk, codes, table, N, 10, F0, 3)
    assert (got["lock_cycles"], got["period_updates"]) == (24, pytest.approx(14))


def test_lock_figures_not_lock_and_failures():
    table = linear_table()
    cyc, sk, codes = toy_run(2, 20)               # ends inside its second period
    got = settle.lock_figures(cyc, sk, codes, table, N, 10, F0, 2)
    assert not got["locked"] and got["lock_cycles"] == cyc[-1] + 2 and "dither_pp" not in got
    cyc, sk, codes = toy_run(2, 40)
    with pytest.raises(measure.MeasureError):     # the preset read one step off
        settle.lock_figures(cyc, sk + 3e-12, codes, table, N, 10, F0, 2)
    with pytest.raises(measure.MeasureError):     # the sign swapped
        settle.lock_figures(cyc, -sk, codes, table, N, 10, F0, 2)
    with pytest.raises(measure.MeasureError):     # frozen at the preset
        settle.lock_figures(cyc, np.full(cyc.size, -7.2e-12), np.full(cyc.size, F0), table, N, 10,
                            F0, 2)
    with pytest.raises(measure.MeasureError):     # a lost edge
        settle.lock_figures(np.delete(cyc, 50), np.delete(sk, 50), np.delete(codes, 50), table,
                            N, 10, F0, 2)
    with pytest.raises(measure.MeasureError):     # a slow walk never turns back
        walk = np.repeat(np.arange(F0, F0 + 30), 8)
        settle.lock_figures(np.arange(walk.size), (walk - 24.4) * 3e-12, walk, table, N, 10, F0, 2)


def synthetic_log(latency, updates, period=1.25e-9, flip=24.4, hyst=0.0):
    """dll_settle's log of a toy loop with `latency`: slots every 8 periods, an update in the
    middle of each slot's cycle whose code the edges carry from 6 edges after the slot; the
    decision at slot k reads the code written at slot k - L - 1 (the preset before the first),
    by a detector with turns at -hyst/2 and +hyst/2 ps (model/loop.py)."""
    step = 3.0
    code, written, dec, state = F0, [], [], None
    for k in range(updates):
        src = k - latency - 1
        sk = ((written[src] if src >= 0 else F0) - flip) * step
        turn = 0.0 if state is None else (hyst / 2 if state else -hyst / 2)
        d = int(sk < turn)
        state = d
        dec.append([k * 8 * period, d])
        code += 1 if d else -1
        written.append(code)
    upd = [[k * 8 * period + 4 * period, 18, w, 0, 8 * k + 6, 0, 0, 0] for k, w in enumerate(written)]
    edges_code = np.full(8 * updates + 6, F0)
    for k, w in enumerate(written):
        edges_code[8 * k + 6:] = w
    skews = (edges_code - flip) * step * 1e-12
    log = {"decisions": np.array(dec, dtype=float), "updates": np.array(upd, dtype=float)}
    return log, np.arange(edges_code.size), skews, edges_code


@pytest.mark.parametrize("latency", [2, 3])
def test_latency_of_reads_the_run(latency):
    log, cyc, sk, codes = synthetic_log(latency, 40)
    got, votes = settle.latency_of(log, cyc, sk, codes, 3e-12, 0, 0)
    assert got == latency
    assert votes[latency][0] == votes[latency][1] > 8
    other = 3 if latency == 2 else 2
    assert votes[other][0] < votes[other][1]
    # decisions that follow no code (swapped sign): no latency fits
    log["decisions"][:, 1] = 1 - log["decisions"][:, 1]
    assert settle.latency_of(log, cyc, sk, codes, 3e-12, 0, 0)[0] is None


@pytest.mark.parametrize("latency", [2, 3])
def test_latency_of_with_hysteresis(latency):
    # code 24 at -0.12 ps, inside turns at -0.5 / +0.5 ps: answered by the detector's state
    log, cyc, sk, codes = synthetic_log(latency, 40, flip=24.04, hyst=1.0)
    got, votes = settle.latency_of(log, cyc, sk, codes, 3e-12, 0, 0, hyst=1.0e-12)
    assert got == latency and votes[latency][0] == votes[latency][1] > 8
    assert settle.latency_of(log, cyc, sk, codes, 3e-12, 0, 0, band=0.1e-12)[0] is None


def test_run_length_holds_two_dither_periods():
    # the toy loop from the preset: the third upward crossing must fall inside the run
    for latency in (2, 3):
        cyc, sk, codes = toy_run(latency, 60)
        lk = measure.dither_lock(sk, codes, (latency + 1) * 3e-12, 2)
        third = lk["crossings"][2]
        # the toy's cycle 0: a logic cycle before the first slot's code reaches the leaf, at the
        # latest the third clk_log edge after the release at edge N + 1 = 3 plus a logic cycle
        toy_start = 3 + 8 * (1 + 2 + 1) - 8
        assert settle.run_cycles(latency, 2) - toy_start >= third + 8


def test_print_run_prints_every_figure(capsys):
    table = linear_table()
    cyc, sk, codes = toy_run(2, 40)
    res = settle.lock_figures(cyc, sk, codes, table, N, 10, F0, 2)
    res.update({"title": "settle", "corner": "tt", "n": N, "c": 10, "f0": F0, "latency": 2,
                "latency_run": 2, "latency_votes": {2: (20, 20)}, "cycles": cyc, "skew": sk,
                "code": codes, "updates": codes[::8], "decisions": np.ones(40, dtype=int),
                "errors": {"bridge": (0, 1e-15), "rx": (-1e-15, 1e-15), "leaf": (-2e-15, 3e-15),
                           "sensed": (6e-12, 6e-12)},
                "cal_dev": 1e-14, "r0": 1.23e-9, "out": 4.6e-10, "retimer": (3.9e-10, 4.1e-10),
                "logic_delay": 8.1e-10, "latency_margin": 2.2e-9,
                "margins": {"setup": 9e-10, "hold": 3e-10, "ahead": 8e-10, "behind": 4e-10},
                "first_slot": 18.8, "cpu_cal_s": 20.0, "cpu_run_s": 270.0, "cpu_s": 290.0})
    settle.print_run(res)
    figs = measure.parse_figures(capsys.readouterr().out,
                                 ["lock_cycles", "dither_pp_ps", "dither_period_updates",
                                  "preset_skew_ps", "latency_run", "line_error_ps", "cpu_s"])
    assert figs["lock_cycles"] == 24 and figs["dither_period_updates"] == 10
    assert figs["line_error_ps"] == pytest.approx(0.003)
    # a run that does not lock prints no dither
    cyc, sk, codes = toy_run(2, 20)
    short = settle.lock_figures(cyc, sk, codes, table, N, 10, F0, 2)
    res.update(short)
    settle.print_run(res)
    out = capsys.readouterr().out
    assert f"lock_cycles = {cyc[-1] + 2}" in out and "dither_pp_ps" not in out


def test_check_errors_gates_each_error():
    ok = {"bridge": (-1e-15, 2e-15), "rx": (-0.1e-12, 0.15e-12), "leaf": (-0.3e-12, 0.4e-12),
          "sensed": (6e-12, 6e-12)}
    settle.check_errors(ok, 0.43e-12)              # the sensed error is printed, not gated
    for name, bad in (("bridge", (0, 0.02e-12)), ("rx", (-0.25e-12, 0)), ("leaf", (0, 0.5e-12)),
                      ("leaf", (-0.5e-12, 0))):
        with pytest.raises(measure.MeasureError, match=name):
            settle.check_errors(dict(ok, **{name: bad}), 0.43e-12)


def test_retimer_margin_from_the_first_far_leaf_edge():
    t = np.arange(0, 20e-9, 1e-12)
    sq = lambda edges: np.array([1.8 * (np.searchsorted(edges, x) % 2) for x in t])  # noqa: E731
    ckd = np.array([1.0, 1.5, 11.0, 11.5]) * 1e-9           # the flop's delayed clock: rises at 1, 11
    pd_out = np.array([0.9, 5.0, 10.6, 12.0]) * 1e-9        # changes 0.1 ns and 0.4 ns before them
    d = {"time": t, "ckd": sq(ckd), "pd_out": sq(pd_out)}
    setup, hold = settle.retimer_margins(d, 1.8, 0.0)
    assert setup == pytest.approx(0.1e-9, abs=2e-12)
    assert hold == pytest.approx(1.0e-9, abs=2e-12)         # 11 -> 12 ns (1 -> 5 ns is longer)
    # from the far leaf's first edge at 2 ns on, the start-up change at 0.9 ns does not count
    setup, hold = settle.retimer_margins(d, 1.8, 2e-9)
    assert setup == pytest.approx(0.4e-9, abs=2e-12) and hold == pytest.approx(1.0e-9, abs=2e-12)
    # the change after a sample close to it sets the hold margin, whichever sample comes first
    for late in ([1.25, 5.0, 10.6, 12.0], [0.9, 5.0, 10.6, 11.2]):
        d["pd_out"] = sq(np.array(late) * 1e-9)
        assert settle.retimer_margins(d, 1.8, 0.0)[1] == pytest.approx(0.2e-9 if late[0] == 0.9
                                                                       else 0.25e-9, abs=2e-12)
    with pytest.raises(measure.MeasureError):
        settle.retimer_margins(d, 1.8, 15e-9)


def test_latency_margin_is_the_last_sample_before_the_second_slot():
    # slots (clk_log rises seen by the logic) every 10 ns; an update at 5 ns (slot 0's half
    # cycle) whose code first reaches the far leaf on edge 7 at 12.0 ns; the retimer's first
    # flop samples at 10.3, 15.3, 20.3 ns: the last before slot 2 (20 ns) is 15.3 ns
    t = np.arange(0, 30e-9, 5e-12)
    ckd_rises = np.array([0.3, 5.3, 10.3, 15.3, 20.3, 25.3]) * 1e-9
    ckd = np.array([1.8 if np.any((x >= ckd_rises) & (x < ckd_rises + 1e-9)) else 0.0 for x in t])
    log = {"decisions": np.array([[0.0, 1], [10e-9, 1], [20e-9, 0]]),
           "updates": np.array([[5e-9, 20, 31, 0, 7, 0, 0]]),
           "edges": np.array([[6, 0, 20, 30, 0, 10.75e-9], [7, 0, 20, 31, 0, 12.0e-9]])}
    got = settle.latency_margin(log, {"time": t, "ckd": ckd}, 1.8)
    assert got == pytest.approx(3.3e-9, abs=10e-12)
    # a later first edge leaves less; two updates: the least
    log["updates"] = np.array([[5e-9, 20, 31, 0, 7, 0, 0], [15e-9, 20, 30, 0, 6, 0, 0]])
    log["edges"] = np.array([[6, 0, 20, 30, 0, 24.0e-9], [7, 0, 20, 31, 0, 12.0e-9]])
    log["decisions"] = np.array([[0.0, 1], [10e-9, 1], [20e-9, 0], [30e-9, 0]])
    assert settle.latency_margin(log, {"time": t, "ckd": ckd}, 1.8) == pytest.approx(1.3e-9,
                                                                                      abs=10e-12)
    # no update whose second slot lies inside the run: fails
    log["decisions"] = np.array([[0.0, 1], [10e-9, 1]])
    with pytest.raises(measure.MeasureError):
        settle.latency_margin(log, {"time": t, "ckd": ckd}, 1.8)
