"""Known-answer tests of the fine-line fit (benches/linebench.py fine_fit) and the loop bench's
lock-code search (benches/settle.py lock_point, which the loop bench uses)."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import linebench as lb  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import settle  # noqa: E402
from model import line as mline  # noqa: E402

PS = 1e-12
W = [2.0, 3.9, 8.1, 16.5]                               # node-4 bit weights (ps), not binary
UPPER = {0: 0.0, 16: 40.0, 32: 101.0, 48: 139.0}      # upper-bit groups (ps): a heavy MSB
SCALE = {0: 1.0, 16: 0.95, 32: 0.9, 48: 0.85}         # node 4 slows less behind loaded nodes
# another set of table codes than the line bench's, with codes 24 and 40 as the checks
ALT_FINE = (0, 1, 2, 4, 8, 15, 16, 24, 31, 32, 40, 47, 48, 63)
ALT_CHECKS = (24, 40)


def line(f):
    g, low = f & 0x30, f & 0x0F
    return (300.0 + UPPER[g] + SCALE[g] * sum(W[b] for b in range(4) if (low >> b) & 1)) * PS


def test_fine_fit_recovers_a_line_of_that_form():
    for codes, checks in ((ALT_FINE, ALT_CHECKS), (lb.TABLE_FINE, lb.CHECKS)):
        d2 = np.array([line(f) for f in codes])
        full, miss = lb.fine_fit(d2, codes, checks)
        assert full == pytest.approx([line(f) for f in range(64)], abs=1e-15)
        assert miss == pytest.approx(0, abs=1e-15)


def test_fine_fit_reports_its_miss_and_rejects_a_non_monotonic_line():
    d2 = np.array([line(f) + (2 * PS if f == 40 else 0) for f in ALT_FINE])
    _, miss = lb.fine_fit(d2, ALT_FINE, ALT_CHECKS)
    assert miss == pytest.approx(2 * PS, abs=1e-15)
    d2 = np.array([line(f) - (0.7 * PS if f == 7 else 0) for f in lb.TABLE_FINE])
    _, miss = lb.fine_fit(d2)                          # the line bench's codes, check code 7
    assert miss == pytest.approx(0.7 * PS, abs=1e-15)
    bad = np.array([line(f) - (60 * PS if f == 32 else 0) for f in ALT_FINE])
    with pytest.raises(measure.MeasureError):
        lb.fine_fit(bad, ALT_FINE, ALT_CHECKS)
    full, _ = lb.fine_fit(bad, ALT_FINE, ALT_CHECKS, require_growth=False)
    assert full[32] < full[31]


def test_fine_fit_refuses_garbled_input():
    d2 = np.array([line(f) for f in lb.TABLE_FINE])
    with pytest.raises(ValueError):
        lb.fine_fit(d2[:-1])                          # a delay missing
    with pytest.raises(ValueError):
        lb.fine_fit(d2, ALT_FINE, ALT_CHECKS)         # 13 delays for 14 codes
    codes = [f if f != 8 else 9 for f in lb.TABLE_FINE]
    with pytest.raises(ValueError):
        lb.fine_fit(d2, codes, ())                    # code 8, which the fit needs, not measured


def test_lock_code_hits_the_period():
    # the loop bench's lock code (settle.lock_point) on a model table with an offset delta:
    # D(c, f) = N*T - delta at the code found; a swapped sign of delta would miss by 2 delta
    full = np.array([line(f) for f in range(64)])
    d1 = np.arange(64) * 70 * PS + 700 * PS
    doc = {"source": "test", "corner": "tt", "freq_mhz": 800.0, "offset_ps": 25.0,
           "tables": [{"vdd": 1.8, "coarse_ps": list((d1 + full[0]) * 1e12),
                       "fine_ps": list((full - full[0]) * 1e12), "sub_ps": [1.0, 0.5]}]}
    table = mline.LineTable(doc)
    n, c, f = settle.lock_point(table, 800e6, loop.MARGIN_FINE)
    total = d1[c] + np.interp(f, np.arange(64), full)
    assert total == pytest.approx(n / loop.FREQ - 25 * PS, abs=1e-16)
    assert loop.MARGIN_FINE <= f <= 63 - loop.MARGIN_FINE
    assert n == 1       # the smallest N that the line reaches
    # the band's step about it: the table's mean step over the codes a loop of L = 2 dithers over
    fl = int(round(f))
    want = (full[fl + 3] - full[fl - 3]) / 6
    assert settle.band_step(table, c, f, 2) == pytest.approx(want, rel=1e-9)


def test_fine_fit_lands_every_group_top_on_its_measurement():
    # the low bits do not add up: code 15 measures 1.5 ps more than its four weights together;
    # codes g and g + 15 must still land on their measurements in every group
    def odd(f):
        return line(f) + (1.5 * PS if f & 0x0F == 0x0F else 0.0)
    d2 = np.array([odd(f) for f in ALT_FINE])
    full, _ = lb.fine_fit(d2, ALT_FINE, ALT_CHECKS)
    for g in (0, 16, 32, 48):
        assert full[g + 15] == pytest.approx(odd(g + 15), abs=1e-16)
        assert full[g] == pytest.approx(odd(g), abs=1e-16)


def test_fine_fit_recovers_bits_that_add_up_to_more_together():
    # node 4's bits interact in pairs: F(low) = S + b (S^2 - Q) in ps, b = 1e-3 / ps
    def inter(f):
        g, low = f & 0x30, f & 0x0F
        ws = [W[b] for b in range(4) if (low >> b) & 1]
        s, q = sum(ws), sum(x * x for x in ws)
        return (300.0 + UPPER[g] + SCALE[g] * (s + 1e-3 * (s * s - q))) * PS
    d2 = np.array([inter(f) for f in lb.TABLE_FINE])
    full, miss = lb.fine_fit(d2)
    assert full == pytest.approx([inter(f) for f in range(64)], abs=1e-16)
    assert miss == pytest.approx(0, abs=1e-16)


def test_lock_point_keeps_its_codes_clear_of_the_turns():
    # a linear line of 3 ps a fine step and 70.1 ps a coarse step: the fine crossing's fraction
    # moves with the coarse code; with turns at +-0.25 ps the chosen point's two codes lie at
    # least FLIP_CLEAR_PS from either turn, and a wider hysteresis moves the choice with it
    fine = list(np.arange(64) * 3.0)
    doc = {"source": "test", "corner": "tt", "freq_mhz": 800.0, "offset_ps": 0.0, "hyst_ps": 0.5,
           "tables": [{"vdd": 1.8, "coarse_ps": list(900.0 + np.arange(64) * 70.1),
                       "fine_ps": fine, "sub_ps": [1.0, 0.5]}]}
    table = mline.LineTable(doc)
    n, c, f = settle.lock_point(table, 800e6, loop.MARGIN_FINE)
    target = n * 1250.0
    assert settle.code_clearance(table, c, f, target) >= settle.FLIP_CLEAR_PS
    for k in (int(np.floor(f)), int(np.floor(f)) + 1):
        assert abs(table.delay(c, k) - target) >= 0.25 + settle.FLIP_CLEAR_PS - 1e-9
    doc["hyst_ps"] = 0.9
    wide = mline.LineTable(doc)
    n2, c2, f2 = settle.lock_point(wide, 800e6, loop.MARGIN_FINE)
    assert settle.code_clearance(wide, c2, f2, n2 * 1250.0) >= settle.FLIP_CLEAR_PS
