"""doc/rows.py, the datasheet's table of rows from a sign-off run's folder (a small run folder
written for the test: tests/cases/rows)."""
import json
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


# The CPU table: a run folder with command.log files (tests/cases/rows: config.toml, design.md).
CONFIG = os.path.join(CASE, "config.toml")
DESIGN = os.path.join(CASE, "design.md")


def _log(d, rel, text):
    p = os.path.join(d, rel, "command.log")
    os.makedirs(os.path.dirname(p), exist_ok=True)
    with open(p, "w") as fh:
        fh.write(text)


def _cpu_run(tmp_path):
    d = _run(tmp_path)
    # the last cpu_s line counts; a commented one and another figure's name do not
    _log(d, "spec/line/tt", "x = 1\ncpu_s = 5\n# cpu_s = 1.5\nsettle_cpu_s = 9\ncpu_s = 100.0\n")
    _log(d, "spec/line/ss", "cpu_s = 200.5\n")
    _log(d, "spec/line/ff", "line_range = 3\n")                 # no cpu_s: not run
    for k, v in ((1, 10), (2, 20), (3, 31)):                     # samples added up
        _log(d, f"spec/detector/tt_sample_{k}", f"cpu_s = {v}\n")
    _log(d, "spec/detector/ss_sample_1", "cpu_s = 112\n")
    _log(d, "spec/logic/tt", "cpu_s = 29\n")
    _log(d, "faults/lock_flags_without_reset/run/spec/logic/tt", "cpu_s = 16\n")
    return d


def test_cpu_known_answer(tmp_path):
    t = rows.cpu_table("a run, 9 minutes wall", _cpu_run(tmp_path), CONFIG, DESIGN)
    assert "a run, 9 minutes wall" in t
    # line: budget 3 CPU-min a corner, 200.5 s over it (bold); ff printed no cpu_s
    assert _line(t, "line") == ["line", "3", "100", "**200**", "not run", "5.0"]
    # detector: 3 of the limits' 30 samples at tt, 61 s over its minute; at ss one sample of
    # 112 s within its 2 minutes
    assert _line(t, "detector") == ["detector", "1 (ss 2)", "**61** (3 of 30 samples)",
                                    "112 (1 of 30 samples)", "not run", "2.9"]
    # ripple's rows hold at tt and ss only; nothing ran
    assert _line(t, "ripple") == ["ripple", "–", "not run", "not run", "–", "–"]
    assert _line(t, "logic") == ["logic", "15 in all (logic, flow)", "29 (no corner)", "–", "–",
                                 "0.5"]
    assert _line(t, "fault lock_flags_without_reset (bench logic)")[2:] == [
        "16 (no corner)", "–", "–", "0.3"]
    # a fault not in the folder: its row's bench and corner, not run
    assert _line(t, "fault fine_units_at_least_plate (bench model)")[2:] == [
        "–", "not run", "–", "–"]
    assert _line(t, "faults, in all")[-1] == "0.3"
    # 100 + 200.5 + 61 + 112 + 29 + 16 = 518.5 s, 8.6 CPU-minutes
    assert _line(t, "**in all**")[-1] == "8.6"
    assert "Total 8.6 CPU-minutes" in t


@pytest.mark.parametrize("bad", ["cpu_s = abc\n", "cpu_s = 12 s\n", "cpu_s = nan\n", "cpu_s =\n",
                                 "cpu_s = -3\n", "cpu_s = 4\ncpu_s = inf\n"])
def test_cpu_garbled_line_fails(tmp_path, bad):
    d = _cpu_run(tmp_path)
    _log(d, "spec/line/ff", bad)
    with pytest.raises(rows.RowsError):
        rows.cpu_table("a run", d, CONFIG, DESIGN)


def test_cpu_missing_folder_fails(tmp_path):
    with pytest.raises(rows.RowsError):
        rows.cpu_table("a run", str(tmp_path / "none"), CONFIG, DESIGN)
    (tmp_path / "empty").mkdir()
    with pytest.raises(rows.RowsError):
        rows.cpu_table("a run", str(tmp_path / "empty"), CONFIG, DESIGN)


def test_budgets_of_the_design_document():
    """The project's design document holds a budget for every bench it names, and the whole
    run's."""
    b, whole = rows.budgets()
    assert {"line", "loop", "model", "detector", "carry", "logic", "flow", "faults"} <= set(b)
    assert b["model"]["minutes"] < b["model"]["ss"] and whole[0] > whole[2] > 0


def _sheet(tmp_path):
    p = tmp_path / "datasheet.md"
    shutil.copy(os.path.join(CASE, "datasheet.md"), p)
    return str(p)


def test_datasheet_blocks_filled_rest_kept(tmp_path):
    d, sheet = _cpu_run(tmp_path), _sheet(tmp_path)
    before = open(sheet).read()
    rows.fill_datasheet("a run", d, sheet, CONFIG, DESIGN)
    after = open(sheet).read()
    assert "old rows" not in after and "old cpu" not in after
    assert "| line_range |" in after.split(rows.ROWS_END)[0].split(rows.ROWS_BEGIN)[1]
    assert "| line | 3 |" in after.split(rows.CPU_END)[0].split(rows.CPU_BEGIN)[1]
    def outside(s):          # the text before, between and after the two blocks
        head, rest = s.split(rows.ROWS_BEGIN)
        mid, rest = rest.split(rows.ROWS_END)[1].split(rows.CPU_BEGIN)
        return head, mid, rest.split(rows.CPU_END)[1]
    assert outside(after) == outside(before)
    rows.fill_datasheet("a run", d, sheet, CONFIG, DESIGN)        # again: the same text
    assert open(sheet).read() == after


@pytest.mark.parametrize("drop", [rows.ROWS_END, rows.CPU_BEGIN])
def test_datasheet_without_a_marker_fails_unwritten(tmp_path, drop):
    d, sheet = _cpu_run(tmp_path), _sheet(tmp_path)
    text = open(sheet).read().replace(drop + "\n", "")
    open(sheet, "w").write(text)
    with pytest.raises(rows.RowsError):
        rows.fill_datasheet("a run", d, sheet, CONFIG, DESIGN)
    assert open(sheet).read() == text


def test_datasheet_missing_run_fails_unwritten(tmp_path):
    sheet = _sheet(tmp_path)
    before = open(sheet).read()
    with pytest.raises((rows.RowsError, OSError)):
        rows.fill_datasheet("a run", str(tmp_path / "none"), sheet, CONFIG, DESIGN)
    assert open(sheet).read() == before
    assert rows.main(["--datasheet", "a run", str(tmp_path / "none")]) == 1


def test_stretch_row_status_from_the_notes(tmp_path):
    d = _run(tmp_path, "row,where,value,unit,netlist\nrandom_jitter,tt,0.37,ps,schematic\n")
    rep = os.path.join(d, "report.json")
    data = json.load(open(rep))
    data["checks"]["spec"]["notes"] = ["stretch row random_jitter, met on the schematic: 0.37 ps"]
    json.dump(data, open(rep, "w"))
    assert _line(rows.table("a run", d), "random_jitter (stretch)")[7] == "stretch, met"
