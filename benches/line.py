#!/usr/bin/env python3
"""Bench `line`: the delay line on transistors with a continuous clock at 800 and 600 MHz, then
the logic's calibration on the model with the bench's own 800 MHz table.

The line as it stands in dll_core: code_reg's input stage on the 64 taps and the four fine-node
clocks, and code_reg's own bank-gate drivers on the fine banks (code_reg_load); the coarse
selects that the run sets are driven through code_reg's select output inverter with its wire
(the tree sees a static select during every measured edge), the others are tied low.

Prints (figures judged by signoff), first for 800 MHz, then for 600 MHz:
  range_ns          line range, coarse and fine together: D(63, 63) - D(0, 0)
  fine_span_coarse  fine range over the largest of the 63 coarse steps
then, after the calibration on the model:
  boundary_min_fine, boundary_max_fine   the smallest and largest step at a coarse boundary
                    (below), in fine steps of the line's mean step over codes 0..63
and, for the datasheet and the design review (R2, R4, R9, D7, D8, E2):
  d_min_ns, d_min_600_ns, coarse_step_{mean,min,max}_ps, coarse_spread_ps and coarse_spread_fine
  (the spread of the 63 coarse steps, in ps and in fine steps), coarse_step_max_600_ps,
  coarse_step_600_vs_800_ps (the largest difference of the free tap steps), select_load_ps and
  select_next_ps (the step into the selected tap and the step after it, less the free step),
  tree_spread_ps (largest less smallest tree path over the coarse codes measured at 800 MHz),
  tree_600_vs_800_ps (the tree path at coarse 0, 600 less 800 MHz), fine_step_ps, fine_span_ps,
  fine_span_600_ps, fine_monotonic, fine_fit_miss_ps (the fine fit's miss at code 7, which it
  does not use), fine_dnl_lsb (largest |step / LSB - 1| over all 63 fine steps), fine_dnl_b0 ..
  fine_dnl_b5 (per bit b, the signed DNL of largest magnitude among the steps where bit b is the
  highest bit that changes: b5 is step 31 -> 32, b4 steps 15 -> 16 and 47 -> 48, ..., b0 the 32
  even-to-odd steps), fine_boundary_dnl (the largest |DNL| of the steps 15 -> 16, 31 -> 32 and
  47 -> 48: the project's own row, at most 0.25, design review E2) and fine_other_dnl (the largest
  |DNL| of the other 60 steps: at most 1), fine_bit5_tree_ps (fine bit 5 seen at the tree
  output), n_800, n_600;
and for the calibration (design document, Calibration), the weights of the fine line's half- and
quarter-unit banks at 800 MHz: fine_lsb0_ps (the LSB: the weight of fb0 at fine code 0,
D2(1) - D2(0) of code 0's group), fine_half_ps, fine_quarter_ps (each bank alone on at fine
code 0), fine_half_ps_15, fine_quarter_ps_15 (at fine code 15, node 4's other banks all on), and
the same four in that LSB: fine_half_lsb, fine_quarter_lsb, fine_half_lsb_15, fine_quarter_lsb_15;
then the calibration's F_cal per phase (f_cal_p0 .. f_cal_p7), the table's true F there
(f_true_p0 ..), trim_fails, settled_ns (the last mid-supply crossing of a probed node before the
first clock edge), cpu_line_s (the ngspice process), cpu_model_s (the model with the RTL) and
cpu_s (both).

The transistor run: one ngspice process, one transient (linebench: table_plan, run_deck,
measure_run, table_from_run), largest step T/200 of 800 MHz (6.25 ps) throughout, every tap
probed on every edge, one clock period a code, the codes following the line's own edges (a
select moves only while its tap is low, a bank only after the edge has passed its node). It
starts from zero with the clock held low for 4 ns (linebench.START) and ends when the last edge
has reached the far leaf. Edges, in order:
  coarse 0     a first edge at 800 MHz, fine 63, not measured (the first edges after the start
               run up to 4 ps long); at 600 MHz fine 0; at 800 MHz fine 63, then fine 0 alone,
               with the half-unit bank, with the quarter-unit bank, then fine 1;
  walking up   at 800 MHz, one edge a code, fine 2, 4, 7, 8, then 15 alone, with the half-unit
               bank and with the quarter-unit bank, then 16, 31, 32, 47 and 48, at coarse 6, 11,
               17, 23, 29 (the three edges of fine 15), 34, 40, 46, 52 and 57; last, at 600 MHz,
               (63, 63) (linebench.walk_codes(11): strides of 5 and 6 taps).
That is 20 edges, 17 of them at 800 MHz.
Delays, 50 % to 50 %, per edge: tap(c) = tap_c - rx_out; tree(c) = tree_out - tap_c; D2 = leaf3 -
tree_out; D(c, f) = D1(c) + D2(f) with D1(c) = tap(c) + tree(c) (linebench.Table).
  Taps: every tap on every edge. A tap's delay depends on which tap is selected (the selected
           leaf gate loads the line: linebench.free_steps), and the table's tap(c) is that with
           c selected: tap 0 (mean over the edges that select another), plus the coarse steps
           up to c, each the mean over the edges that select no tap near it, plus the extra of
           the step into the selected tap (select_load_ps, mean over all edges); at 600 MHz the
           same from its two edges.
  Tree: measured at the codes the edges visit (800 MHz: 0, 6, 11, 17, 23, 29, 34, 40, 46, 52,
           57, and 63 from the 600 MHz edge; 600 MHz: 0 and 63), less fine bit 5's pick-up at
           the tree output on edges with bit 5 set (fine_bit5_tree_ps, 800 MHz edges fine 63
           and fine 0 at coarse 0: the fine line's first driver loads tree_out through its gate,
           and bit 5's bank on that driver's output moves tree_out by a few tenths of a ps);
           interpolated at the other 52 codes, linear in c between the two codes measured on
           either side (the 64 tree paths are one structure: spice/tap_tree.spice;
           tree_spread_ps shows how far the measured ones differ).
  Fine: D2 measured at the 13 fine codes of linebench.TABLE_FINE at 800 MHz (63 on the edge
           at coarse 0) and at 0 and 63 at 600 MHz, with fine bit 5's pick-up at the tree output
           added where bit 5 is set, so that D(c, f) is rx_out to the far leaf (earlier forms
           left it out: 0.17 ps at tt); at the 51 other codes from linebench.fine_fit (codes 0,
           1, 2, 4, 8, 15, 16, 31, 32, 47, 48, 63; code 7 is its check). The fine steps where
           both codes were measured (0 -> 1, 1 -> 2, 7 -> 8, 15 -> 16, 31 -> 32, 47 -> 48) are
           measured steps, the others fitted ones (linebench.fine_steps); the DNL figures take
           the LSB (D2(63) - D2(0)) / 63. The banks' weights against the edge at the same codes
           with neither bank on, one or two periods before.
  D(0, 0) = D1(0) + D2(0) and D(63, 63) = D1(63) + D2(63) at each frequency; the 600 MHz fine
  span is D2(63) - D2(0) from its two edges.
Against the earlier form of this bench (the diagonal (c, c), c = 63 down to 0, 76 edges, about
105 ns simulated; `signoff sim signoff/deskew.toml line --corner tt` on commit e4d6766), this
form (the same command, development run on the tree that became the commit adding it), with
linebench.table_from_run applied to both runs' edges, schematic: tree path within 0.12 ps at the
12 codes it measures, D2 within 0.11 ps at its 13 fine codes but code 8 (+0.23 ps, after code 7),
the banks' weights within 0.034 ps, fb0's weight at code 0 +0.08 ps, fine bit 5 at the tree
output 0.14 against 0.17 ps; the taps' free steps within 0.04 ps each, but 0.25 ps (0.006 %)
longer over the 63 of them, so that tap(c) and D1(c) read longer by about 0.004 ps a code (tap 63
+0.25, D1 at 52 +0.35 ps), at the resolution of the T/200 step (it reads the path delays about
0.15 % long: design document, Benches). The earlier form's own D1, from means of the taps over edges that
selected other taps, reads 0.10 ps below to 0.65 ps above the D1 that table_from_run makes of
the same run (codes 0 and 63), so its printed D(c, 0) and this form's differ by +0.12 ps at code
0 to -0.38 ps at 63.

The calibration (rows carry_step_min and carry_step_max: after calibration, the step at every coarse
boundary, with the codes the logic picks on the model, lies within 0 to 2 fine steps): the 800 MHz
table of this run is written as the model's table document (model/line.py; table800.json in the run
folder: coarse_ps = D1 + D2(0), fine_ps from the fit, sub_ps at fine 0, no detector offset), and the
model with the RTL (dll_ctrl, its dll_cal, in Icarus under cocotb: model/run.py, case cal_phases)
runs from reset through the coarse search and the calibration at eight phases within one fine step
(the lock point moved by 0, 1/8, .., 7/8 of the mean fine step through the table's offset). For
every F_cal found, the step at each of the 63 coarse boundaries, carry and borrow, with
rtl/dll_carry.sv's arithmetic (carry_steps.py): boundary_min_fine and boundary_max_fine are the
smallest and largest over them all, in fine steps of the line's mean step over codes 0..63, and the
bench names the boundary of each.
"""
import json
import os
import sys

