#!/usr/bin/env python3
"""Static skew budget of the far leaves, from a sign-off run's own figures (design document,
Budgets, static skew; *Design and Characterization of CMOS High-Resolution Time-to-Digital
Converters*, M. Mota, section 6.3: detector offset, input-path mismatch, end-cell imbalance).

Parts, each at each corner, and where the run measures them:
  detector offset   pd's own share of the turn, pd_share_ps, bench detector (pd and both
                    feeders, 30 fixed-seed mismatch samples a corner): the mean is systematic,
                    with its sign; 3 sigma (sample standard deviation, as row detector_offset
                    takes it) is random
  input-path        the feeders' difference (fb_pd - leaf3) - (ref_pd - rx_out), feeder_diff_ps,
  mismatch          the same samples, with the skew's sign (a slower feedback feeder holds the
                    leaf early: -feeder_diff_ps): mean systematic with its sign, 3 sigma random.
                    The two parts sum to the row's offset_ps sample by sample; the row's own mean +- 3
                    sigma is printed beside the root-sum-square of the two.
  end-cell          the coarse line's end cells (cell 0 driven by rx_out, tap63 by its dummy
  imbalance         cell): the largest departure of one coarse step from the mean step, bench
                    line (coarse_step_min_ps, coarse_step_max_ps, coarse_step_mean_ps);
                    systematic with no sign the loop can tell (the fine code nulls it at the
                    leaf, so it is carried as a magnitude)
  leaf-to-leaf      the spread of the four leaves' edges (leaf_skew_pp_ps, bench loop); no bench
  spine skew        prints it yet: the budget fails until one does (the figure is never zero)
Sums, per corner (all in ps, positive: the leaf late):
  systematic        the signed parts added with their signs, then the unsigned ones as
                    magnitudes: |detector mean + input mean| + end cells + leaf-to-leaf
  random (RSS)      root-sum-square of the random parts' 3 sigma
  budget            systematic + random (RSS): the datasheet's figure
  worst case        every part's magnitude added linearly, the 3 sigma ones too
The loop bench's static skew (skew_ps, where the decision flips on transistors, nominal) is
printed beside, not summed.

Input: the run folder of `signoff run` (report.json and spec/BENCH/CORNER/command.log; the
detector's samples in spec/detector/CORNER_sample_N/command.log). A figure that a log does not
print, prints twice with two values, or prints as a non-number fails the command, as does a
detector row figure that differs from the report's (logs of another run).

  python3 model/skew_budget.py RUN_DIR [--corners tt,ss,ff]
prints the table per corner and exits 1 when a part is missing (its row reads "not measured").
"""
import argparse
import glob
import json
import math
import os
import re
import statistics
import sys

CORNERS = ("tt", "ss", "ff")
SAMPLES = 30                 # row detector_offset's samples a corner
REPORT_TOL = 1e-6            # ps: the row's figure recomputed from the logs against the report's


class BudgetError(RuntimeError):
    pass


# ---- figures from the logs -------------------------------------------------------------------

def read_figures(path, names):
    """The figures `names` of one bench log (`name = value` lines, '#' lines are comments)."""
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as exc:
        raise BudgetError(f"no log {path}: {exc}") from exc
    got = {}
    for ln in text.splitlines():
        m = re.match(r"^([A-Za-z_][A-Za-z0-9_]*) = (.*)$", ln.strip())
        if not m or m.group(1) not in names:
            continue
        try:
            v = float(m.group(2))
        except ValueError as exc:
            raise BudgetError(f"{path}: {m.group(1)} = {m.group(2)!r} is not a number") from exc
        if not math.isfinite(v):
            raise BudgetError(f"{path}: {m.group(1)} is not finite")
        if m.group(1) in got and got[m.group(1)] != v:
            raise BudgetError(f"{path}: {m.group(1)} printed twice, {got[m.group(1)]} and {v}")
        got[m.group(1)] = v
    missing = [n for n in names if n not in got]
    if missing:
        raise BudgetError(f"{path}: no figure {', '.join(missing)}")
    return got


def mean_3sigma(values):
    """(mean, 3 sigma) with the sample standard deviation (n - 1), as row detector_offset."""
    if len(values) < 2:
        raise BudgetError("fewer than two samples")
    return statistics.fmean(values), 3 * statistics.stdev(values)


