#!/usr/bin/env python3
"""Bench `line`: the delay line on transistors with a continuous clock at 800 and 600 MHz.

Prints (figures judged by signoff):
  range_ns          line range, coarse and fine together: D(63, 63) - D(0, 0), at each frequency
  fine_span_coarse  fine range over the largest of the 63 coarse steps, at each frequency
and, for the datasheet and the design review (R2, R4, R9):
  d_min_ns, coarse_step_{mean,min,max}_ps, coarse_spread_ps, coarse_spread_fine (in fine steps),
  fine_step_ps, fine_dnl_lsb, n_800, n_600.
Sweeps (one ngspice process each, run side by side):
  c800: coarse 0..63 at fine 0, 800 MHz     f800: fine 0..63 at coarse 20, 800 MHz
  c600: coarse 0..63 at fine 0, 600 MHz     f600: fine 0 and 63 at coarse 20, 600 MHz
"""
import sys

import numpy as np

import linebench as lb
import measure
import spicerun

CYCLES = 3        # periods each code is held (the first two let the change pass the tree)
FINE_AT = 20      # coarse code of the fine sweep
MARGIN = 0.3e-9   # N table: lock point at least this far inside the line's range (arch. section 6 margins)


def main():
    e = spicerun.env()
    vdd = e["vdd"]
    sweeps = {
        "c800": (800e6, [({c}, 0) for c in range(lb.NCOARSE)]),
        "f800": (800e6, [({FINE_AT}, f) for f in range(64)]),
        "c600": (600e6, [({c}, 0) for c in range(lb.NCOARSE)]),
        "f600": (600e6, [({FINE_AT}, 0), ({FINE_AT}, 63), ({FINE_AT}, 0), ({FINE_AT}, 63)]),
    }
    jobs = []
    for name, (freq, sched) in sweeps.items():
        text, _ = lb.sweep_deck(name, freq, sched, CYCLES)
        jobs.append((text, name))
    spicerun.run_parallel(jobs)

    res = {name: lb.measure_sweep(lb.dat(name), vdd, freq, sched, CYCLES)
           for name, (freq, sched) in sweeps.items()}
    figures = {}
    for mhz in (800, 600):
        coarse = np.array(res[f"c{mhz}"])   # rows (D1, D2) at fine 0
        fine = np.array(res[f"f{mhz}"])
        d1 = coarse[:, 0]
        d2_0 = coarse[:, 1].mean()           # fine 0 through the same path
        steps = np.diff(d1)
        if np.any(steps <= 0):
            bad = int(np.argmin(steps))
            raise measure.MeasureError(f"{mhz} MHz: coarse step {bad}->{bad + 1} is not positive "
                                       f"({steps[bad] * 1e12:.1f} ps)")
        smin, smax, sspread = measure.spread(steps)
        if mhz == 800:
            d2 = fine[:, 1]
            fstep = np.diff(d2)
            span = d2[-1] - d2[0]
            lsb = span / 63
            dnl = (fstep - lsb) / lsb
            figures["fine_step_ps"] = lsb * 1e12
            figures["fine_dnl_lsb"] = float(np.max(np.abs(dnl)))
            figures["coarse_spread_fine"] = sspread / lsb
            lb.write_table(f"{lb.run_dir()}/fine800.csv", "fine_code,d2_ps",
                           [(f, float(x * 1e12)) for f, x in enumerate(d2)])
            lb.write_table(f"{lb.run_dir()}/coarse800.csv", "coarse_code,d_ps",
                           [(c, float((x + d2_0) * 1e12)) for c, x in enumerate(d1)])
        else:
            spans = fine[1::2, 1] - fine[0::2, 1]
            span = float(spans.mean())
        d_min = d1[0] + d2_0
        d_max = d1[-1] + d2_0 + span
        period = 1 / (mhz * 1e6)
        figures[f"n_{mhz}"] = lb.n_for(d_min, d_max, period, MARGIN)
        print(f"range_ns = {(d_max - d_min) * 1e9:.4f}")
        print(f"fine_span_coarse = {span / smax:.4f}")
        print(f"# {mhz} MHz: D_min {d_min * 1e9:.3f} ns, coarse step mean {steps.mean() * 1e12:.2f} "
              f"min {smin * 1e12:.2f} max {smax * 1e12:.2f} spread {sspread * 1e12:.2f} ps, "
              f"fine span {span * 1e12:.1f} ps")
        if mhz == 800:
            figures["d_min_ns"] = d_min * 1e9
            figures["coarse_step_mean_ps"] = steps.mean() * 1e12
            figures["coarse_step_min_ps"] = smin * 1e12
            figures["coarse_step_max_ps"] = smax * 1e12
            figures["coarse_spread_ps"] = sspread * 1e12
    for k, v in figures.items():
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.BenchError, measure.MeasureError, ValueError) as exc:
        print(f"line bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
