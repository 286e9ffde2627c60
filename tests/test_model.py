"""Known-answer tests of the loop model's equations (model/line.py, model/loop.py), of the
update kinds the logic bench checks (tb/cocotb/updates.py), and of the typed-in line tables."""
import copy
import glob
import json
import math
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tb", "cocotb"))
from model import line, loop  # noqa: E402
import updates  # noqa: E402

TABLES = os.path.join(ROOT, "tests", "cases", "line_tables")


def doc(entries=((1.80, 0.0),), coarse0=1000.0, dc=60.0, df=3.0, offset=0.0):
    """Straight-line table document: coarse_ps[c] = coarse0 + dc*c + extra, fine_ps[f] = df*f,
    calibration banks of 0.5 and 0.2 df, one entry per (vdd, extra)."""
    return {"source": "known-answer straight lines", "corner": "tt", "freq_mhz": 600,
            "offset_ps": offset,
            "tables": [{"vdd": v, "coarse_ps": [coarse0 + dc * c + x for c in range(64)],
                        "fine_ps": [df * f for f in range(64)],
                        "sub_ps": [0.5 * df, 0.2 * df]} for v, x in entries]}


# ---------------------------------------------------------------- the table
def test_straight_lines_known_answer():
    t = line.LineTable(doc())
    assert t.delay(5, 7) == pytest.approx(1000 + 300 + 21)     # coarse and fine not swapped:
    assert t.delay(7, 5) == pytest.approx(1000 + 420 + 15)     # (7, 5) differs from (5, 7)
    assert t.delay(10, 20) == pytest.approx(1660)              # doubled fine: 1720; ns: 1.66
    assert t.delay(0, 0) == pytest.approx(1000)
    assert t.fine_step() == pytest.approx(3.0)
    assert t.coarse_step() == pytest.approx(60.0)
    assert t.fine_crossing(10, 1660.0) == pytest.approx(20.0)
    assert t.fine_crossing(10, 1661.5) == pytest.approx(20.5)  # linear between codes
    assert t.fine_crossing(10, 1599.0) is None                 # below the fine range at c = 10
    assert t.fine_crossing(10, 1790.0) is None                 # above it
    # calibration banks: half 1.5 ps (bit 1), quarter 0.6 ps (bit 0), not swapped
    assert t.delay(10, 20, s=2) == pytest.approx(1661.5)
    assert t.delay(10, 20, s=1) == pytest.approx(1660.6)
    assert t.delay(10, 20, s=3) == pytest.approx(1662.1)
    with pytest.raises(line.TableError):
        t.delay(10, 20, s=4)


def test_supply_interpolation_between_and_beyond():
    # 1.70 V is 100 ps slower at every code than 1.80 V, entries given in either order
    for entries in (((1.80, 0.0), (1.70, 100.0)), ((1.70, 100.0), (1.80, 0.0))):
        t = line.LineTable(doc(entries))
        assert t.vdds == (1.70, 1.80)
        assert t.delay(10, 20, 1.80) == pytest.approx(1660)
        assert t.delay(10, 20, 1.70) == pytest.approx(1760)
        assert t.delay(10, 20, 1.75) == pytest.approx(1710)    # between: half-way
        assert t.delay(10, 20, 1.65) == pytest.approx(1810)    # beyond, on the same line
        assert t.delay(10, 20, 1.85) == pytest.approx(1610)
        assert t.coarse(1.72)[3] == pytest.approx(1000 + 180 + 80)
    with pytest.raises(line.TableError):
        line.LineTable(doc(((1.80, 0.0), (1.70, 100.0)))).delay(1, 1)   # two supplies: V needed


def test_one_supply_holds_at_its_own_supply_only():
    t = line.LineTable(doc())
    assert t.delay(3, 4, 1.80) == t.delay(3, 4) == pytest.approx(1192)
    with pytest.raises(line.TableError):
        t.delay(3, 4, 1.71)


