"""Steps at the coarse boundaries after calibration: rows carry_step_min and carry_step_max.

The rows: after calibration, the step at every coarse boundary lies between 0 and 2 fine steps
(line bench, codes picked by the logic on the model).

A tracking step s (one fine code, s = +1 or -1) that leaves the fine range is applied by
rtl/dll_carry.sv as one update, with fc = F_cal (values below 2 act as 2) and 6-bit codes:
  carry   f + s > 63 at coarse c < 63:  (c, f) -> (c + 1, (f + s - fc) mod 64)
  borrow  f + s < 0  at coarse c > 0:   (c, f) -> (c - 1, (f + s + fc) mod 64)
so a carry goes from (c, 63) to (c + 1, 64 - F_cal) and a borrow from (c + 1, 0) to
(c, F_cal - 1), for each of the 63 boundaries c -> c + 1. The step is the change of the line's
delay D(c, f) = D1(c) + D2(f) across the update, taken in the direction of the move (a carry
should lengthen the line, a borrow shorten it: both are then positive, one fine step if the
line were uniform and F_cal exact), in fine steps of the LSB given (the line bench uses the
line's mean step over codes 0..63, (D2(63) - D2(0)) / 63).
"""
import os
import re
import subprocess
import sys

import numpy as np

import measure
import spicerun

NCODE = 64
ROOT = spicerun.ROOT


def track_step(c, f, s, fcal):
    """Codes after a tracking step s (-2..+2) from (c, f), as rtl/dll_carry.sv applies it with
    F_cal fcal: a fine move, a carry, a borrow, or the fine code held at an end of the range."""
    if not (0 <= c < NCODE and 0 <= f < NCODE and -2 <= s <= 2 and 0 <= fcal < NCODE):
        raise ValueError(f"codes ({c}, {f}), step {s} or F_cal {fcal} out of range")
    fc = max(fcal, 2)
    total = f + s
    if total > NCODE - 1:
        return (c + 1, (total - fc) % NCODE) if c != NCODE - 1 else (c, NCODE - 1)
    if total < 0:
        return (c - 1, (total + fc) % NCODE) if c != 0 else (c, 0)
    return c, total


def boundary_steps(d1, d2, fcal):
    """(carry, borrow): for each boundary c -> c + 1 (c = 0..62) the step of the carry from
    (c, 63) and of the borrow from (c + 1, 0), in the units of d1 and d2, positive in the
    direction of the move. d1: the coarse path at the 64 coarse codes; d2: the fine delay at
    the 64 fine codes."""
    d1 = np.asarray(d1, dtype=float)
    d2 = np.asarray(d2, dtype=float)
    if d1.shape != (NCODE,) or d2.shape != (NCODE,):
        raise ValueError(f"tables of {d1.size} coarse and {d2.size} fine codes, not {NCODE} each")
    if not (np.all(np.isfinite(d1)) and np.all(np.isfinite(d2))):
        raise ValueError("a table holds a value that is not finite")

    def delay(code):
        return d1[code[0]] + d2[code[1]]

    carry, borrow = np.zeros(NCODE - 1), np.zeros(NCODE - 1)
    for c in range(NCODE - 1):
        up = track_step(c, NCODE - 1, 1, fcal)
        dn = track_step(c + 1, 0, -1, fcal)
        if up[0] != c + 1 or dn[0] != c:
            raise ValueError(f"boundary {c} -> {c + 1}: the step did not cross it")
        carry[c] = delay(up) - delay((c, NCODE - 1))
        borrow[c] = delay((c + 1, 0)) - delay(dn)
    return carry, borrow


def boundary_extremes(d1, d2, fcals, lsb):
    """Smallest and largest step, in fine steps of `lsb`, over the 63 boundaries, carries and
    borrows, and every F_cal in `fcals`: ((min, where), (max, where)), where = (kind, c, F_cal)
    names the move from coarse c to c + 1 ('carry') or from c + 1 to c ('borrow')."""
    if not lsb > 0:
        raise ValueError(f"LSB {lsb} is not positive")
    found = sorted(set(int(x) for x in fcals))
    if not found:
        raise ValueError("no F_cal to take the steps with")
    rows = []
    for fc in found:
        carry, borrow = boundary_steps(d1, d2, fc)
        rows += [(float(v) / lsb, ("carry", c, fc)) for c, v in enumerate(carry)]
        rows += [(float(v) / lsb, ("borrow", c, fc)) for c, v in enumerate(borrow)]
    lo = min(rows, key=lambda r: r[0])
    hi = max(rows, key=lambda r: r[0])
    return lo, hi


def calibration_phases(table_path, out_dir, timeout_s=600):
    """The RTL's calibration on the model (model/run.py, case cal_phases: cocotb, Icarus) on a
    table document: [{'offset_ps', 'fcal', 'trim_fail', 'c0', 'c1', 'ftrue'}, ...] one per
    phase ('c0', 'c1' and 'ftrue' None where the case printed none), and the CPU seconds of the
    model run. Fails when the case could not run, printed a garbled figure, or the logic made an
    update of a wrong kind."""
    cmd = [sys.executable, os.path.join(ROOT, "model", "run.py"), "--table", table_path,
           "--case", "cal_phases", "--out", out_dir]
    before = spicerun.cpu_children()
    proc = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout_s)
    cpu = spicerun.cpu_children() - before
    with open(os.path.join(os.path.dirname(out_dir), "cal_phases.log"), "w") as fh:
        fh.write(proc.stdout + "\n" + proc.stderr)
    if proc.returncode != 0:
        raise spicerun.BenchError("model case cal_phases failed (exit "
                                  f"{proc.returncode}): " + (proc.stderr or proc.stdout)[-1500:])
    return phases_from_log(proc.stdout), cpu


def phases_from_log(text):
    """The per-phase results of case cal_phases from its printed figures (calibration_phases)."""
    head = measure.parse_figures(text, ["cal_phases", "kind_violations"])
    if head["kind_violations"] != 0:
        raise measure.MeasureError(f"cal_phases: {head['kind_violations']:.0f} updates of a wrong "
                                   "kind")
    n = int(head["cal_phases"])
    if n < 1 or n != head["cal_phases"]:
        raise measure.MeasureError(f"cal_phases = {head['cal_phases']}: not a count of runs")
    out = []
    for p in range(n):
        need = [f"cal_{k}_p{p}" for k in ("offset_ps", "fcal", "trim_fail")]
        got = measure.parse_figures(text, need)
        row = {"offset_ps": got[need[0]], "fcal": int(got[need[1]]),
               "trim_fail": int(got[need[2]])}
        for k in ("c0", "c1", "ftrue"):
            name = f"cal_{k}_p{p}"
            has = re.search(rf"^{name}\s*=", text, re.MULTILINE)
            row[k] = measure.parse_figures(text, [name])[name] if has else None
        out.append(row)
    return out
