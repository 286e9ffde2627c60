"""Known-answer tests of the long closed-loop run's analysis (benches/longloop.py), on made-up
sequences (tests/cases/longloop, written by its make_cases.py) and made-up runs; no ngspice."""
import csv
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import longloop  # noqa: E402
import measure  # noqa: E402
import settle  # noqa: E402
import trun  # noqa: E402
from model import line as mline  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "longloop")
PS = 1e-12
T = 1.25e-9
BAND = 3 * 4.5 * PS        # +-(L + 1) steps of the made-up line (make_cases.py)


def sequence(name):
    with open(os.path.join(CASES, name)) as fh:
        rows = list(csv.DictReader(fh))
    cyc = np.array([int(r["cycle"]) for r in rows])
    assert np.all(cyc == np.arange(cyc.size))
    return np.array([float(r["skew_ps"]) for r in rows]) * PS, np.array([int(r["fine_code"])
                                                                           for r in rows])


# ---- lock count and dither set on the made-up sequences ------------------------------------

def test_lock_count_at_the_first_crossing():
    s, c = sequence("dither_l2.csv")
    lk = longloop.lock_count(s, c, BAND)
    # codes 37 38 39 | 40 ...: the first level past zero is code 40 at update 3, edge 24; the
    # dither runs 40 41 42 41 40 39 38 37 38 39, ten updates (80 cycles) a period
    assert lk["lock_cycles"] == 24
    assert lk["crossings"] == [24, 104, 184, 264]
    assert lk["period_cycles"] == pytest.approx(80)
    assert lk["periods"] == 3
    # the codes' skews lie 11.25 ps either side of the lock point (mean code 39.5: +0.45 ps)
    assert lk["point"] == pytest.approx(0.45 * PS, abs=0.02 * PS)
    assert lk["dither_pp"] == pytest.approx(22.5 * PS, abs=0.11 * PS)


def test_lock_count_not_locked_inside_the_second_period():
    s, c = sequence("dither_l2_short.csv")
    lk = longloop.lock_count(s, c, BAND)
    assert lk["index"] is None
    assert lk["lock_cycles"] == 181             # the run's length plus one
    assert lk["crossings"] == [24, 104]


def test_lock_count_after_an_edge_outside_the_band():
    # edge 150 at -20 ps: lock from edge 151, with the whole periods from 184 and 264 after it
    s, c = sequence("dither_l2_disturbed.csv")
    lk = longloop.lock_count(s, c, BAND)
    assert lk["lock_cycles"] == 151
    assert lk["periods"] == 2
    # the same run cut before its fifth crossing (344) holds one whole period after 151: no lock
    cut = longloop.lock_count(s[:340], c[:340], BAND)
    assert cut["index"] is None and cut["lock_cycles"] == 341


def test_lock_count_ignores_the_start_up_edge():
    s, c = sequence("dither_l2.csv")
    s2 = s.copy()
    s2[0] = s[1]
    assert longloop.lock_count(s2, c, BAND)["lock_cycles"] == longloop.lock_count(s, c, BAND)[
        "lock_cycles"]


def test_dither_set_counts_edges_and_visits():
    s, c = sequence("dither_l2.csv")
    # updates 3..35 from edge 24: 33 updates, 8 edges each, every update a visit of its own
    assert longloop.dither_set(c, 24) == [(37, 24, 3), (38, 48, 6), (39, 48, 6), (40, 56, 7),
                                          (41, 56, 7), (42, 32, 4)]


def test_dither_set_from_a_lock_inside_an_update():
    s, c = sequence("dither_l2_disturbed.csv")
    # edge 151 is the last edge of update 18 (code 39): a visit of one edge
    assert longloop.dither_set(c, 151) == [(37, 24, 3), (38, 48, 6), (39, 41, 6), (40, 40, 5),
                                           (41, 40, 5), (42, 24, 3)]


def test_dither_set_fails_with_no_edge():
    with pytest.raises(measure.MeasureError):
        longloop.dither_set([1, 2, 3], 3)