def garbled():
    bad = []
    for key in ("source", "corner", "freq_mhz", "offset_ps", "tables"):
        d = doc()
        del d[key]
        bad.append((f"missing {key}", d))
    d = doc(); d["extra"] = 1; bad.append(("unknown field", d))
    d = doc(); d["source"] = ""; bad.append(("empty source", d))
    d = doc(); d["freq_mhz"] = "600"; bad.append(("frequency as text", d))
    d = doc(); d["freq_mhz"] = 0; bad.append(("zero frequency", d))
    d = doc(); d["offset_ps"] = float("nan"); bad.append(("NaN offset", d))
    d = doc(); d["offset_ps"] = True; bad.append(("boolean offset", d))
    d = doc(); d["hyst_ps"] = -0.5; bad.append(("negative hysteresis", d))
    d = doc(); d["hyst_ps"] = "1.0"; bad.append(("hysteresis as text", d))
    d = doc(); d["tables"] = []; bad.append(("no entry", d))
    d = doc(((1.8, 0), (1.7, 1), (1.6, 2))); bad.append(("three entries", d))
    d = doc(((1.8, 0), (1.8, 1))); bad.append(("two entries at one supply", d))
    d = doc(); d["tables"][0]["coarse_ps"] = d["tables"][0]["coarse_ps"][:63]
    bad.append(("63 coarse codes", d))
    d = doc(); d["tables"][0]["fine_ps"].append(200.0); bad.append(("65 fine codes", d))
    d = doc(); d["tables"][0]["fine_ps"][0] = 1.0; bad.append(("fine_ps[0] not 0", d))
    d = doc(); d["tables"][0]["coarse_ps"][17] = None; bad.append(("null code", d))
    d = doc(); d["tables"][0]["coarse_ps"][17] = float("inf"); bad.append(("infinite code", d))
    d = doc(); del d["tables"][0]["vdd"]; bad.append(("entry without vdd", d))
    d = doc(); d["tables"][0]["vdd"] = -1.8; bad.append(("negative vdd", d))
    d = doc(); d["tables"][0]["fine"] = d["tables"][0].pop("fine_ps"); bad.append(("renamed field", d))
    d = doc(); del d["tables"][0]["sub_ps"]; bad.append(("no calibration banks", d))
    d = doc(); d["tables"][0]["sub_ps"] = [1.5]; bad.append(("one calibration bank", d))
    d = doc(); d["tables"][0]["sub_ps"] = [1.5, -0.6]; bad.append(("negative bank", d))
    d = doc(); d["tables"][0]["sub_ps"] = [1.5, "0.6"]; bad.append(("bank as text", d))
    return bad


@pytest.mark.parametrize("what,d", garbled(), ids=[w for w, _ in garbled()])
def test_garbled_table_fails(what, d):
    with pytest.raises(line.TableError):
        line.LineTable(d)


def test_missing_and_unreadable_files_fail(tmp_path):
    with pytest.raises(line.TableError):
        line.load(str(tmp_path / "none.json"))
    p = tmp_path / "cut.json"
    p.write_text(json.dumps(doc())[:-20])
    with pytest.raises(line.TableError):
        line.load(str(p))
    p = tmp_path / "good.json"
    p.write_text(json.dumps(doc()))
    assert line.load(str(p)).delay(1, 2) == pytest.approx(1066)


def test_round_trip():
    t = line.LineTable(doc(((1.80, 0.0), (1.71, 90.0)), offset=-4.0))
    u = line.LineTable(copy.deepcopy(t.to_dict()))
    assert u.delay(30, 40, 1.75) == pytest.approx(t.delay(30, 40, 1.75))
    assert u.offset_ps == -4.0
    assert u.hyst_ps == 0.0                        # a table without it: one turn
    d = doc(); d["hyst_ps"] = 1.02
    assert line.LineTable(copy.deepcopy(line.LineTable(d).to_dict())).hyst_ps == 1.02


# ---------------------------------------------------------------- the loop's equations
def test_skew_sign_offset_and_n():
    t_ps = loop.period_ps(625.0)
    assert t_ps == pytest.approx(1600.0)
    assert loop.update_us(625.0) == pytest.approx(0.0128)          # 8 reference periods
    # D = 1660: one period and 60 ps late; delta adds
    assert loop.skew(1660.0, 1, t_ps, 0.0) == pytest.approx(60.0)
    assert loop.skew(1660.0, 1, t_ps, 5.0) == pytest.approx(65.0)  # sign of delta
    assert loop.skew(3190.0, 2, t_ps, 0.0) == pytest.approx(-10.0)
    assert loop.nearest_n(3190.0, t_ps, 0.0) == 2
    assert loop.nearest_n(2390.0, t_ps, 0.0) == 1                   # 1.49 T: nearer one period
    assert loop.nearest_n(2410.0, t_ps, 0.0) == 2
    assert loop.nearest_n(2390.0, t_ps, 20.0) == 2                  # delta moves it


