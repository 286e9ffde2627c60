#!/usr/bin/env python3
"""Plots for the datasheet, from the CSV tables that the benches leave in their run folders.

  doc/tuning_curve.png   line delay against code at 800 MHz, typical corner (line bench)
  doc/lock_transient.png far-leaf skew per reference cycle after the preset: the loop bench's settling
                         run and its transistor run (typical)

Usage: python3 doc/plots/plots.py [RUN [tuning|lock]]   where RUN is a sign-off output folder holding
spec/line/tt and spec/loop/tt (default: build/signoff/deskew, left by `signoff run`; the folders
that `make line-tt` and `make loop-tt` leave serve too: build/signoff/deskew.sim.line and
build/signoff/deskew.sim.loop). Both figures come from schematic runs (transistors with junction
areas and estimated wire loads). Each PNG names its run.
"""
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
SIM = os.path.join(ROOT, "build", "signoff")


def table(path):
    if not os.path.exists(path):
        sys.exit(f"plots: missing {path}: run the bench first")
    with open(path) as fh:
        rows = list(csv.reader(fh))
    return [[float(x) for x in r] for r in rows[1:]]


def find(run, bench):
    for base in (run, f"{run}.sim.{bench}"):
        path = os.path.join(base, "spec", bench, "tt")
        if os.path.isdir(path):
            return path
    sys.exit(f"plots: no typical-corner run of bench {bench} under {run}")


def tuning(run):
    run = find(run, "line")
    coarse = table(os.path.join(run, "coarse800.csv"))
    fine = table(os.path.join(run, "fine800.csv"))
    fig, (a, b) = plt.subplots(1, 2, figsize=(8, 3.2))
    a.plot([r[0] for r in coarse], [r[1] / 1000 for r in coarse], "-", lw=1)
    meas = [r for r in coarse if r[2] == 1]
    a.plot([r[0] for r in meas], [r[1] / 1000 for r in meas], "o", ms=3, label="tree path measured")
    a.set_xlabel("coarse code (fine 0)")
    a.set_ylabel("rx_out to far leaf (ns)")
    a.grid(alpha=0.3)
    a.legend(fontsize=7)
    b.plot([r[0] for r in fine], [r[1] - fine[0][1] for r in fine], "-", lw=1, color="C1",
           label="fit (the model's table)")
    meas = [r for r in fine if r[2] == r[2]]
    b.plot([r[0] for r in meas], [r[2] - fine[0][1] for r in meas], "o", ms=3, color="C3",
           label="measured codes")
    b.set_xlabel("fine code (D2: fine line, spine, far leaf)")
    b.set_ylabel("added delay (ps)")
    b.grid(alpha=0.3)
    b.legend(fontsize=7)
    fig.suptitle("Delay line at 800 MHz, tt 1.80 V 27 C: schematic, line bench "
                 "(signoff, deskew.toml, bench line, corner tt)", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "tuning_curve.png"), dpi=90)


def lock(run):
    run = find(run, "loop")
    settle = table(os.path.join(run, "settle_skew.csv"))
    tr = table(os.path.join(run, "trun_skew.csv"))
    fig, ax = plt.subplots(figsize=(6.4, 3.4))
    ax.plot([r[0] for r in settle], [r[1] for r in settle], ".-", ms=2, lw=0.8,
            label="settling run: behavioural line, divider on transistors")
    ax.plot([r[0] for r in tr], [r[1] for r in tr], "x", ms=3, color="C3",
            label="transistor run: the whole core")
    ax.axhline(0, color="k", lw=0.5)
    ax.set_xlabel("reference cycles after the preset's first far-leaf edge")
    ax.set_ylabel("skew rx_out to far leaf (ps)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    ax.set_title("Loop from the preset two fine steps short, 800 MHz, tt, K = 1, RTL in the run:\n"
                 "schematic, loop bench (signoff, deskew.toml, bench loop, corner tt)", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "lock_transient.png"), dpi=90)


if __name__ == "__main__":
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(SIM, "deskew")
    which = sys.argv[2:] or ["tuning", "lock"]
    if "tuning" in which:
        tuning(run)
    if "lock" in which:
        lock(run)