def test_lock_count_is_the_settling_runs_definition():
    """On a loop made from the ss case table, lock_count gives the lock_cycles and the dither codes
    of settle.lock_figures (bench loop's lock_cycles)."""
    table = mline.load(os.path.join(ROOT, "tests", "cases", "line_tables", "ss.json"))
    n, c, f_real = settle.lock_point(table)
    f0, lat = int(round(f_real)) - 2, 2
    target = n * T / PS - table.offset_ps
    per_update = [f0]
    for k in range(40):
        src = per_update[max(k - lat, 0)]
        per_update.append(per_update[-1] + (1 if table.delay(c, src) - target < 0 else -1))
    codes = np.repeat(per_update, 8)
    skews = np.array([table.delay(c, f) * PS - n * T for f in codes])
    cyc = np.arange(codes.size)
    fig = settle.lock_figures(cyc, skews, codes, table, n, c, f0, lat)
    band = (lat + 1) * settle.band_step(table, c, fig["f_lock"], lat)
    lk = longloop.lock_count(skews, codes, band)
    assert fig["locked"]
    assert lk["lock_cycles"] == fig["lock_cycles"]
    ds = longloop.dither_set(codes, lk["index"])
    assert (ds[0][0], ds[-1][0]) == fig["dither_codes"]


# ---- the run's length, the per-edge codes, flips, the lock flag ------------------------------

def test_run_length_from_the_settling_run():
    # the ss settling run of the .ci/run on commit 8b6d4d3: lock 41, first slot 17.9, 10 updates:
    # 22 + ceil(41 - 17.9 + 3 * 80) = 286 reference cycles
    assert longloop.run_length(41, 17.9, 10.0) == 286
    assert longloop.run_length(41, 17.9, 10.0, margin_periods=0) == 206
    with pytest.raises(measure.MeasureError):
        longloop.run_length(41, 17.9, 0.0)


def test_edge_codes_first_edge_of_an_era():
    lt = np.arange(40.0)
    arrivals = [10.0, 20.0, 30.0]
    codes = [5, 6, 7, 8]
    med = np.array([-3.0, 0.0, 3.0, 6.0])
    s = np.repeat(med, 10)
    s[20] = 0.1          # era 1's code still at the first edge of era 2 (the code arrived late)
    s[30] = 5.8          # era 3's first edge at its own code
    got = longloop.edge_codes(lt, s, arrivals, codes, med)
    want = np.repeat(codes, 10)
    want[20] = 6
    assert got.tolist() == want.tolist()
    with pytest.raises(measure.MeasureError):
        longloop.edge_codes(lt, s, arrivals, codes[:3], med[:3])


def made_up_trace(preset, flip, lat, slots, step=3.0):
    """Decisions, codes (the preset first) and era skews (s) of a bang-bang loop at K = 1 with no
    hysteresis: d_k = [era k - lat - 1 < 0]."""
    codes, eras, dec = [preset], [(preset - flip) * step * PS], []
    for k in range(slots):
        d = 1 if eras[max(k - lat, 0)] < 0 else 0
        dec.append(d)
        codes.append(codes[-1] + (1 if d else -1))
        eras.append((codes[-1] - flip) * step * PS)
    return dec, codes, np.array(eras)


def test_flips_every_turn_of_the_dither():
    dec, codes, eras = made_up_trace(30, 32.4, 2, 30)
    got = longloop.flips(dec, codes, eras, 2)
    # the dither turns between codes 32 and 33 both ways; the skew there is (-0.4 + 0.6) * 3 / 2
    assert [g[1] for g in got] == [1, -1, 1, -1, 1]
    assert all(g[3:] == ((32, 33) if g[1] > 0 else (33, 32)) for g in got)
    assert all(g[2] == pytest.approx(0.3 * PS) for g in got)
    first = trun.flip_skew(dec, codes, eras, 2)
    assert (got[0][2], got[0][3], got[0][4]) == pytest.approx(first)


def test_lock_flag_rise():
    assert longloop.lock_flag_rise([(0, "x"), (1, "0"), (5000, "1"), (6000, "0"), (7000, "1")],
                                   1e-12) == pytest.approx(5e-9)
    assert longloop.lock_flag_rise([(0, "x"), (1, "0")], 1e-12) is None


