#!/usr/bin/env python3
"""Plots for the datasheet, from the CSV tables that the benches leave in their run folders.

  doc/tuning_curve.png   line delay against code at 800 MHz, typical corner (line bench)
  doc/lock_transient.png far-leaf skew per reference cycle after the preset (loop bench, typical)

Run after `make line-tt` and `make loop-tt` (signoff sim, typical corner); both figures come
from schematic runs (transistors with estimated wire loads). Each PNG names its run.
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


def tuning():
    run = os.path.join(SIM, "deskew.sim.line", "spec", "line", "tt")
    coarse = table(os.path.join(run, "coarse800.csv"))
    fine = table(os.path.join(run, "fine800.csv"))
    fig, (a, b) = plt.subplots(1, 2, figsize=(8, 3.2))
    a.plot([r[0] for r in coarse], [r[1] / 1000 for r in coarse], ".-", ms=3)
    a.set_xlabel("coarse code (fine 0)")
    a.set_ylabel("rx_out to far leaf (ns)")
    a.grid(alpha=0.3)
    b.plot([r[0] for r in fine], [r[1] - fine[0][1] for r in fine], ".-", ms=3, color="C1")
    b.set_xlabel("fine code (coarse 20)")
    b.set_ylabel("added delay (ps)")
    b.grid(alpha=0.3)
    fig.suptitle("Delay line at 800 MHz, tt 1.80 V 27 C: schematic, line bench "
                 "(signoff sim signoff/deskew.toml line --corner tt)", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "tuning_curve.png"), dpi=90)


def lock():
    run = os.path.join(SIM, "deskew.sim.loop", "spec", "loop", "tt")
    rows = table(os.path.join(run, "skew.csv"))
    fig, ax = plt.subplots(figsize=(6, 3.2))
    ax.plot([r[0] for r in rows], [r[1] for r in rows], ".-", ms=3)
    ax.axhline(0, color="k", lw=0.5)
    ax.set_xlabel("reference cycles after the preset reaches code_reg")
    ax.set_ylabel("skew rx_out to far leaf (ps)")
    ax.grid(alpha=0.3)
    ax.set_title("Closed loop on transistors with the RTL, 800 MHz, tt, K = 1: schematic,\n"
                 "loop bench (signoff sim signoff/deskew.toml loop --corner tt)", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "lock_transient.png"), dpi=90)


if __name__ == "__main__":
    which = sys.argv[1:] or ["tuning", "lock"]
    if "tuning" in which:
        tuning()
    if "lock" in which:
        lock()
