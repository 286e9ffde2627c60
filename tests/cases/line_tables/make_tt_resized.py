#!/usr/bin/env python3
"""Generator of tt_resized.json (this folder): the typed-in tt table of the resized fine line, from
one run of the line bench at tt.

  python3 tests/cases/line_tables/make_tt_resized.py RUN_DIR COMMIT

RUN_DIR is the line bench's run folder at tt (`signoff sim signoff/deskew.toml line --corner tt`
puts it at build/signoff/deskew.sim.line/spec/line/tt), COMMIT the commit the tree was on. The
tables are the run's own table800.json (the model's table document that the bench wrote and its
calibration on the model read), number for number; this script checks them against the run's
fine800.csv and coarse800.csv and its printed figures (command.log), and writes them with a
source that names the run and says how each number was obtained. The bench's one-line source and
its hyst_ps (0: not measured) are left out, as in the other tables here.
"""
import csv
import json
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import line as line_bench  # noqa: E402  (the bench's plan: which edge measured which code)
import measure  # noqa: E402
from model import line  # noqa: E402

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "tt_resized.json")


def rows(path):
    with open(path) as fh:
        return list(csv.DictReader(fh))


def main(run, commit):
    with open(os.path.join(run, "table800.json")) as fh:
        bench_doc = json.load(fh)
    with open(os.path.join(run, "command.log")) as fh:
        log = fh.read()
    need = ("fine_step_ps", "fine_dnl_lsb", "fine_boundary_dnl", "fine_fit_miss_ps", "fine_lsb0_ps",
            "fine_half_ps", "fine_quarter_ps", "fine_half_lsb", "fine_quarter_lsb",
            "fine_bit5_tree_ps", "coarse_step_mean_ps", "d_min_ns", "cpu_line_s")
    if "line bench failed" in log:
        sys.exit(f"{run}: not a finished line bench run")
    fig = measure.parse_figures(log, need)     # fails on a figure the run did not print
    if bench_doc["corner"] != "tt" or bench_doc["freq_mhz"] != 800 or len(bench_doc["tables"]) != 1:
        sys.exit(f"{run}: table800.json is not one 800 MHz entry at tt")
    ent = bench_doc["tables"][0]
    fine = rows(os.path.join(run, "fine800.csv"))
    coarse = rows(os.path.join(run, "coarse800.csv"))

    # the document's numbers against the run's CSVs (both from the same Table; the document rounds
    # to 0.001 ps, the CSVs to 6 significant figures: 0.01 ps above 1000 ps)
    d2 = [float(r["d2_ps"]) for r in fine]
    meas = {int(r["fine_code"]): float(r["measured_ps"]) for r in fine
            if not math.isnan(float(r["measured_ps"]))}
    assert all(abs(a - (b - d2[0])) < 0.002 for a, b in zip(ent["fine_ps"], d2))
    assert all(abs(a - float(r["d_ps"])) < 0.006 for a, r in zip(ent["coarse_ps"], coarse))
    tree_codes = [int(r["coarse_code"]) for r in coarse if r["tree_measured"] == "1"]

    # which edge measured which fine code (the bench's plan), and the fit's misses there
    at = {}
    for e in line_bench.plan():
        if round(e.period * 800e6, 9) == 1 and e.role in ("table", "bit5") and e.sub == 0:
            at.setdefault(e.f, e.c)
    assert sorted(at) == sorted(meas), (sorted(at), sorted(meas))
    on_fit = [f for f in sorted(meas) if abs(d2[f] - meas[f]) < 0.002]
    off_fit = [f for f in sorted(meas) if f not in on_fit]
    filled = 64 - len(meas)
    lsb0 = fig["fine_lsb0_ps"]

    def codes(fs):
        return " ".join(str(f) for f in fs)

    src = (
        "line bench, development run `signoff sim signoff/deskew.toml line --corner tt` (not a "
        "sign-off) on the tree of commit "
        f"{commit} (the fine line resized; circuits, benches and model as committed), schematic "
        "with estimated wire loads, tt corner, 1.80 V, 800 MHz, with code_reg's "
        "loads on the line (its input stage on the 64 taps and the four fine-node clocks, its "
        "bank-gate drivers on the fine banks); one transient of 20 edges, one period a code. That "
        f"run printed fine_step_ps {fig['fine_step_ps']:.4f}, coarse_step_mean_ps "
        f"{fig['coarse_step_mean_ps']:.4f}, d_min_ns {fig['d_min_ns']:.4f}, fine_dnl_lsb "
        f"{fig['fine_dnl_lsb']:.4f}, fine_boundary_dnl {fig['fine_boundary_dnl']:.4f}. The numbers "
        "are that run's table800.json (the table its own calibration on the model read), copied "
        "by make_tt_resized.py in this folder, which wrote this file; rounded to 0.001 ps. "
        "coarse_ps[c]: rx_out to the far leaf at coarse c, fine 0, = D1(c) + D2(0). D1(c) is tap "
        "c (measured on every 800 MHz edge: tap 0 with another tap selected, plus each coarse "
        "step's mean over the edges that select no tap near it, plus the extra of the step into "
        "the selected tap) plus the tree path from tap c, measured at coarse "
        f"{codes(tree_codes)} (63 from the 600 MHz edge, the others at 800 MHz; fine bit 5's "
        f"pick-up at the tree output, {fig['fine_bit5_tree_ps']:.3f} ps, taken out) and linear in "
        f"c between them at the other {64 - len(tree_codes)} codes. fine_ps[f]: D2(f) - D2(0), "
        "D2 the fine line, spine and far leaf (tree output to far leaf, bit 5's pick-up added "
        "where bit 5 is set), measured at fine " + ", ".join(f"{f} (coarse {at[f]})" for f in
        sorted(at)) + "; every code from the bench's fine fit: the measured delay of the upper "
        "bits (code 0, 16, 32 or 48) plus node 4's bits 0-3 from their weights measured at code "
        "0 with a term for each pair of bits set, scaled per upper-bit group so that code g + 15 "
        f"lands on its measurement. The fit lands on the measured codes {codes(on_fit)}"
        + (", and misses the measured code " + ", ".join(
            f"{f} by {d2[f] - meas[f]:+.2f} ps" for f in off_fit)
           + " (its check; the table holds the fit's value there)" if off_fit else "")
        + f"; the {filled} codes never measured are filled by it. sub_ps: the half- and "
        "quarter-unit "
        "calibration banks' weights measured at fine code 0, coarse 0 (each bank alone on, "
        f"against the edge one or two periods before at the same code with neither on): "
        f"{ent['sub_ps'][0]:.3f} and {ent['sub_ps'][1]:.3f} ps (printed fine_half_ps "
        f"{fig['fine_half_ps']:.4f}, fine_quarter_ps {fig['fine_quarter_ps']:.4f}), "
        f"{fig['fine_half_lsb']:.3f} and {fig['fine_quarter_lsb']:.3f} of fb0's weight there "
        f"({lsb0:.3f} ps). offset_ps 0: no detector offset measured in that run (no hysteresis "
        "either). The run's 600 MHz edges enter only as the tree path at coarse 63; one supply."
    )
    doc = {"source": src, "corner": "tt", "freq_mhz": 800, "offset_ps": 0.0,
           "tables": [{"vdd": ent["vdd"], "coarse_ps": ent["coarse_ps"], "fine_ps": ent["fine_ps"],
                       "sub_ps": ent["sub_ps"]}]}
    line.LineTable(doc, "tt_resized")     # the model's loader takes it
    with open(OUT, "w") as fh:
        json.dump(doc, fh, indent=1)
        fh.write("\n")
    print(f"wrote {OUT}")
    print(src)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
