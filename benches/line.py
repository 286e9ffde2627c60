#!/usr/bin/env python3
"""Bench `line`: the delay line on transistors with a continuous clock at 800 and 600 MHz.

Prints (figures judged by signoff), once for each frequency:
  range_ns          line range, coarse and fine together: D(63, 63) - D(0, 0)
  fine_span_coarse  fine range (coarse 20) over the largest of the 63 coarse steps
and, for the datasheet and the design review (R2, R4, R9):
  d_min_ns, coarse_step_{mean,min,max}_ps, coarse_spread_ps and coarse_spread_fine (the spread
  of the 63 coarse steps, in ps and in fine steps), fine_step_ps, fine_dnl_lsb, n_800, n_600,
  coarse_step_600_vs_800_ps.
Sweeps (one ngspice process each, side by side; largest time step T/200):
  c800a, c800b  coarse 0..31 and 32..63 at fine 0, 800 MHz, each code held 2 periods
  f800          fine codes FINE_CODES at coarse 20, 800 MHz, 3 periods each
  x600          600 MHz: (20, 0), (20, 63), (0, 0), (63, 0), (63, 63), 3 periods each
Every tap is probed in every sweep. The path through the tree is swept code by code at 800 MHz
only; at 600 MHz the coarse step of code c is the tap-to-tap step measured at 600 MHz plus the
tree path's change from c to c+1 measured at 800 MHz (the tree's gates see one edge at a time at
either frequency), and the bench prints how far the 600 MHz tap steps lie from the 800 MHz ones.
The fine sweep takes every bit's own step (0-1, 1-2, 3-4, 7-8, 15-16, 31-32) and steps near the
range's ends and middle; the fine DNL is the largest of those steps against the LSB.
"""
import sys

import numpy as np

import linebench as lb
import measure
import spicerun

COARSE_CYCLES = 2
FINE_CYCLES = 3
FINE_AT = 20      # coarse code of the fine sweeps
FINE_CODES = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 47, 48, 62, 63]
MARGIN = 0.3e-9   # N table: lock point at least this far inside the line's range (arch. section 6 margins)


def main():
    e = spicerun.env()
    vdd = e["vdd"]
    x600 = [({FINE_AT}, 0), ({FINE_AT}, 63), ({0}, 0), ({63}, 0), ({63}, 63)]
    sweeps = {
        "c800a": (800e6, [({c}, 0) for c in range(0, 32)], COARSE_CYCLES),
        "c800b": (800e6, [({c}, 0) for c in range(32, 64)], COARSE_CYCLES),
        "f800": (800e6, [({FINE_AT}, f) for f in FINE_CODES], FINE_CYCLES),
        "x600": (600e6, x600, FINE_CYCLES),
    }
    spicerun.run_parallel([(lb.sweep_deck(name, freq, sched, cyc)[0], name)
                           for name, (freq, sched, cyc) in sweeps.items()])
    res = {name: lb.measure_sweep(lb.dat(name), vdd, freq, sched, cyc)
           for name, (freq, sched, cyc) in sweeps.items()}

    # 800 MHz: every coarse code through the tree, the fine sweep
    coarse = np.array(res["c800a"][0] + res["c800b"][0])   # (D1, D2 at fine 0) per code
    tapd800 = res["c800a"][1]
    d1 = coarse[:, 0]
    dtree = d1 - tapd800                                     # selected gate and tree, per code
    steps = np.diff(d1)
    if np.any(steps <= 0):
        bad = int(np.argmin(steps))
        raise measure.MeasureError(f"800 MHz: coarse step {bad}->{bad + 1} is not positive "
                                   f"({steps[bad] * 1e12:.1f} ps)")
    smin, smax, sspread = measure.spread(steps)
    fine = np.array(res["f800"][0])
    d2 = fine[:, 1]
    # a fine line that is not monotonic is a measured property of the design, not a failed
    # measurement: it is printed (fine_monotonic = 0) and the span is still D2(63) - D2(0)
    monotonic = int(np.all(np.diff(d2) > 0))
    codes = np.array(FINE_CODES)
    span800 = d2[-1] - d2[0]
    lsb = span800 / 63
    single = np.nonzero(np.diff(codes) == 1)[0]
    dnl = (d2[single + 1] - d2[single] - lsb) / lsb
    d2_0 = float(np.mean([coarse[:, 1].mean(), d2[0]]))      # fine 0 through the same path
    dmin800 = d1[0] + d2_0
    dmax800 = d1[-1] + d2_0 + span800

    # 600 MHz: the five codes, and the coarse steps from the 600 MHz taps and the 800 MHz tree
    seg600, tapd600 = res["x600"]
    span600 = seg600[1][1] - seg600[0][1]
    dmin600 = seg600[2][0] + seg600[2][1]
    dmax600 = seg600[4][0] + seg600[4][1]
    steps600 = np.diff(tapd600 + dtree)
    if np.any(steps600 <= 0):
        raise measure.MeasureError("600 MHz: a coarse step is not positive")
    tapdiff = np.max(np.abs(np.diff(tapd600) - np.diff(tapd800)))

    for span, dmin, dmax, smax_f in ((span800, dmin800, dmax800, smax),
                                     (span600, dmin600, dmax600, steps600.max())):
        print(f"range_ns = {(dmax - dmin) * 1e9:.4f}")
        print(f"fine_span_coarse = {span / smax_f:.4f}")
    figures = {
        "d_min_ns": dmin800 * 1e9,
        "d_min_600_ns": dmin600 * 1e9,
        "coarse_step_mean_ps": steps.mean() * 1e12,
        "coarse_step_min_ps": smin * 1e12,
        "coarse_step_max_ps": smax * 1e12,
        "coarse_spread_ps": sspread * 1e12,
        "coarse_spread_fine": sspread / lsb,
        "coarse_step_max_600_ps": steps600.max() * 1e12,
        "coarse_step_600_vs_800_ps": tapdiff * 1e12,
        "fine_step_ps": lsb * 1e12,
        "fine_span_ps": span800 * 1e12,
        "fine_span_600_ps": span600 * 1e12,
        "fine_dnl_lsb": float(np.max(np.abs(dnl))),
        "fine_monotonic": monotonic,
        "n_800": lb.n_for(dmin800, dmax800, 1 / 800e6, MARGIN),
        "n_600": lb.n_for(dmin600, dmax600, 1 / 600e6, MARGIN),
    }
    for k, v in figures.items():
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")
    lb.write_table(f"{lb.run_dir()}/fine800.csv", "fine_code,d2_ps",
                   [(int(fc), float(x * 1e12)) for fc, x in zip(codes, d2)])
    lb.write_table(f"{lb.run_dir()}/coarse800.csv", "coarse_code,d_ps",
                   [(c, float((x + d2_0) * 1e12)) for c, x in enumerate(d1)])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.BenchError, measure.MeasureError, ValueError) as exc:
        print(f"line bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