import numpy as np

import carry_steps
import linebench as lb
import measure
import spicerun

F_MAIN, F_LOW = 800e6, 600e6
MARGIN = 0.3e-9   # N table: lock point this far inside the line's range (supply, temperature drift)
SUB_FINE = (0, 15)   # fine codes at which the calibration banks are weighed
FINE = tuple(f for f in lb.TABLE_FINE if f != 63)    # fine 63 at 800 MHz: the 'bit5' edge
LEAD = [(F_MAIN, 63, "warm"), (F_LOW, 0, "low"), (F_MAIN, 63, "bit5")]
TAIL = [(F_LOW, 63, "low")]


def plan():
    """The bench's edges (the module's docstring)."""
    return lb.table_plan(F_MAIN, FINE, SUB_FINE, LEAD, TAIL)


def figures(edges, res):
    """The bench's transistor figures from measure_run's result: (name, value) pairs as
    printed, and the 800 and 600 MHz Tables."""
    t8 = lb.table_from_run(edges, res, F_MAIN, tree_also=(F_LOW,))
    t6 = lb.table_from_run(edges, res, F_LOW, bit5=t8.bit5)
    if t8.d1 is None or t8.d2_fit is None or sorted(t8.sub) != sorted(SUB_FINE):
        raise ValueError("the plan must visit coarse 0 and 63, hold the fine codes the fit needs "
                         f"at 800 MHz and weigh the calibration banks at {list(SUB_FINE)}")
    if not {0, 63} <= set(t6.d2) or t6.d1 is None:
        raise ValueError("the plan must hold (0, 0) and (63, 63) at 600 MHz")

    # 800 MHz
    tree_meas = np.array(list(t8.tree.values()))
    if np.ptp(tree_meas) > 0.5 * np.min(t8.free):
        raise measure.MeasureError(f"the tree path spreads by {np.ptp(tree_meas) * 1e12:.1f} ps over "
                                   "the codes: an edge left through another tap")
    d1 = t8.d1
    steps = np.diff(d1)
    if np.any(steps <= 0):
        bad = int(np.argmin(steps))
        raise measure.MeasureError(f"800 MHz: coarse step {bad}->{bad + 1} is not positive "
                                   f"({steps[bad] * 1e12:.1f} ps)")
    smin, smax, sspread = measure.spread(steps)
    d2 = t8.d2
    span800 = d2[63] - d2[0]
    lsb = span800 / 63
    fsteps = lb.fine_steps(t8.d2_fit, d2)
    dnl, per_bit = lb.bit_boundary_dnl(fsteps)
    dmin800 = d1[0] + d2[0]
    dmax800 = d1[63] + d2[63]

    # 600 MHz
    span600 = t6.d2[63] - t6.d2[0]
    dmin600 = t6.d1[0] + t6.d2[0]
    dmax600 = t6.d1[63] + t6.d2[63]
    steps600 = np.diff(t6.d1)
    if np.any(steps600 <= 0):
        raise measure.MeasureError("600 MHz: a coarse step is not positive")
    tapdiff = np.max(np.abs(t6.free - t8.free))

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
        ("select_load_ps", t8.loads[0] * 1e12),
        ("select_next_ps", t8.loads[1] * 1e12),
        ("tree_spread_ps", np.ptp(tree_meas) * 1e12),
        ("tree_600_vs_800_ps", (t6.tree[0] - t8.tree[0]) * 1e12),
        ("fine_step_ps", lsb * 1e12),
        ("fine_span_ps", span800 * 1e12),
        ("fine_span_600_ps", span600 * 1e12),
        ("fine_fit_miss_ps", t8.fit_miss * 1e12),
        ("fine_dnl_lsb", float(np.max(np.abs(dnl)))),
    ]
    out += [(f"fine_dnl_b{b}", v) for b, _, v in per_bit]
    # the project's own row (design review E2): the steps 15 -> 16, 31 -> 32 and 47 -> 48 within
    # +-0.25 LSB of the mean step, every other step within +-1 LSB
    boundary = [15, 31, 47]
    out += [("fine_boundary_dnl", float(np.max(np.abs(dnl[boundary])))),
            ("fine_other_dnl", float(np.max(np.abs(np.delete(dnl, boundary)))))]
    out += [
        ("fine_monotonic", int(bool(t8.grows))),
        ("fine_bit5_tree_ps", t8.bit5 * 1e12),
        ("n_800", lb.n_for(dmin800, dmax800, 1 / F_MAIN, MARGIN)),
        ("n_600", lb.n_for(dmin600, dmax600, 1 / F_LOW, MARGIN)),
    ]
    out += sub_figures(t8)
    return out, {"t8": t8, "t6": t6, "per_bit": per_bit, "dnl": dnl}