def test_decision_sign_and_wrap():
    t_ps = 1600.0
    assert loop.decision(-10.0, t_ps) == 1        # leaf early: add delay
    assert loop.decision(10.0, t_ps) == 0
    assert loop.decision(-0.4 * t_ps, t_ps) == 1
    assert loop.decision(-0.6 * t_ps, t_ps) == 0  # nearer the edge before: seen as late
    assert loop.decision(0.6 * t_ps, t_ps) == 1   # the false point at T/2, not the search's crossing
    assert loop.decision(1.0 * t_ps - 5, t_ps) == 1


def test_decision_hysteresis():
    t_ps, h = 1250.0, 1.0
    # between the turns (-0.5 .. +0.5 ps) the detector keeps its last answer
    for e in (-0.4, 0.0, 0.4):
        assert loop.decision(e, t_ps, 1, h) == 1
        assert loop.decision(e, t_ps, 0, h) == 0
    assert loop.decision(0.6, t_ps, 1, h) == 0     # past the upper turn: late from either state
    assert loop.decision(-0.6, t_ps, 0, h) == 1    # below the lower turn: early from either state
    assert loop.decision(-0.1, t_ps, None, h) == 1  # no state yet: the centre
    assert loop.decision(0.1, t_ps, None, h) == 0


def test_pipeline_latency_two():
    p = loop.Pipeline(2, 0)
    out = [p.push(d) for d in (1, 0, 0, 1, 1, 0)]
    assert out == [0, 0, 1, 0, 0, 1]
    assert loop.L == 2
    p = loop.Pipeline(0, 1)
    assert [p.push(d) for d in (0, 1)] == [0, 1]


def test_ramp():
    v = loop.ramp(1.80, 1.71, 10.0, 1.0)
    assert v(0.0) == 1.80 and v(10.0) == 1.80
    assert v(10.5) == pytest.approx(1.755)
    assert v(10.25) == pytest.approx(1.7775)
    assert v(11.0) == pytest.approx(1.71) and v(13.0) == pytest.approx(1.71)
    with pytest.raises(ValueError):
        loop.ramp(1.8, 1.71, 0.0, 0.0)


def test_f_cal_true_straight_lines():
    t = line.LineTable(doc())
    # N*T = 1660: f0 = 20 at c = 10, f1 = 40 at c = 9: a coarse step is 20 fine steps
    assert loop.f_cal_true(t, 10, 9, 1, 1660.0) == pytest.approx(20.0)
    assert loop.f_cal_true(t, 9, 10, 1, 1660.0) == pytest.approx(20.0)
    t2 = line.LineTable(doc(df=1.5))                    # fine steps half as large: 40
    assert loop.f_cal_true(t2, 10, 9, 1, 1630.0) == pytest.approx(40.0)
    assert loop.f_cal_true(t, 10, 11, 1, 1650.0) is None  # below the fine range at c = 11
    t3 = line.LineTable(doc(offset=6.0))                # delta: crossing 2 codes lower
    assert t3.fine_crossing(10, 1660.0 - 6.0) == pytest.approx(18.0)
    assert loop.f_cal_true(t3, 10, 9, 1, 1660.0) == pytest.approx(20.0)
    t4 = line.LineTable(doc(offset=40.0))               # the loop holds D at N*T - delta = 1620:
    assert loop.f_cal_true(t4, 10, 11, 1, 1660.0) is None   # below coarse 11's range (1660)
    assert loop.f_cal_true(t4, 10, 9, 1, 1660.0) == pytest.approx(20.0)


# ---------------------------------------------------------------- update kinds
def sel(c):
    return 1 << c


TWO = (1 << 10) | (1 << 11)     # two adjacent taps: never a select at an update


