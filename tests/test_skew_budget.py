"""Known-answer tests of the static skew budget (model/skew_budget.py) on made-up run folders."""
import json
import math
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
from model import skew_budget as sb  # noqa: E402

K = math.sqrt(30 / 29)      # sample standard deviation of 15 samples at +a and 15 at -a: a K
# per corner: pd mean, pd spread a, feeder difference mean, its spread, coarse steps (mean, min,
# max), leaf spread, loop skew; corners unequal so that a swapped corner shows
CASE = {"tt": (1.0, 1.0, 2.0, 1.0, (60.0, 59.7, 60.2), 0.5, 1.1),
        "ss": (-3.0, 2.0, 0.5, 0.5, (80.0, 79.0, 80.4), 0.8, -2.5),
        "ff": (0.25, 0.5, -1.0, 2.0, (48.0, 47.9, 48.6), 0.3, -0.2)}


def _write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as fh:
        fh.write(text)


def make_run(tmp_path, case=CASE, leaf=True, report_offset=None):
    run = tmp_path / "run"
    offsets = []
    for c, (pm, pa, fm, fa, steps, lf, sk) in case.items():
        for i in range(30):
            s = 1 if i % 2 == 0 else -1
            pd = pm + s * pa
            fd = fm + s * fa          # the same sign of draw: the two parts move together
            _write(str(run / "spec" / "detector" / f"{c}_sample_{i + 1}" / "command.log"),
                   f"# detector\noffset_ps = {pd - fd:.6f}\nfeeder_diff_ps = {fd:.6f}\n"
                   f"pd_share_ps = {pd:.6f}\nhyst_ps = 0.5\n")
            offsets.append((c, pd - fd))
        m, lo, hi = steps
        _write(str(run / "spec" / "line" / c / "command.log"),
               f"coarse_step_mean_ps = {m}\ncoarse_step_min_ps = {lo}\ncoarse_step_max_ps = {hi}\n")
        _write(str(run / "spec" / "loop" / c / "command.log"),
               f"skew_ps = {sk}\n" + (f"leaf_skew_pp_ps = {lf}\n" if leaf else ""))
    worst = 0.0
    for c in case:
        v = [o for cc, o in offsets if cc == c]
        m, s3 = sb.mean_3sigma(v)
        worst = max([worst, m - s3, m + s3], key=abs)
    _write(str(run / "report.json"), json.dumps({
        "verdict": "PASS", "figures": {"spec.detector_offset": worst if report_offset is None
                                       else report_offset}}))
    return str(run)


def test_known_answer_per_corner(tmp_path):
    run = make_run(tmp_path)
    for c, (pm, pa, fm, fa, (m, lo, hi), lf, _) in CASE.items():
        p = sb.corner_parts(run, c)
        assert p["pd"] == pytest.approx((pm, 3 * pa * K))
        # the feeders' difference enters with the skew's sign: -feeder_diff
        assert p["feed"] == pytest.approx((-fm, 3 * fa * K))
        assert p["end"] == pytest.approx(max(hi - m, m - lo))
        b = sb.budget(p)
        signed = pm - fm
        unsigned = max(hi - m, m - lo) + lf
        rss = math.hypot(3 * pa * K, 3 * fa * K)
        assert b["signed"] == pytest.approx(signed)
        assert b["systematic"] == pytest.approx(abs(signed) + unsigned)
        assert b["rss"] == pytest.approx(rss)
        assert b["budget"] == pytest.approx(abs(signed) + unsigned + rss)
        assert b["worst"] == pytest.approx(abs(pm) + abs(fm) + 3 * (pa + fa) * K + unsigned)


def test_numbers_that_tell_a_sign_a_factor_and_a_corner(tmp_path):
    run = make_run(tmp_path)
    tt, ss = sb.budget(sb.corner_parts(run, "tt")), sb.budget(sb.corner_parts(run, "ss"))
    # tt: pd +1 and feeders' +2 (skew -2) sum to -1 with signs; 3 with magnitudes
    assert tt["signed"] == pytest.approx(-1.0)
    # ss: end cells from the low side (80 - 79 = 1 > 0.4), systematic 3.5 + 1 + 0.8
    assert ss["systematic"] == pytest.approx(5.3)
    assert tt["budget"] != pytest.approx(ss["budget"])


def test_end_cells_takes_the_larger_side_both_orders(tmp_path):
    a = make_run(tmp_path / "a", case={**CASE, "tt": CASE["tt"][:4] + ((60.0, 59.0, 60.2),) +
                                        CASE["tt"][5:]})
    b = make_run(tmp_path / "b", case={**CASE, "tt": CASE["tt"][:4] + ((60.0, 59.8, 61.0),) +
                                        CASE["tt"][5:]})
    assert sb.end_cells(a, "tt") == pytest.approx(1.0)
    assert sb.end_cells(b, "tt") == pytest.approx(1.0)


def test_report_worst_corner_either_sign(tmp_path):
    run = make_run(tmp_path)
    lines, ok = sb.table(run, list(sb.CORNERS))
    assert ok and "equal to the logs' own" in lines[0]
    bad = make_run(tmp_path / "x", report_offset=-1.0)
    with pytest.raises(sb.BudgetError):
        sb.table(bad, list(sb.CORNERS))


def test_a_missing_figure_fails(tmp_path, capsys):
    run = make_run(tmp_path, leaf=False)
    assert sb.main([run]) == 1
    out = capsys.readouterr().out
    assert "not measured" in out
    with pytest.raises(sb.BudgetError):
        sb.budget(sb.corner_parts(run, "tt"))


def test_a_missing_sample_or_a_garbled_figure_fails(tmp_path):
    run = make_run(tmp_path)
    os.remove(os.path.join(run, "spec", "detector", "ss_sample_7", "command.log"))
    assert sb.main([run]) == 1
    run2 = make_run(tmp_path / "g")
    _write(os.path.join(run2, "spec", "line", "ff", "command.log"),
           "coarse_step_mean_ps = nan\ncoarse_step_min_ps = 1\ncoarse_step_max_ps = 2\n")
    assert sb.main([run2]) == 1
    assert sb.main([make_run(tmp_path / "ok")]) == 0