def detector_parts(run_dir, corner, samples=SAMPLES):
    """Detector offset and input-path mismatch at a corner from its mismatch samples: dict of
    (mean, 3 sigma) for "pd", "feed" and "offset" (the row's figure, pd + feed)."""
    logs = sorted(glob.glob(os.path.join(run_dir, "spec", "detector", f"{corner}_sample_*",
                                         "command.log")))
    if len(logs) != samples:
        raise BudgetError(f"{len(logs)} detector samples at {corner}, {samples} expected")
    rows = [read_figures(p, ["offset_ps", "feeder_diff_ps", "pd_share_ps"]) for p in logs]
    for p, r in zip(logs, rows):
        if abs(r["pd_share_ps"] - r["feeder_diff_ps"] - r["offset_ps"]) > 0.0015:
            raise BudgetError(f"{p}: pd_share_ps - feeder_diff_ps is not offset_ps")
    # a feeder difference d (the feedback feeder slower) holds the leaf d early: -d in the skew
    return {"pd": mean_3sigma([r["pd_share_ps"] for r in rows]),
            "feed": mean_3sigma([-r["feeder_diff_ps"] for r in rows]),
            "offset": mean_3sigma([r["offset_ps"] for r in rows])}


def end_cells(run_dir, corner):
    """The largest departure of one coarse step from the mean step (ps), bench line."""
    f = read_figures(os.path.join(run_dir, "spec", "line", corner, "command.log"),
                     ["coarse_step_mean_ps", "coarse_step_min_ps", "coarse_step_max_ps"])
    return max(f["coarse_step_max_ps"] - f["coarse_step_mean_ps"],
               f["coarse_step_mean_ps"] - f["coarse_step_min_ps"])


def leaf_to_leaf(run_dir, corner):
    """The spread of the four leaves' edges (ps), bench loop's leaf_skew_pp_ps."""
    return read_figures(os.path.join(run_dir, "spec", "loop", corner, "command.log"),
                        ["leaf_skew_pp_ps"])["leaf_skew_pp_ps"]


def loop_skew(run_dir, corner):
    return read_figures(os.path.join(run_dir, "spec", "loop", corner, "command.log"),
                        ["skew_ps"])["skew_ps"]


def check_report(run_dir, offsets):
    """Row detector_offset as the report holds it (its worst value over the corners) against
    the logs' own: the logs must be this report's run. offsets: {corner: (mean, 3 sigma)}."""
    try:
        with open(os.path.join(run_dir, "report.json")) as fh:
            rep = json.load(fh)
    except (OSError, json.JSONDecodeError) as exc:
        raise BudgetError(f"no readable report.json in {run_dir}: {exc}") from exc
    fig = rep.get("figures", {}).get("spec.detector_offset")
    if not isinstance(fig, (int, float)):
        raise BudgetError("report.json holds no figure for row detector_offset")
    ends = [m + k * s for m, s in offsets.values() for k in (-1, 1)]
    worst = max(ends, key=abs)
    if abs(worst - fig) > REPORT_TOL:
        raise BudgetError(f"row detector_offset from the logs reads {worst:.6f} ps, the report "
                          f"{fig:.6f} ps: the logs are not this report's run")
    return rep


# ---- the sums ----------------------------------------------------------------------------------

def budget(parts):
    """The sums of one corner. parts: {"pd": (mean, 3s), "feed": (mean, 3s), "end": magnitude,
    "leaf": magnitude}; a part that is None is missing and fails. Returns a dict of the sums."""
    missing = [k for k in ("pd", "feed", "end", "leaf") if parts.get(k) is None]
    if missing:
        raise BudgetError(f"missing parts: {', '.join(missing)}")
    (pm, ps), (fm, fs) = parts["pd"], parts["feed"]
    signed = pm + fm
    unsigned = abs(parts["end"]) + abs(parts["leaf"])
    systematic = abs(signed) + unsigned
    rss = math.hypot(ps, fs)
    return {"signed": signed, "unsigned": unsigned, "systematic": systematic, "rss": rss,
            "budget": systematic + rss,
            "worst": abs(pm) + abs(fm) + ps + fs + unsigned}