def sub_figures(t8):
    """The calibration banks' weights at fine codes 0 and 15, in ps and in fb0's weight at code
    0 (Table.lsb0): (name, value) pairs, as the module's docstring."""
    lsb0 = t8.lsb0
    if lsb0 is None or not lsb0 > 0:
        raise measure.MeasureError("fb0 weighs nothing at fine code 0: no LSB to weigh the "
                                   "calibration banks in")
    out = [("fine_lsb0_ps", lsb0 * 1e12)]
    w = {}
    for f in SUB_FINE:
        tail = "" if f == 0 else f"_{f}"
        for name, x in zip(("half", "quarter"), t8.sub[f]):
            w[(name, tail)] = x
            out.append((f"fine_{name}_ps{tail}", x * 1e12))
    out += [(f"fine_{name}_lsb{tail}", v / lsb0) for (name, tail), v in w.items()]
    return out


def carry_figures(t8, phases):
    """The boundary rows from the calibration's phases (carry_steps.calibration_phases): the
    (name, value) pairs as printed, and comment lines naming where the extremes lie."""
    lsb = (t8.d2_fit[63] - t8.d2_fit[0]) / 63
    fcals = [p["fcal"] for p in phases]
    (lo, lo_at), (hi, hi_at) = carry_steps.boundary_extremes(t8.d1, t8.d2_fit, fcals, lsb)
    notes = []
    for i, p in enumerate(phases):
        where = "" if p["c0"] is None else f", crossings at coarse {p['c0']:.0f} and {p['c1']:.0f}"
        where += "" if p["ftrue"] is None else f", true F {p['ftrue']:.2f}"
        notes.append(f"# phase {i}/{len(phases)}: offset {p['offset_ps']:.2f} ps, F_cal "
                     f"{p['fcal']}{' (trim failure)' if p['trim_fail'] else ''}{where}")

    def name(at):
        kind, c, fc = at
        move = f"{c} -> {c + 1}" if kind == "carry" else f"{c + 1} -> {c}"
        return f"{kind} {move} with F_cal {fc}"
    notes.append(f"# smallest step: {name(lo_at)}; largest: {name(hi_at)} (fine steps of "
                 f"{lsb * 1e12:.3f} ps)")
    out = [("boundary_min_fine", lo), ("boundary_max_fine", hi)]
    out += [(f"f_cal_p{i}", p["fcal"]) for i, p in enumerate(phases)]
    out += [(f"f_true_p{i}", p["ftrue"]) for i, p in enumerate(phases) if p["ftrue"] is not None]
    out += [("trim_fails", sum(p["trim_fail"] for p in phases))]
    return out, notes


