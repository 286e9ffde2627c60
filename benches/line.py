#!/usr/bin/env python3
"""Bench `line`: the delay line on transistors with a continuous clock at 800 and 600 MHz.

The line as it stands in dll_core: code_reg's input stage on the 64 taps and the four fine-node
clocks, and code_reg's own bank-gate drivers on the fine banks (code_reg_load); the coarse
selects are driven by kit buf_2 cells (code_reg's select outputs are its latches; the tree sees
a static select during every measured edge).

Prints (figures judged by signoff), first for 800 MHz, then for 600 MHz:
  range_ns          line range, coarse and fine together: D(63, 63) - D(0, 0)
  fine_span_coarse  fine range over the largest of the 63 coarse steps
and, for the datasheet and the design review (R2, R4, R9, D7, D8):
  d_min_ns, d_min_600_ns, coarse_step_{mean,min,max}_ps, coarse_spread_ps and coarse_spread_fine
  (the spread of the 63 coarse steps, in ps and in fine steps), coarse_step_max_600_ps,
  coarse_step_600_vs_800_ps, fine_step_ps, fine_span_ps, fine_span_600_ps, fine_monotonic,
  fine_dnl_lsb (largest |step / LSB - 1| over all 63 fine steps), fine_dnl_b0 .. fine_dnl_b5 (per
  bit b, the signed DNL of largest magnitude among the steps where bit b is the highest bit that
  changes: b5 is step 31 -> 32, b4 steps 15 -> 16 and 47 -> 48, ..., b0 the 32 even-to-odd
  steps), fine_bit5_tree_ps (fine bit 5 seen at the tree output, below), n_800, n_600, and
  cpu_s (CPU seconds of the bench's ngspice process, user + system);
and for the calibration (architecture, section 4), the weights of the fine line's half- and
quarter-unit banks at 800 MHz: fine_lsb0_ps (the LSB: the weight of fb0 at fine code 0,
D2(1) - D2(0) on the sub-unit edges), fine_half_ps, fine_quarter_ps (each bank alone on at fine
code 0),
fine_half_ps_15, fine_quarter_ps_15 (at fine code 15, node 4's other banks all on), and the same
four in that LSB: fine_half_lsb, fine_quarter_lsb, fine_half_lsb_15, fine_quarter_lsb_15.

One ngspice process, one transient (linebench.run_plan and run_deck), largest step T/200 of
800 MHz (6.25 ps) throughout, every tap probed on every edge, one clock period a code:
  600 MHz  a first edge at (63, 63), not used (the first edges after the operating point run up
           to 4 ps long), then (63, 63) and (63, 0);
  800 MHz  at coarse 63, fine 0 alone, with the half-unit bank, with the quarter-unit bank, fine
           1, then fine 15 alone, with the half-unit bank, with the quarter-unit bank (seven
           edges); (63, 31); then the diagonal (c, c) for c = 63 down to 0: every coarse code and
           every fine code on one edge each.
The codes follow the line's own edges (linebench, the one-process form): a select moves only while
its tap is low, a bank only after the edge has passed its node.
Delays, 50 % to 50 %, per edge: tap(c) = tap_c - rx_out; tree(c) = tree_out - tap_c; D2 = leaf3 -
tree_out; D(c, f) = tap(c) + tree(c) + D2(f).
  800 MHz  tap(c): mean over the diagonal's edges. D1(c) = tap(c) + tree(c) with tree(c) from the
           diagonal edge at c, less fine bit 5's pick-up at the tree output when that edge's fine
           code has bit 5 set: the fine line's first driver loads tree_out through its gate, and
           bit 5's bank on that driver's output moves tree_out by a few tenths of a ps
           (fine_bit5_tree_ps, from the edges (63, 31) and (63, 63)). So D1(c) is the tree path
           at fine codes below 32, as the sweep form measured it at fine 0. D2(f) from the
           diagonal edge at f. D(0, 0) = D1(0) + D2(0), D(63, 63) = D1(63) + D2(63).
  sub-unit banks: a bank's weight is D2 of its edge less D2 of the edge at the same fine code
           with neither bank on (one or two periods before it, same coarse code), and the LSB is
           D2(63, 1) less D2(63, 0) of the same group. The diagonal's edges are no reference for
           them: at fine 0 and 15 they read D2 up to 0.38 ps (ss) and 0.34 ps (ff) apart from
           these edges at the same codes, and at ff its bit-0 steps scatter by +-0.12 LSB (this
           bench at each corner, schematic, on the tree of commit ace59cb with the sub-unit banks
           and six sub-unit edges, the LSB then taken from the diagonal).
  600 MHz  tap(c): mean over the two 600 MHz edges used. Fine span: D2(63) - D2(0) from (63, 63)
           and (63, 0). D(63, 63) from the edge (63, 63). D(0, 0) = tap(0) at 600 MHz + tree(0)
           from 800 MHz + D2(0) at 600 MHz; the coarse step of code c is the 600 MHz tap step plus
           the change of tree(c) at 800 MHz (the tree's gates see one edge at a time at either
           frequency); coarse_step_600_vs_800_ps is the largest difference of the tap steps.
Earlier forms ran four sweeps in four processes, codes held 2 or 3 periods, the fine sweep at 15
codes, and at 600 MHz the codes (20, 0), (20, 63), (0, 0), (63, 0), (63, 63) each measured whole.
"""
import sys

