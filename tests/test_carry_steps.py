"""Known-answer tests of the coarse-boundary steps after calibration (benches/carry_steps.py):
rtl/dll_carry.sv's arithmetic, the steps on hand-made tables whose answers are known, the
extremes in both orders, and the calibration's printed figures, whole and garbled."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import carry_steps as cs  # noqa: E402
import measure  # noqa: E402

LSB = 3.0                                   # ps
D1 = 60.0 * np.arange(64)                   # 20 fine steps a coarse step
D2 = LSB * np.arange(64)


def test_track_step_follows_dll_carry():
    assert cs.track_step(5, 63, 1, 20) == (6, 44)        # carry: (c, 63) -> (c + 1, 64 - F)
    assert cs.track_step(5, 0, -1, 20) == (4, 19)        # borrow: (c, 0) -> (c - 1, F - 1)
    assert cs.track_step(5, 62, 2, 20) == (6, 44)        # f + s - F
    assert cs.track_step(5, 1, -2, 20) == (4, 19)        # f + s + F
    assert cs.track_step(5, 10, 2, 20) == (5, 12)        # a fine move
    assert cs.track_step(63, 63, 1, 20) == (63, 63)      # the ends hold
    assert cs.track_step(0, 0, -1, 20) == (0, 0)
    assert cs.track_step(5, 63, 1, 1) == (6, 62)         # F_cal below 2 acts as 2
    assert cs.track_step(5, 63, 1, 63) == (6, 1)
    for bad in ((64, 0, 1, 20), (0, 64, 1, 20), (0, 0, 3, 20), (0, 0, 1, 64)):
        with pytest.raises(ValueError):
            cs.track_step(*bad)


def test_uniform_line_steps_known_answer():
    for fcal, want in ((20, LSB), (21, 0.0), (19, 2 * LSB)):
        carry, borrow = cs.boundary_steps(D1, D2, fcal)
        assert carry == pytest.approx(np.full(63, want))
        assert borrow == pytest.approx(np.full(63, want))


def test_boundary_steps_take_the_move_direction():
    # a coarse boundary 10 -> 11 that is 4 ps long: the carry across it lengthens the line by
    # that much more, and the borrow back shortens it by that much more (both positive)
    d1 = D1 + 4.0 * (np.arange(64) >= 11)
    carry, borrow = cs.boundary_steps(d1, D2, 20)
    assert carry[10] == pytest.approx(LSB + 4.0)
    assert borrow[10] == pytest.approx(LSB + 4.0)
    assert carry[9] == pytest.approx(LSB) and borrow[11] == pytest.approx(LSB)


def extremes_case(carry_heavy):
    d1 = D1 + 4.0 * (np.arange(64) >= 11) - 2.0 * (np.arange(64) >= 31)
    d2 = D2.copy()
    if carry_heavy:
        d2[44] += 1.0        # the carry lands 1 ps late: carries 4 ps, borrows 3 ps
    else:
        d2[19] -= 1.0        # the borrow leaves from 1 ps early: borrows 4 ps, carries 3 ps
    return d1, d2


def test_extremes_in_both_orders():
    # borrows heavier: the smallest is the carry across 30 -> 31, the largest the borrow 11 -> 10
    (lo, lo_at), (hi, hi_at) = cs.boundary_extremes(*extremes_case(False), [20], LSB)
    assert (lo, lo_at) == (pytest.approx(1 / 3), ("carry", 30, 20))
    assert (hi, hi_at) == (pytest.approx(8 / 3), ("borrow", 10, 20))
    # carries heavier: the other way round
    (lo, lo_at), (hi, hi_at) = cs.boundary_extremes(*extremes_case(True), [20], LSB)
    assert (lo, lo_at) == (pytest.approx(1 / 3), ("borrow", 30, 20))
    assert (hi, hi_at) == (pytest.approx(8 / 3), ("carry", 10, 20))


def test_extremes_over_every_fcal():
    # F_cal 21 on a line of 20 steps: every step one LSB short; the borrow with F_cal 21
    # leaves from fine 20, here 0.3 ps late: -2.3 ps at 31 -> 30
    d1, d2 = extremes_case(True)
    d2[20] += 0.3
    (lo, lo_at), (hi, hi_at) = cs.boundary_extremes(d1, d2, [20, 21, 20], LSB)
    assert (lo, lo_at) == (pytest.approx(-2.3 / 3), ("borrow", 30, 21))
    assert (hi, hi_at) == (pytest.approx(8 / 3), ("carry", 10, 20))
    # F_cal 19: every step one LSB long; the largest, 10 ps, across 10 -> 11
    (lo, _), (hi, hi_at) = cs.boundary_extremes(*extremes_case(True), [19], LSB)
    assert hi == pytest.approx(10 / 3) and hi_at[1:] == (10, 19)


def test_garbled_tables_fail():
    with pytest.raises(ValueError):
        cs.boundary_steps(D1[:63], D2, 20)
    bad = D2.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        cs.boundary_steps(D1, bad, 20)
    with pytest.raises(ValueError):
        cs.boundary_extremes(D1, D2, [], LSB)
    with pytest.raises(ValueError):
        cs.boundary_extremes(D1, D2, [20], 0.0)


LOG = """cal_phases = 2
cal_offset_ps_p0 = 0.0000
cal_fcal_p0 = 22
cal_trim_fail_p0 = 0
cal_q0_p0 = 96
cal_q1_p0 = 177
cal_c0_p0 = 18
cal_c1_p0 = 17
cal_ftrue_p0 = 22.4100
cal_offset_ps_p1 = 1.4700
cal_fcal_p1 = 30
cal_trim_fail_p1 = 1
cal_q0_p1 = 0
cal_q1_p1 = 0
kind_violations = 0
table_freq_mhz = 800.0000
cpu_s = 3.4
"""


def test_phases_from_log_known_answer():
    p = cs.phases_from_log(LOG)
    assert p == [{"offset_ps": 0.0, "fcal": 22, "trim_fail": 0, "c0": 18.0, "c1": 17.0,
                  "ftrue": pytest.approx(22.41)},
                 {"offset_ps": 1.47, "fcal": 30, "trim_fail": 1, "c0": None, "c1": None,
                  "ftrue": None}]


@pytest.mark.parametrize("edit", [
    ("cal_fcal_p1 = 30\n", ""),                          # a phase's F_cal missing
    ("cal_phases = 2\n", ""),                            # the count missing
    ("cal_phases = 2\n", "cal_phases = 2.5\n"),          # not a count
    ("cal_fcal_p0 = 22\n", "cal_fcal_p0 = x\n"),         # not a number
    ("kind_violations = 0\n", "kind_violations = 3\n"),  # updates of a wrong kind
    ("cal_ftrue_p0 = 22.4100\n", "cal_ftrue_p0 = nan\n"),
])
def test_phases_from_a_garbled_log_fail(edit):
    with pytest.raises(measure.MeasureError):
        cs.phases_from_log(LOG.replace(*edit))


TABLES = os.path.join(os.path.dirname(__file__), "cases", "line_tables")


def test_calibration_on_the_model_known_table(tmp_path, monkeypatch):
    """The RTL's calibration on the model (cocotb, Icarus) on the typed-in tt table at 800 MHz:
    at each of the eight phases F_cal lies within dll_cal's bound of 3/4 of the table's F at the
    two adjacent coarse codes it used."""
    monkeypatch.delenv("PYTEST_CURRENT_TEST", raising=False)   # cocotb's runner reads it
    phases, cpu = cs.calibration_phases(os.path.join(TABLES, "tt.json"), str(tmp_path / "cal"))
    assert len(phases) == 8 and cpu > 0
    offsets = [p["offset_ps"] for p in phases]
    assert offsets[0] == 0.0 and np.all(np.diff(offsets) > 0)
    for p in phases:
        assert p["trim_fail"] == 0
        assert abs(p["c0"] - p["c1"]) == 1
        assert abs(p["fcal"] - p["ftrue"]) < 0.75


def test_calibration_on_a_missing_table_fails(tmp_path):
    with pytest.raises(cs.spicerun.BenchError):
        cs.calibration_phases(str(tmp_path / "none.json"), str(tmp_path / "cal"))