@pytest.mark.parametrize("before,after,kind", [
    ((sel(10), 30), (sel(10), 30), "none"),
    ((sel(10), 30), (sel(10), 38), "fine"),
    ((sel(10), 30), (sel(10), 22), "fine"),
    ((sel(10), 30), (sel(11), 30), "coarse"),
    ((sel(10), 30), (sel(9), 30), "coarse"),
    ((sel(10), 63), (sel(11), 42), "carry"),     # +1 with F_cal 22, in one update
    ((sel(10), 0), (sel(9), 21), "borrow"),      # -1
    ((sel(10), 62), (sel(11), 42), "carry"),     # +2
    ((sel(10), 1), (sel(9), 21), "borrow"),      # -2
    ((sel(10), 30, 0), (sel(10), 30, 2), "sub"),       # calibration banks alone
    ((sel(10), 30, 3), (sel(10), 30, 0), "sub"),
])
def test_update_kinds_legal(before, after, kind):
    assert updates.update_kind(before, after, (22, None)) == (True, kind)


@pytest.mark.parametrize("before,after", [
    ((sel(10), 30), (sel(10), 39)),                 # fine move of 9
    ((sel(10), 63), (sel(10), 0)),                  # design review D4
    ((sel(10), 30), (sel(12), 30)),                 # coarse jump
    ((sel(10), 30), (TWO, 30)),                     # two-hot select (make before break)
    ((TWO, 30), (sel(11), 30)),                     # ... and its break
    ((sel(10), 63), (TWO, 63)),                     # a carry's first half
    ((sel(10), 30), (sel(9), 22)),                  # coarse -1 with fine -8 (P2)
    ((sel(10), 30), (sel(11), 31)),                 # coarse +1 with fine +1
    ((sel(10), 63), (sel(11), 39)),                 # carry of net -2: wrong sign
    ((sel(10), 63), (sel(11), 45)),                 # carry of net +4
    ((sel(10), 0), (sel(9), 24)),                   # borrow of net +2: wrong sign
    ((sel(10), 30), ((1 << 10) | (1 << 12), 30)),   # two taps apart
    ((sel(10), 30), (0, 30)),                       # no tap
    ((sel(10), 30, 0), (sel(10), 31, 2)),           # calibration banks with a fine move
    ((sel(10), 30, 2), (sel(11), 30, 0)),           # calibration banks with a coarse move
])
def test_update_kinds_illegal(before, after):
    ok, why = updates.update_kind(before, after, (22, None))
    assert not ok and why


def test_one_hot():
    assert updates.one_hot(sel(0)) and updates.one_hot(sel(63))
    assert not updates.one_hot(0) and not updates.one_hot(TWO)
    assert not updates.one_hot((1 << 3) | (1 << 60))


def test_carry_uses_either_f_cal():
    # the F_cal just polled or the one before: a carry of net +1 with 22 is legal, with 30 not
    assert updates.update_kind((sel(10), 63), (sel(11), 42), (30, 22))[0]
    assert updates.update_kind((sel(10), 63), (sel(11), 42), (22, 30))[0]
    assert not updates.update_kind((sel(10), 63), (sel(11), 42), (30, None))[0]


# ---------------------------------------------------------------- typed-in tables
# figures the line bench printed in the sign-off run on commit 7b8029d (800 MHz):
# coarse_step_mean_ps, fine_step_ps, d_min_ns
RUN = {"tt": (61.8988, 2.9591, 1.3146), "ss": (82.2117, 4.4593, 1.8273),
       "ff": (47.8519, 1.7310, 0.9853)}


@pytest.mark.parametrize("corner", sorted(RUN))
def test_typed_in_tables_match_the_run(corner):
    t = line.load(os.path.join(TABLES, f"{corner}.json"))
    dc, df, dmin = RUN[corner]
    assert t.corner == corner and t.freq_mhz == 800 and "7b8029d" in t.source
    assert t.coarse_step() == pytest.approx(dc, abs=0.01)
    assert t.fine_step() == pytest.approx(df, abs=0.001)
    assert t.delay(0, 0) / 1000 == pytest.approx(dmin, abs=0.001)
    fine = t.fine()
    assert all(b > a for a, b in zip(fine, fine[1:]))


def test_ss_two_supplies_is_the_ss_table_scaled():
    one = line.load(os.path.join(TABLES, "ss.json"))
    two = line.load(os.path.join(TABLES, "ss_two_supplies.json"))
    k = 1 + 1.59 * 0.09 / 1.80
    assert two.vdds == (1.71, 1.80)
    assert two.delay(20, 30, 1.71) == pytest.approx(one.delay(20, 30), abs=0.002)
    assert two.delay(20, 30, 1.80) == pytest.approx(one.delay(20, 30) / k, abs=0.002)
    assert "not measured" in two.source