# ---- the whole analysis on a made-up transistor run -----------------------------------------

def made_up_run(cycles, preset=37, flip=39.4, step=4.5, lat=2, n=2, tail=None, k_tail=None):
    """trun.read's signals of a made-up run: reference edges from 1.5 ns, clk_log every 8 periods
    from 7 ns (the logic's first slot the third after the reset's release), upd 4 periods after
    each slot with the code written there, the far leaf N periods after each reference edge plus
    the skew of the code it carries (the code of a slot from the reference edge half a period
    after its upd on), a start-up edge 30 ps late first; decisions [era k - lat - 1 < 0].
    tail: the codes written from slot k_tail on, in place of the K = 1 loop's (the gear's
    pattern after the lock flag), repeated to the run's end.
    Returns (signals, the code each far-leaf edge carries)."""
    rx = 1.5e-9 + np.arange(cycles) * T
    clk = 7.0e-9 + np.arange(cycles // 8) * 8 * T
    i0 = int(np.nonzero(clk > trun.release_time(T))[0][2])
    slots = clk[i0:]
    upd = slots + 4 * T
    keep = upd + 0.5 * T < rx[-1]
    slots, upd = slots[keep], upd[keep]
    codes, dec = [preset], []
    for k in range(slots.size):
        d = 1 if (codes[max(k - lat, 0)] - flip) < 0 else 0
        dec.append(d)
        if tail is not None and k >= k_tail:
            codes.append(tail[(k - k_tail) % len(tail)])
        else:
            codes.append(codes[-1] + (1 if d else -1))
    edge_code = np.array([codes[np.searchsorted(upd + 0.5 * T, r, side="right")] for r in rx])
    skew = (edge_code - flip) * step * PS
    skew[0] = 30 * PS
    leaf = rx + n * T + skew
    t = np.arange(0, rx[-1] + (n + 1) * T, T / 8)
    dec_w = np.zeros(t.size, dtype=bool)
    code_w = np.full(t.size, preset)
    for k, (s, d) in enumerate(zip(slots, dec)):
        dec_w[t >= s - 2 * T] = bool(d)                 # the retimer's output before the slot
        code_w[t >= s + T / 4] = codes[k + 1]           # written at the slot, held through upd
    sig = {"t": t, "rx": rx, "leaf": leaf, "leaf_fall": leaf + T / 2, "clk": clk, "upd": upd,
           "dec": dec_w, "codes": code_w, "ivdd": np.zeros(t.size)}
    return sig, edge_code


def test_long_figures_on_a_made_up_run():
    sig, edge_code = made_up_run(290)
    fig, fails = longloop.long_figures(sig, T, 0.0, -10.8 * PS, 4.5 * PS, BAND, 0.0, 0.9e-9, 2)
    assert fails == []
    assert fig["n"] == 2 and fig["latency"] == 2 and fig["disturbed"] == []
    # the far leaf's last N edges follow the last reference edge: out of the skew's span
    edge_code = edge_code[:fig["edges"]]
    assert fig["edges"] == 288
    assert fig["edge_codes"].tolist() == edge_code.tolist()
    first40 = int(np.nonzero(edge_code == 40)[0][0])
    assert fig["lock"]["lock_cycles"] == first40
    assert fig["lock"]["period_cycles"] == pytest.approx(80)
    assert fig["dither_set"] == longloop.dither_set(edge_code, first40)
    assert [x[0] for x in fig["dither_set"]] == [37, 38, 39, 40, 41, 42]
    assert fig["preset_skew"] == pytest.approx(-10.8 * PS)
    sk, a, b = fig["first_flip"]
    assert (a, b) == (39, 40) and sk == pytest.approx(0.45 * PS)
    assert fig["short_phases"] == 0


def test_long_figures_lists_a_run_that_does_not_lock():
    sig, _ = made_up_run(180)
    fig, fails = longloop.long_figures(sig, T, 0.0, -10.8 * PS, 4.5 * PS, BAND, 0.0, 0.9e-9, 2)
    assert fig["lock"]["index"] is None
    assert fig["lock"]["lock_cycles"] == fig["edges"] + 1
    assert any("does not lock" in f for f in fails)


def test_long_figures_lists_a_wrong_latency():
    sig, _ = made_up_run(290, lat=3)
    fig, fails = longloop.long_figures(sig, T, 0.0, -10.8 * PS, 4.5 * PS, 4 * 4.5 * PS, 0.0,
                                       0.9e-9, 2)
    assert fig["latency"] == 3
    assert any("latency of 3" in f for f in fails)


def test_the_deck_writes_what_the_analysis_reads(monkeypatch, tmp_path):
    """The long run's deck (trun.deck with the logic's VCD) writes the waveforms under the name
    that analyse_run reads (longloop.DAT) and asks the logic for its VCD."""
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.setenv(k, str(tmp_path / k))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    text, _ = trun.deck(str(tmp_path / "dll.vvp"), 1.71, T, 286, 5, 37, 1.0e-9, vcd=True)
    assert f"wrdata {longloop.DAT} " in text
    assert '"+vcd"' in text


# the gear's limit cycle after the flag (the model's, tests/test_model.py K4_CYCLE), about 39.4
K4_TAIL = [41] * 6 + [40, 39, 38, 37] + [38] * 6 + [39, 40, 41, 42]


def test_long_figures_after_the_lock_flag():
    """K = 1 up to the flag's slot (31), then the gear's pattern: the K = 1 checks hold on the
    slots up to the flag, the dither from lock to the flag is the K = 1 dither, and the gear's
    dither after it is read over whole periods."""
    sig, edge_code = made_up_run(920, tail=K4_TAIL, k_tail=32)
    t_flag = sig["clk"][trun.first_slot_index(sig["clk"], trun.release_time(T)) + 31]
    fig, fails = longloop.long_figures(sig, T, 0.0, -10.8 * PS, 4.5 * PS, BAND, 0.0, 0.9e-9, 2,
                                       t_flag)
    assert fails == []
    assert fig["k1_slots"] == 32 and fig["latency"] == 2
    assert [x[0] for x in fig["dither_set"]] == [37, 38, 39, 40, 41, 42]
    assert fig["lock"]["period_cycles"] == pytest.approx(80)
    g = fig["gear"]
    assert (g["code_lo"], g["code_hi"]) == (37, 42)
    assert g["period_updates"] == pytest.approx(20)
    assert g["pp"] == pytest.approx(5 * 4.5 * PS, abs=0.01 * PS)
    assert g["periods"] >= 2
    # without the flag the same run fails its K = 1 checks on the gear's slots
    _, fails = longloop.long_figures(sig, T, 0.0, -10.8 * PS, 4.5 * PS, BAND, 0.0, 0.9e-9, 2)
    assert any("wrong sign or size" in f for f in fails)


def test_long_figures_lists_a_flag_with_too_few_gear_periods():
    sig, _ = made_up_run(420, tail=K4_TAIL, k_tail=32)
    t_flag = sig["clk"][trun.first_slot_index(sig["clk"], trun.release_time(T)) + 31]
    fig, fails = longloop.long_figures(sig, T, 0.0, -10.8 * PS, 4.5 * PS, BAND, 0.0, 0.9e-9, 2,
                                       t_flag)
    assert fig["gear"] is None
    assert any("no dither at K = 4" in f for f in fails)


def test_run_length_with_the_gear():
    # the earliest flag 22 + 8 x 32 = 278, then the model's 20 updates of settling and
    # (2 + 1) x 20 updates of dither at K = 4: 278 + 640 = 918
    assert longloop.run_length(41, 17.9, 10.0, gear=(20, 20.0)) == 918
    assert longloop.run_length(41, 17.9, 10.0, margin_periods=0, gear=(20, 20.0)) == 758
    # never shorter than the K = 1 rule
    assert longloop.run_length(41, 17.9, 10.0, gear=(0, 0.25)) == 286   # 278 + 6 = 284
    with pytest.raises(measure.MeasureError):
        longloop.run_length(41, 17.9, 10.0, gear=(20, 0.0))