def corner_parts(run_dir, corner):
    """Every part at a corner; a missing one is None with its reason in "why"."""
    out = {"why": {}}
    try:
        det = detector_parts(run_dir, corner)
        out.update(pd=det["pd"], feed=det["feed"], offset=det["offset"])
    except BudgetError as exc:
        out.update(pd=None, feed=None, offset=None)
        out["why"]["pd"] = out["why"]["feed"] = str(exc)
    for k, fn in (("end", end_cells), ("leaf", leaf_to_leaf), ("skew", loop_skew)):
        try:
            out[k] = fn(run_dir, corner)
        except BudgetError as exc:
            out[k] = None
            out["why"][k] = str(exc)
    return out


def table(run_dir, corners):
    """The table's lines and whether every part was there."""
    per = {c: corner_parts(run_dir, c) for c in corners}
    lines, ok = [], True
    offsets = {c: p["offset"] for c, p in per.items() if p["offset"] is not None}
    if len(offsets) == len(corners) and set(corners) == set(CORNERS):
        rep = check_report(run_dir, offsets)
        lines.append(f"# run {run_dir}: report verdict {rep.get('verdict')}; row detector_offset "
                     f"{rep['figures']['spec.detector_offset']:.3f} ps, equal to the logs' own")
    else:
        lines.append(f"# run {run_dir}: not every corner's detector samples read; report not "
                     "checked")
        ok = False

    def cell(v, fmt="{:+.2f}"):
        return "not measured" if v is None else fmt.format(v)

    def ms(v):
        return "not measured" if v is None else f"{v[0]:+.2f} / {v[1]:.2f}"

    lines.append("| part | kind | " + " | ".join(corners) + " |")
    lines.append("|---|---|" + "---|" * len(corners))
    lines.append("| detector offset (pd's share), mean / 3σ | systematic (sign) / random | " +
                 " | ".join(ms(per[c]["pd"]) for c in corners) + " |")
    lines.append("| input-path mismatch (feeders' difference), mean / 3σ | systematic (sign) / "
                 "random | " + " | ".join(ms(per[c]["feed"]) for c in corners) + " |")
    lines.append("| end-cell imbalance (largest coarse step from the mean) | systematic "
                 "(magnitude) | " + " | ".join(cell(per[c]["end"], "{:.2f}") for c in corners) + " |")
    lines.append("| leaf-to-leaf spine skew (four leaves' spread) | systematic (magnitude) | " +
                 " | ".join(cell(per[c]["leaf"], "{:.2f}") for c in corners) + " |")
    sums = {}
    for c in corners:
        try:
            sums[c] = budget(per[c])
        except BudgetError:
            sums[c] = None
            ok = False
    for key, name in (("signed", "signed parts added with their signs"),
                      ("systematic", "systematic: the signed sum's size + magnitudes"),
                      ("rss", "random: 3σ in root-sum-square"),
                      ("budget", "budget: systematic + random RSS"),
                      ("worst", "worst case: every part linear")):
        lines.append(f"| {name} | sum | " + " | ".join(
            "not measured" if sums[c] is None else f"{sums[c][key]:.2f}" for c in corners) + " |")
    lines.append("| row detector_offset's own mean / 3σ (pd + feeders per sample) | beside | " +
                 " | ".join(ms(per[c]["offset"]) for c in corners) + " |")
    lines.append("| loop bench's static skew (transistors, nominal) | beside | " +
                 " | ".join(cell(per[c]["skew"]) for c in corners) + " |")
    for c in corners:
        for k, why in per[c]["why"].items():
            lines.append(f"# {c}, {k}: {why}")
    return lines, ok


def main(argv=None):
    ap = argparse.ArgumentParser(description="static skew budget from a sign-off run")
    ap.add_argument("run_dir", help="the sign-off's run folder (report.json, spec/)")
    ap.add_argument("--corners", default=",".join(CORNERS))
    a = ap.parse_args(argv)
    corners = [c for c in a.corners.split(",") if c]
    try:
        lines, ok = table(a.run_dir, corners)
    except BudgetError as exc:
        print(f"skew budget failed: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if not ok:
        print("skew budget failed: a part is not measured (see the rows above)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