# figures the line bench printed on the resized fine line (tt, 800 MHz; development run
# `signoff sim signoff/deskew.toml line --corner tt` on the tree of commit f947ebe):
# coarse_step_mean_ps, fine_step_ps, d_min_ns, fine_half_ps, fine_quarter_ps
RESIZED = (61.8924, 2.9987, 1.3749, 1.3145, 0.6821)


def test_resized_table_matches_its_run():
    t = line.load(os.path.join(TABLES, "tt_resized.json"))
    dc, df, dmin, half, quarter = RESIZED
    assert t.corner == "tt" and t.freq_mhz == 800 and "f947ebe" in t.source
    assert t.coarse_step() == pytest.approx(dc, abs=0.01)
    assert t.fine_step() == pytest.approx(df, abs=0.001)
    assert t.delay(0, 0) / 1000 == pytest.approx(dmin, abs=0.001)
    assert list(t.sub()) == pytest.approx([half, quarter], abs=0.001)
    fine = t.fine()
    assert all(b > a for a, b in zip(fine, fine[1:]))


def test_every_typed_in_table_loads():
    files = sorted(glob.glob(os.path.join(TABLES, "*.json")))
    assert [os.path.basename(f) for f in files] == ["ff.json", "ss.json", "ss_two_supplies.json",
                                                     "tt.json", "tt_resized.json"]
    for f in files:
        assert math.isfinite(line.load(f).delay(63, 63, line.load(f).vdds[0]))


# ---- the gear's dither (model/loop.py gear_dither) ---------------------------------------------

def _cycle(codes_updates, step=4.0, flip=19.5):
    """Per-update skews (ps) and codes of a made-up dither: each code's skew (code - flip) * step."""
    return [(c - flip) * step for c in codes_updates], list(codes_updates)


# the model's limit cycle at K = 4 (ss, 600 MHz, the model bench's table): six updates at 21, a
# step to 20, a slew at K = 1 down to 17, six updates at 18, a step to 19, a slew up to 22
K4_CYCLE = [21] * 6 + [20, 19, 18, 17] + [18] * 6 + [19, 20, 21, 22]


def test_gear_dither_reads_the_last_whole_periods():
    e, c = _cycle([22, 21, 20, 19] + K4_CYCLE * 4 + [21] * 3)
    g = loop.gear_dither(e, c)
    assert g["period"] == 20
    assert (g["code_lo"], g["code_hi"]) == (17, 22)
    assert g["pp_ps"] == pytest.approx(5 * 4.0)
    assert g["whole"] >= 2


def test_gear_dither_two_codes_and_the_settling():
    # a wide excursion first (16, 23, 17), then a dither over 19 and 20 of 12 updates a period
    lead = [16] * 4 + [23] * 4 + [17] * 3
    e, c = _cycle(lead + ([19] * 6 + [20] * 6) * 4)
    g = loop.gear_dither(e, c)
    assert (g["code_lo"], g["code_hi"], g["period"]) == (19, 20, 12)
    assert g["pp_ps"] == pytest.approx(4.0)
    # steady from the first crossing into 20 after the excursion: sample 11 + 6
    assert g["settle"] == len(lead) + 6
    assert g["whole"] == 3


def test_gear_dither_fails_without_two_whole_periods():
    e, c = _cycle(K4_CYCLE * 2)          # crossings at 6 and 26 (and 46 never comes): one period
    with pytest.raises(ValueError):
        loop.gear_dither(e, c)
    e, c = _cycle([18] * 40)             # frozen: no crossing
    with pytest.raises(ValueError):
        loop.gear_dither(e, c)


def test_gear_dither_fails_on_a_tail_outside_the_steady_span():
    e, c = _cycle(([19] * 6 + [20] * 6) * 4 + [19] * 3 + [15] * 2)
    with pytest.raises(ValueError):
        loop.gear_dither(e, c)


def test_gear_dither_fails_on_a_missing_skew():
    e, c = _cycle(K4_CYCLE * 4)
    e[30] = float("nan")
    with pytest.raises(ValueError):
        loop.gear_dither(e, c)