import numpy as np

import linebench as lb
import measure
import spicerun

F_MAIN, F_LOW = 800e6, 600e6
DRAIN = 2.6e-9    # the last edge (0, 0) reaches the far leaf within this (D_min: 1.3 ns tt)
MARGIN = 0.3e-9   # N table: lock point at least this far inside the line's range (arch. section 6 margins)


def figures(edges, res):
    """The bench's figures from measure_run's result (a dict, names as printed)."""
    roles = [e.role for e in edges]
    idx = {r: [i for i, x in enumerate(roles) if x == r] for r in set(roles)}
    diag = {edges[i].c: i for i in idx["diag"]}
    if sorted(diag) != list(range(64)) or any(edges[i].f != c for c, i in diag.items()):
        raise ValueError("the plan's diagonal must hold (c, c) for every c")
    low = {edges[i].f: i for i in idx["low"]}
    i_d5 = idx["delta5"][0]
    dtree, d2, tapd = res["dtree"], res["d2"], res["tap"]

    # 800 MHz
    tap800 = lb.tap_means(tapd, idx["diag"])
    bit5 = float(dtree[diag[63]] - dtree[i_d5])              # (63, 63) against (63, 31)
    tree800_raw = np.array([dtree[diag[c]] for c in range(64)])
    tree800 = tree800_raw - bit5 * (np.arange(64) >= 32)     # fine bit 5 off
    if np.ptp(tree800) > 0.5 * np.min(np.diff(tap800)):
        raise measure.MeasureError(f"the tree path spreads by {np.ptp(tree800) * 1e12:.1f} ps over the "
                                   "codes: an edge left through a neighbouring tap")
    d1 = tap800 + tree800
    steps = np.diff(d1)
    if np.any(steps <= 0):
        bad = int(np.argmin(steps))
        raise measure.MeasureError(f"800 MHz: coarse step {bad}->{bad + 1} is not positive "
                                   f"({steps[bad] * 1e12:.1f} ps)")
    smin, smax, sspread = measure.spread(steps)
    fine = np.array([d2[diag[f]] for f in range(64)])
    # a fine line that is not monotonic is a measured property of the design, not a failed
    # measurement: it is printed (fine_monotonic = 0) and the span is still D2(63) - D2(0)
    monotonic = int(np.all(np.diff(fine) > 0))
    span800 = fine[63] - fine[0]
    lsb = span800 / 63
    dnl, per_bit = lb.bit_boundary_dnl(fine)
    dmin800 = d1[0] + fine[0]
    dmax800 = d1[63] + fine[63]

    # 600 MHz
    rows600 = [low[63], low[0]]
    tap600 = lb.tap_means(tapd, rows600)
    span600 = d2[low[63]] - d2[low[0]]
    dmax600 = tap600[63] + dtree[low[63]] + d2[low[63]]
    dmin600 = tap600[0] + tree800[0] + d2[low[0]]
    steps600 = np.diff(tap600 + tree800)
    if np.any(steps600 <= 0):
        raise measure.MeasureError("600 MHz: a coarse step is not positive")
    tapdiff = np.max(np.abs(np.diff(tap600) - np.diff(tap800)))

    out = [("range_ns", (dmax800 - dmin800) * 1e9), ("fine_span_coarse", span800 / smax),
           ("range_ns", (dmax600 - dmin600) * 1e9), ("fine_span_coarse", span600 / steps600.max())]
    out += [
        ("d_min_ns", dmin800 * 1e9),
        ("d_min_600_ns", dmin600 * 1e9),
        ("coarse_step_mean_ps", steps.mean() * 1e12),
        ("coarse_step_min_ps", smin * 1e12),
        ("coarse_step_max_ps", smax * 1e12),
        ("coarse_spread_ps", sspread * 1e12),
        ("coarse_spread_fine", sspread / lsb),
        ("coarse_step_max_600_ps", steps600.max() * 1e12),
        ("coarse_step_600_vs_800_ps", tapdiff * 1e12),
        ("fine_step_ps", lsb * 1e12),
        ("fine_span_ps", span800 * 1e12),
        ("fine_span_600_ps", span600 * 1e12),
        ("fine_dnl_lsb", float(np.max(np.abs(dnl)))),
    ]
    out += [(f"fine_dnl_b{b}", v) for b, _, v in per_bit]
    out += [
        ("fine_monotonic", monotonic),
        ("fine_bit5_tree_ps", bit5 * 1e12),
        ("n_800", lb.n_for(dmin800, dmax800, 1 / F_MAIN, MARGIN)),
        ("n_600", lb.n_for(dmin600, dmax600, 1 / F_LOW, MARGIN)),
    ]
    out += sub_figures(edges, idx.get("sub", []), d2)
    tables = {"fine": fine, "d1": d1, "per_bit": per_bit, "dnl": dnl}
    return out, tables


