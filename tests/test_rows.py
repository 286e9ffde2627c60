"""doc/rows.py, the datasheet's table of rows from a sign-off run's folder (a small run folder
written for the test: tests/cases/rows)."""
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import rows  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "rows")


def _run(tmp_path, values=None):
    d = tmp_path / "run"
    (d / "spec").mkdir(parents=True)
    shutil.copy(os.path.join(CASE, "report.json"), d / "report.json")
    text = open(os.path.join(CASE, "values.csv")).read() if values is None else values
    (d / "spec" / "values.csv").write_text(text)
    return str(d)


def _line(table, name):
    hits = [ln for ln in table.splitlines() if ln.startswith(f"| {name} ")]
    assert len(hits) == 1
    return [c.strip() for c in hits[0].strip("|").split("|")]


def test_values_by_corner_worst_first(tmp_path):
    t = rows.table("a run", _run(tmp_path))
    # line_range (min 2.1): of 4.2 and 4.1 at tt the worst is the smaller; ff not run
    assert _line(t, "line_range")[2:5] == ["4.1", "5.5", "not run"]
    # static_skew (-40..40): each corner's own value, signs kept
    assert _line(t, "static_skew")[2:5] == ["-3", "5", "-6"]
    # detector_offset (-15..15): of -8.5 and 9.25 the one nearer its limit
    assert _line(t, "detector_offset")[3] == "9.25"
    # a row at one corner shows a dash at the others; logic runs once
    assert _line(t, "power")[2:5] == ["not run", "–", "–"]
    assert _line(t, "logic_bench")[2] == "1 (no corner)" and _line(t, "logic_bench")[7] == "fail"
    assert _line(t, "ripple_jitter_slow (stretch)")[2:5] == ["–", "not run", "–"]


def test_worst_in_both_orders():
    row = {"min": -15, "max": 15}
    assert rows.worst([-8.5, 9.25], row) == 9.25
    assert rows.worst([9.25, -8.5], row) == 9.25
    assert rows.worst([3.0, 2.0], {"min": 2.1}) == 2.0
    assert rows.worst([2.0, 3.0], {"max": 2.5}) == 3.0


@pytest.mark.parametrize("bad", ["line_range,tt,four,ns,schematic\n",
                                 "no_such_row,tt,1.0,ns,schematic\n",
                                 "line_range,tt,nan,ns,schematic\n"])
def test_garbled_or_unknown_fails(tmp_path, bad):
    with pytest.raises(rows.RowsError):
        rows.table("a run", _run(tmp_path, "row,where,value,unit,netlist\n" + bad))


def test_missing_run_fails(tmp_path):
    assert rows.main(["a run", str(tmp_path / "none")]) == 1