def show(pairs):
    for k, v in pairs:
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")


def main():
    e = spicerun.env()
    edges = plan()
    text, _ = lb.run_deck("line", edges)
    log, cpu = spicerun.run(text, "line")
    measure.parse_figures(log, ["run_done"])
    res = lb.measure_run(lb.dat("line"), e["vdd"], edges)
    out, tab = figures(edges, res)
    t8 = tab["t8"]
    print("# coarse codes with a measured tree path at 800 MHz: " + " ".join(map(str, t8.tree)))
    for b, f, v in tab["per_bit"]:
        print(f"# bit {b}: worst step {f}->{f + 1}, DNL {v:+.3f}")
    print("# fine DNL, steps 0->1 .. 62->63: " + " ".join(f"{x:+.2f}" for x in tab["dnl"]))
    show(out[:4])
    run = e["SIGNOFF_DIR"]
    # the tables as the model takes them (fine: the fit), with what was measured beside them
    # (nan where a code was not measured; doc/plots reads every column as a number)
    lb.write_table(f"{run}/fine800.csv", "fine_code,d2_ps,measured_ps",
                   [(f, float(x * 1e12), float(t8.d2[f] * 1e12) if f in t8.d2 else float("nan"))
                    for f, x in enumerate(t8.d2_fit)])
    lb.write_table(f"{run}/coarse800.csv", "coarse_code,d_ps,tree_measured",
                   [(c, float((x + t8.d2[0]) * 1e12), int(c in t8.tree)) for c, x in enumerate(t8.d1)])
    doc = lb.model_table([(e["vdd"], t8)], F_MAIN, e["SIGNOFF_CORNER"],
                         f"bench line at {e['SIGNOFF_CORNER']}: line and spine on transistors "
                         "(schematic, code_reg's input stage on the line), 800 MHz, this run")
    path = os.path.join(run, "table800.json")
    with open(path, "w") as fh:
        json.dump(doc, fh, indent=1)
    phases, cpu_model = carry_steps.calibration_phases(path, os.path.join(run, "cal_phases"))
    rows, notes = carry_figures(t8, phases)
    for x in notes:
        print(x)
    show(rows[:2])
    show(out[4:])
    show(rows[2:])
    print(f"settled_ns = {res['settled'] * 1e9:.3f}")
    print(f"cpu_line_s = {cpu:.1f}")
    print(f"cpu_model_s = {cpu_model:.1f}")
    print(f"cpu_s = {cpu + cpu_model:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.BenchError, measure.MeasureError, ValueError, OSError) as exc:
        print(f"line bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