def sub_figures(edges, rows, d2):
    """The sub-unit banks' weights from the plan's 'sub' edges (`rows`), in ps and in the LSB
    D2(1) - D2(0) of the same edges: (name, value) pairs, as the module's docstring."""
    sub = {(edges[i].f, edges[i].sub): i for i in rows}
    need = set(lb.sub_group())
    if len(rows) != len(need) or set(sub) != need:
        raise ValueError("the plan's sub edges must hold each of linebench.sub_group() once")
    lsb0 = d2[sub[(1, 0)]] - d2[sub[(0, 0)]]
    if not lsb0 > 0:
        raise measure.MeasureError(f"fb0 weighs {lsb0 * 1e12:.2f} ps at fine code 0: no LSB to "
                                   "weigh the sub-unit banks in")
    out = [("fine_lsb0_ps", lsb0 * 1e12)]
    w = {}
    for f in lb.SUB_FINE:
        tail = "" if f == 0 else f"_{f}"
        for name, s in (("half", lb.SUB_HALF), ("quarter", lb.SUB_QUARTER)):
            w[(name, tail)] = float(d2[sub[(f, s)]] - d2[sub[(f, 0)]])
            out.append((f"fine_{name}_ps{tail}", w[(name, tail)] * 1e12))
    out += [(f"fine_{name}_lsb{tail}", v / lsb0) for (name, tail), v in w.items()]
    return out


def main():
    e = spicerun.env()
    vdd = e["vdd"]
    edges = lb.run_plan(F_MAIN, F_LOW)
    text, _ = lb.run_deck("line", edges, DRAIN)
    log, cpu = spicerun.run(text, "line")
    measure.parse_figures(log, ["run_done"])
    res = lb.measure_run(lb.dat("line"), vdd, edges)
    out, tab = figures(edges, res)
    for b, f, v in tab["per_bit"]:
        print(f"# bit {b}: worst step {f}->{f + 1}, DNL {v:+.3f}")
    print("# fine DNL, steps 0->1 .. 62->63: " + " ".join(f"{x:+.2f}" for x in tab["dnl"]))
    for k, v in out:
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")
    print(f"cpu_s = {cpu:.1f}")
    lb.write_table(f"{lb.run_dir()}/fine800.csv", "fine_code,d2_ps",
                   [(f, float(x * 1e12)) for f, x in enumerate(tab["fine"])])
    lb.write_table(f"{lb.run_dir()}/coarse800.csv", "coarse_code,d_ps",
                   [(c, float((x + tab["fine"][0]) * 1e12)) for c, x in enumerate(tab["d1"])])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.BenchError, measure.MeasureError, ValueError) as exc:
        print(f"line bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
