"""Bench `noise` (stretch row random_jitter, figure rj_rms_ps): added random jitter at the far
leaf, rms. AN ESTIMATE, not a measured jitter: ngspice's devices are silent in a transient and
ngspice has no periodic noise analysis, so the figure is put together from two analyses.

The circuit: dll_path (receiver, coarse line, tap tree, the fine line as extracted from its
layout, spine with its four 100 fF core loads, both feeders and the divider) and code_reg holding
static codes, on an ideal supply, 800 MHz from an ideal source through 50 ohm with 60 ps edges:
code_reg's inputs through dll_core's kit buf_2 from static levels (upd low, rstn low for the
first two reference periods so that code_reg takes the codes). The idle part of code_reg and the
tap tree is tied off (benches/tieoff.py, dll_path_idle; its checked cases are in the datasheet's
section on the carry bench). The codes: the loop's 800 MHz lock codes of the corner
(benches/noise_lock.txt, written by `python3 benches/noise.py lock LOOP_DIR LABEL` from a loop
bench run's own table: lock_n, lock_coarse, lock_fine), so the bench needs no table of its own.

Three ngspice runs:
1. timing  the transient without kicks, START + K_SETTLE + 2 periods: each kicked node's 50 %
           crossing and 10-90 % transition time after the pad's edge, and its driver's gate and
           drain voltages over the cycle (the bias points of step 3).
2. kicks   ONE transient, K_SETTLE settling cycles, then one charge kick a cycle (a 4 ps
           rectangle of charge q into the node) at each kicked node at times t_c + s * OFFSETS
           (t_c its crossing, s its transition time), with N_REF kick-free cycles before and
           after; the far leaf's 50 % rising edge less the pad's, less the kick-free cycles' mean,
           over q, is the impulse sensitivity h(tau) (s/C). Two kicks repeat one (node, tau)
           with 2q: their ratio to the 1q kick shows the kicks linear (linearity_worst).
3. sources .noise (default solver, never KLU) on each kicked node's driver devices alone, kit
           models at the corner, gate and drain held by sources at the timing run's voltages at
           each kick's tau: the drain current noise of each device (A^2/Hz, one-sided) through a
           0 V sense source, at F_LO_N and F_HI_N; S(f) = A + B / f gives the white part A
           (channel thermal and shot-like noise) and the flicker coefficient B.

The sum, per kicked node k and device d (h = 0 at t_c - END_BEFORE s and t_c + END_AFTER s,
trapezoids between the kick times):
  white     sigma^2 = integral h_k(tau)^2 A_d(tau) / 2 dtau       (one-sided A: R = A/2 delta)
  flicker   G_d = integral h_k(tau) sqrt(B_d(tau)) dtau,  sigma^2 = G_d^2 ln(F_HI / F_LO)
            F_HI = f_ref / 2 (the edge train's Nyquist rate); F_LO = f_ref / 8 / 10 = 10 MHz:
            the loop updates once in eight reference cycles (div8) and dithers with a period of
            ten updates in lock (datasheet, the loop's settling run), so wander slower than that
            is followed by the loop and is not jitter of the locked leaf; rj_flicker_1mhz_ps
            gives the flicker part with the band's lower end at 1 MHz for comparison.
Nodes of the path that are not kicked take the figures of a kicked node of their class
(CLASS_COUNTS: same cell or a cell of like size and load), at their own crossing. rj_rms_ps is
the root of the sum of the white and flicker parts over every node of the path.

Assumptions of the estimate: devices' noise is that of a device at a DC bias equal to the
transient's instantaneous bias (quasi-static); only the drain current noise of each node's
driver is counted (gate-induced noise, wire resistors and the kit cells' internal nodes other
than their outputs are not kicked; a kit cell's internal node counts as a node of class rx_b); a
class's nodes share one h shape; h is linear in q (shown by the 2q kicks); the reference clock
and the supply are noiseless; noise from the idle part and code_reg does not reach the path.

Figures: rj_rms_ps (the row), rj_white_ps, rj_flicker_ps, rj_flicker_1mhz_ps, rj_<class>_ps
(each class's part, white and flicker), rj_nfet_ps, rj_pfet_ps, h_peak_<class>_ps_per_fc,
linearity_worst (|ratio - 1| of the 2q kicks), ref_spread_ps (the kick-free cycles' far-leaf
delay peak to peak: the transient's own numerical spread, not jitter), coarse, fine, n_periods,
cpu_s. A PNG, jitter by source, in the run folder (noise_by_source.png).
Run: signoff sim signoff/deskew.toml noise --corner tt (`make noise-tt`).
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import linebench as lb  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
import tieoff  # noqa: E402
from tieoff import written_cells  # noqa: E402

FREQ = 800e6
STEP_FRAC = 200
START = 5e-9
K_SETTLE = 6          # pad edges before the first measured cycle (reset ends after two; the
                      # far leaf's delay reads 0.19 / 0.10 ps off at edges 1 / 2, 0.03 at 3, tt)
N_REF = 3             # kick-free cycles before and after the kicks
KICK_W = 4e-12        # s, the kick's width
OFFSETS = (-1.5, -0.75, 0.0, 0.75)   # kick times in transition times from the crossing
END_BEFORE, END_AFTER = 2.5, 1.75     # h taken as 0 this far from the crossing
F_LO_N, F_HI_N = 1e4, 1e10            # .noise frequencies for the white / flicker split
F_LO = FREQ / 8 / 10
F_LO_ALT = 1e6
F_HI = FREQ / 2
LINEARITY_MAX = 0.25  # the 2q kicks off by more than this: the kicks are not small, the bench fails
LOCK_FILE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "noise_lock.txt")
LOCK_FIELDS = [("corner", str), ("n_periods", int), ("coarse", int), ("fine", int)]
PFET, PFET_HVT, NFET = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__nfet_01v8"


def kicked_nodes(coarse):
    """{class: (node, gate node, edge of the node on the leaf's rising edge, charge C,
    [(model, w, l, m)] of its driver)} for the lock code's coarse code."""
    j = max(coarse // 2, 0)
    cin = "rx_out" if j == 0 else f"xpath.xcl.c{j}"
    inv = lambda wn, wp, pm=PFET: [(NFET, wn, 0.15, 1), (pm, wp, 0.15, 1)]  # noqa: E731
    return {
        "rx_a": ("xpath.xrx.a", "pad", "fall", 0.5e-15, inv(1.0, 2.2)),
        "rx_b": ("xpath.xrx.b", "xpath.xrx.a", "rise", 0.5e-15, inv(1.0, 2.2)),
        "coarse_m": (f"xpath.xcl.x{j}.m", cin, "fall", 0.5e-15, inv(0.84, 1.68)),
        "coarse_y": (f"tap{j}", f"xpath.xcl.x{j}.m", "rise", 0.5e-15, inv(1.26, 2.52)),
        "fine_r": ("xpath.xfl.r2", "xpath.xfl.n2", "rise", 1e-15, inv(3.5, 7.7)),
        "fine_n": ("xpath.xfl.n3", "xpath.xfl.r2", "fall", 1e-15, inv(4.25, 9.78)),
        "leaf": ("xpath.xsp.l3", "xpath.xsp.xleaf3.a_110_47#", "rise", 2e-15,
                 [(NFET, 0.42, 0.15, 16), (PFET_HVT, 1.0, 0.15, 16)]),
        "spine_r": ("xpath.xsp.r", "xpath.xsp.xroot.a_110_47#", "rise", 1e-15,
                    [(NFET, 0.42, 0.15, 8), (PFET_HVT, 1.0, 0.15, 8)]),
    }


def class_counts(coarse):
    """Nodes of the path in each class (module docstring): rx a; rx b and the four kit cells'
    internal nodes (rx's clkbuf_16, the spine's root, branch and leaf buffers); the coarse cells
    0..coarse (each an m and a tap) and the tap tree's twelve path nodes, half to each coarse
    class; the fine line's ib, r0..r3 and out; its n1..n4; rx's and the far leaf's clkbuf_16
    outputs; the spine's root and branch outputs."""
    return {"rx_a": 1, "rx_b": 5, "coarse_m": coarse + 1 + 6, "coarse_y": coarse + 1 + 6,
            "fine_r": 6, "fine_n": 4, "leaf": 2, "spine_r": 2}


# ---- the lock codes ----


def read_lock(path=LOCK_FILE):
    """{corner: {n_periods, coarse, fine}} from the lock file (spicerun.read_written_rows); fails
    on a value out of range too."""
    out = spicerun.read_written_rows(path, "python3 benches/noise.py lock", LOCK_FIELDS, "noise")
    for corner, row in out.items():
        if not (0 <= row["coarse"] <= 63 and 0 <= row["fine"] <= 63 and row["n_periods"] >= 1):
            raise spicerun.BenchError(f"noise: {path}, corner {corner}: a value out of range")
    return out


def lock_text(loop_dir, label):
    """The lock file's text from a loop bench run's folder (spec/loop: CORNER/command.log)."""
    rows = []
    for corner in sorted(os.listdir(loop_dir)):
        log = os.path.join(loop_dir, corner, "command.log")
        if not os.path.exists(log):
            continue
        with open(log) as fh:
            fig = measure.parse_figures(fh.read(), ["lock_n", "lock_coarse", "lock_fine"])
        rows.append(f"{corner} {int(fig['lock_n'])} {int(fig['lock_coarse'])} {int(fig['lock_fine'])}")
    if not rows:
        raise spicerun.BenchError(f"noise lock: no CORNER/command.log under {loop_dir}")
    return "\n".join([f"# written by `python3 benches/noise.py lock LOOP_DIR LABEL` from bench loop's "
                      f"800 MHz lock codes (its own table), {label}: write it again that way, not by hand",
                      "# " + " ".join(name for name, _ in LOCK_FIELDS)] + rows) + "\n"


# ---- the decks ----


def pad_edge(k, period=1 / FREQ):
    """The pad's k-th rising edge at 50 % (the source's, k from 0)."""
    return START + period / 4 + lb.RISE / 2 + k * period


def circuit(lock, core_file, vdd, title, freq=FREQ):
    """Sources, buffers and the path (no kicks, no control)."""
    period = 1 / freq
    c, f = lock["coarse"], lock["fine"]
    cells = written_cells([c // 2])
    lines = [spicerun.preamble(title), f".include {core_file}",
             ".option method=trap klu bypass=1",
             "Vdd vpwr 0 {vdd}", "Vss vss 0 0",
             f"Vclk src 0 PULSE(0 {{vdd}} {START + period / 4:.6e} {lb.RISE:.3e} {lb.RISE:.3e} "
             f"{period / 2 - lb.RISE:.6e} {period:.6e})", "Rsrc src pad 50"]
    lines += tieoff.frozen_code_lines(cells, c, f, vdd, pad_edge(2, period))
    return lines


def control(name, t_end, probes, period=1 / FREQ):
    step = period / STEP_FRAC
    vec = " ".join(f"v({p})" for p in probes)
    return [".control", "set num_threads=1", "option noinit", f"save {vec}",
            f"tran {step:.4e} {t_end:.6e} 0 {step:.4e} uic", f"wrdata {name}.dat {vec}",
            "rusage all", f"echo {name}_done = 1", ".endc", ".end", ""]


def timing_probes(nodes):
    out = ["pad", "leaf3"]
    for node, gate, *_ in nodes.values():
        for p in (node, gate):
            if p not in out:
                out.append(p)
    return out


def timing_deck(lock, core_file, vdd, nodes):
    t_end = pad_edge(K_SETTLE + 1) + (lock["n_periods"] + 1) / FREQ
    return "\n".join(circuit(lock, core_file, vdd, "noise bench: timing run, no kicks")
                     + control("timing", t_end, timing_probes(nodes)))


def kick_plan(nodes, timing):
    """[(cycle, class, tau in s from the cycle's pad edge, q)] for the kick run; timing:
    {class: (t_c, s, m)}. A kick in cycle k at a node m periods behind its launch moves the
    far-leaf edge of pad edge k - m: cycles and the edges they reach both rise strictly, so each
    kick has its own cycle and its own far-leaf edge (edges skipped where m falls stay kick-free)."""
    order = [(cls, off, nodes[cls][3]) for cls in nodes for off in OFFSETS]
    order += [(cls, 0.0, 2 * nodes[cls][3]) for cls in ("coarse_y", "fine_n")]
    plan, hit, cyc = [], K_SETTLE + N_REF - 1, K_SETTLE + N_REF - 1
    for cls, off, q in order:
        t_c, s, m = timing[cls]
        hit = max(hit + 1, cyc + 1 - m)
        cyc = hit + m
        plan.append((cyc, cls, t_c + off * s, q))
    return plan


def kick_deck(lock, core_file, vdd, nodes, plan):
    lines = circuit(lock, core_file, vdd, "noise bench: impulse sensitivity, one charge kick a cycle")
    for i, (k, cls, tau, q) in enumerate(plan):
        t0 = pad_edge(k) + tau - KICK_W / 2
        amp = q / KICK_W
        lines.append(f"* kick {i}: {cls}, cycle {k}, {q * 1e15:.2f} fC")
        lines.append(f"Ik{i} 0 {nodes[cls][0]} PWL(0 0 {t0:.6e} 0 {t0 + 1e-13:.6e} {amp:.6e} "
                     f"{t0 + KICK_W - 1e-13:.6e} {amp:.6e} {t0 + KICK_W:.6e} 0)")
    last = plan[-1][0] + N_REF
    t_end = pad_edge(last) + (lock["n_periods"] + 1) / FREQ
    return "\n".join(lines + control("kicks", t_end, ["pad", "leaf3"]))


def noise_deck(header, vdd, nodes, plan, bias):
    """One small circuit a (kick, device): the device, its gate and drain held at the timing run's
    voltages at the kick's tau, the drain through a 0 V sense source whose current a CCVS gives
    as a voltage; `noise` on each, at F_LO_N and F_HI_N."""
    lines = ["* noise bench: drain current noise of each kicked node's driver at its bias points",
             f".include {header}", "Vdd vdd 0 {vdd}"]
    runs = []
    for i, (k, cls, tau, q) in enumerate(plan):
        vg, vd = bias[i]
        for j, (model, w, l, m) in enumerate(nodes[cls][4]):
            tag = f"{i}_{j}"
            bulk = "0" if "nfet" in model else "vdd"
            src = "0" if "nfet" in model else "vdd"
            lines += [f"Vg{tag} g{tag} 0 {vg:.6f} ac 1", f"Vd{tag} dd{tag} 0 {vd:.6f}",
                      f"Vs{tag} dd{tag} d{tag} 0",
                      f"XM{tag} d{tag} g{tag} {src} {bulk} {model} w={w} l={l} m={m} "
                      f"ad={0.29 * w} as={0.29 * w} pd={2 * (w + 0.29)} ps={2 * (w + 0.29)}",
                      f"H{tag} o{tag} 0 Vs{tag} 1", f"Ro{tag} o{tag} 0 1e12"]
            runs.append(tag)
    lines += [".control", "set num_threads=1", "set sqrnoise"]
    for n, tag in enumerate(runs):
        # each noise run makes two plots: the spectrum (noise{2n+1}) and the integral
        lines += [f"noise v(o{tag}) Vg{tag} lin 2 {F_LO_N:.3e} {F_HI_N:.3e}",
                  f"let lo = noise{2 * n + 1}.onoise_spectrum[0]",
                  f"let hi = noise{2 * n + 1}.onoise_spectrum[1]",
                  f"echo nz {tag} $&lo $&hi"]
    lines += ["echo noise_done = 1", ".endc", ".end", ""]
    return "\n".join(lines), runs


# ---- the measurement ----


def crossing_after(t, v, level, edge, t0):
    x = measure.crossings(t, v, level, edge)
    x = x[x > t0]
    if x.size == 0:
        raise measure.MeasureError(f"noise: no {edge} crossing after {t0 * 1e9:.3f} ns")
    return float(x[0])


def node_timing(d, nodes, vdd, k, period=1 / FREQ):
    """{class: (t_c, s, m)}: the node's crossing t_c after pad edge k (steady state, modulo a
    period), its 10-90 % transition time s, and m, the whole periods between the launching pad
    edge and the node's crossing (from edge 0's passage: the clock is still before it), so that a
    kick at pad edge k + t_c moves the far-leaf edge of pad edge k - m."""
    t, out = d["time"], {}
    for cls, (node, _, edge, *_rest) in nodes.items():
        d0 = crossing_after(t, d[node], vdd / 2, edge, pad_edge(0, period) - period / 4) - pad_edge(0, period)
        m = int(math.floor(d0 / period))
        t_edge = pad_edge(k, period)
        t50 = crossing_after(t, d[node], vdd / 2, edge, t_edge + d0 - m * period - period / 2)
        lo, hi = (0.1, 0.9) if edge == "rise" else (0.9, 0.1)
        a = crossing_after(t, d[node], lo * vdd, edge, t50 - period / 2)
        b = crossing_after(t, d[node], hi * vdd, edge, a)
        if not a <= t50 <= b or b - a > period / 2:
            raise measure.MeasureError(f"noise: {cls}'s edge is not monotonic")
        out[cls] = (t50 - t_edge, b - a, m)
    return out


def bias_points(d, nodes, plan, k_timing):
    """(gate, drain) voltages of each kick's node at its tau, read in the timing run's cycle."""
    t = d["time"]
    out = []
    for _, cls, tau, _ in plan:
        at = pad_edge(k_timing) + tau
        if not t[0] <= at <= t[-1]:
            raise measure.MeasureError("noise: a kick's tau lies outside the timing run")
        node, gate = nodes[cls][0], nodes[cls][1]
        out.append((float(np.interp(at, t, d[gate])), float(np.interp(at, t, d[node]))))
    return out


def leaf_delays(d, vdd, n_cycles, n_periods, period=1 / FREQ):
    """Far-leaf rising edge less pad edge, for cycles 0 .. n_cycles - 1 (pad edge k pairs with the
    far-leaf edge n_periods later, found as the first leaf edge after the pad edge plus
    (n_periods - 1/2) T... checked to be one a cycle)."""
    x = measure.crossings(d["time"], d["leaf3"], vdd / 2, "rise")
    out = []
    for k in range(n_cycles):
        pe = pad_edge(k, period)
        sel = x[(x > pe + (n_periods - 0.5) * period) & (x <= pe + (n_periods + 0.5) * period)]
        if sel.size != 1:
            raise measure.MeasureError(f"noise: {sel.size} far-leaf edges for pad edge {k}, not one")
        out.append(sel[0] - pe)
    return np.array(out)


def sensitivities(delays, plan, lag, first_ref=K_SETTLE):
    """h (s/C) of each kick (a kick in cycle k at a node lag[class] periods behind its launch
    moves the far-leaf edge of pad edge k - lag), the kick-free launches' mean delay and spread
    (every launch from first_ref on that no kick reaches); fails on fewer than two, or a kick
    whose launch has no far-leaf edge."""
    hit = [k - lag[cls] for k, cls, _, _ in plan]
    if len(set(hit)) != len(hit):
        raise measure.MeasureError("noise: two kicks reach the same far-leaf edge")
    if min(hit) < 0 or max(hit) >= len(delays):
        raise measure.MeasureError("noise: a kicked edge has no far-leaf edge in the run")
    ref = [k for k in range(first_ref, len(delays)) if k not in set(hit)]
    if len(ref) < 2:
        raise measure.MeasureError("noise: fewer than two kick-free cycles")
    # the kick-free delays drift slowly as the path settles (0.08 ps over the run at tt, development
    # run): the reference is a straight line through them, its residuals' spread the figure
    slope, icpt = np.polyfit(np.asarray(ref, float), delays[ref], 1)
    spread = float(np.ptp(delays[ref] - (slope * np.asarray(ref) + icpt)))
    base = float(np.mean(delays[ref]))
    h = [(delays[j] - (slope * j + icpt)) / q for j, (_, _, _, q) in zip(hit, plan)]
    return np.array(h), base, spread


def parse_noise(text, runs):
    """{tag: (S at F_LO_N, S at F_HI_N)} from the noise run's log; fails on a missing, repeated
    or garbled line, or a density that is not positive."""
    out = {}
    for ln in text.splitlines():
        w = ln.split()
        if w[:1] != ["nz"]:
            continue
        if len(w) != 4:
            raise measure.MeasureError(f"noise: garbled noise line '{ln.strip()}'")
        try:
            a, b = float(w[2]), float(w[3])
        except ValueError as exc:
            raise measure.MeasureError(f"noise: garbled noise line '{ln.strip()}'") from exc
        if not (a > 0 and b > 0 and math.isfinite(a) and math.isfinite(b)):
            raise measure.MeasureError(f"noise: density not positive in '{ln.strip()}'")
        if w[1] in out:
            raise measure.MeasureError(f"noise: {w[1]} twice in the noise log")
        out[w[1]] = (a, b)
    missing = [r for r in runs if r not in out]
    if missing:
        raise measure.MeasureError(f"noise: no noise line for {missing[:3]} ({len(missing)} missing)")
    return out


def split_white_flicker(s_lo, s_hi, f_lo=F_LO_N, f_hi=F_HI_N):
    """(A, B) of S(f) = A + B / f through the two points; A and B at least 0."""
    b = max((s_lo - s_hi) / (1 / f_lo - 1 / f_hi), 0.0)
    a = max(s_hi - b / f_hi, 0.0)
    return a, b


def integrate(taus, h, y, t_c, s):
    """Trapezoid of y over tau with the end points t_c - END_BEFORE s and t_c + END_AFTER s,
    where y is 0 (h is 0 there)."""
    x = np.concatenate([[t_c - END_BEFORE * s], taus, [t_c + END_AFTER * s]])
    z = np.concatenate([[0.0], y, [0.0]])
    if np.any(np.diff(x) <= 0):
        raise measure.MeasureError("noise: kick times not inside the node's window in order")
    return float(np.trapezoid(z, x))


def jitter_sum(parts, counts, f_ref=FREQ, f_lo=F_LO):
    """The sum (module docstring). parts: {class: {"t_c": s, "s": s, "taus": [...], "h": [...],
    "devices": {dev: ([A...], [B...])}}}, one h and one A, B a tau; counts: nodes a class.
    Returns {"white": s^2 by class, "flicker": s^2 by class, "by_device": {dev class: s^2}}."""
    white, flick, by_dev = {}, {}, {}
    band = math.log((f_ref / 2) / f_lo)
    if band <= 0:
        raise ValueError("the flicker band is empty")
    for cls, p in parts.items():
        n = counts[cls]
        if n < 0:
            raise ValueError(f"{cls}: negative node count")
        taus, h = np.asarray(p["taus"], float), np.asarray(p["h"], float)
        w_sum = f_sum = 0.0
        for dev, (a, b) in p["devices"].items():
            w = integrate(taus, h, h ** 2 * np.asarray(a, float) / 2, p["t_c"], p["s"])
            g = integrate(taus, h, h * np.sqrt(np.asarray(b, float)), p["t_c"], p["s"])
            f = g ** 2 * band
            w_sum += n * w
            f_sum += n * f
            by_dev[dev] = by_dev.get(dev, 0.0) + n * (w + f)
        white[cls], flick[cls] = w_sum, f_sum
    return {"white": white, "flicker": flick, "by_device": by_dev}


def worst(values):
    """The largest value and its key; fails on none."""
    if not values:
        raise ValueError("nothing to take the worst of")
    k = max(values, key=lambda x: values[x])
    return k, values[k]


def plot(path, rows, title):
    """Bar chart of the rms parts (ps) by source: rows [(label, white ps, flicker ps)]."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    labels = [r[0] for r in rows]
    x = np.arange(len(rows))
    fig, ax = plt.subplots(figsize=(6.4, 3.2), dpi=80)
    ax.bar(x - 0.2, [r[1] for r in rows], 0.4, label="white (thermal)")
    ax.bar(x + 0.2, [r[2] for r in rows], 0.4, label="flicker")
    ax.set_xticks(x)
    ax.set_xticklabels(labels, rotation=30, ha="right", fontsize=8)
    ax.set_ylabel("rms jitter at the far leaf (ps)")
    ax.set_title(title, fontsize=8)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(args):
    if args[:1] == ["lock"]:
        if len(args) != 3:
            raise ValueError("lock LOOP_DIR LABEL")
        print(lock_text(args[1], args[2]), end="")
        return 0
    if args:
        raise ValueError(f"unknown arguments {args}: none or 'lock LOOP_DIR LABEL'")
    e = spicerun.env()
    corner, vdd, run = e["SIGNOFF_CORNER"], e["vdd"], e["SIGNOFF_DIR"]
    locks = read_lock()
    if corner not in locks:
        raise spicerun.BenchError(f"noise: no lock codes for corner {corner} in {LOCK_FILE}")
    lock = locks[corner]
    nodes = kicked_nodes(lock["coarse"])
    core = os.path.join(run, "core_idle.spice")
    print(f"# idle part tied off: {tieoff.write_core_idle(e['SIGNOFF_NETLIST'], [lock['coarse'] // 2], core)}")
    spicerun.run(timing_deck(lock, core, vdd, nodes), "timing", timeout_s=3600)
    probes = timing_probes(nodes)
    dt = measure.read_wrdata(os.path.join(run, "timing.dat"), probes)
    timing = node_timing(dt, nodes, vdd, K_SETTLE)
    plan = kick_plan(nodes, timing)
    bias = bias_points(dt, nodes, plan, K_SETTLE)
    ntext, runs = noise_deck(e["SIGNOFF_HEADER"], vdd, nodes, plan, bias)
    nlog, _ = spicerun.run(ntext, "sources", timeout_s=1800)
    dens = parse_noise(nlog, runs)
    spicerun.run(kick_deck(lock, core, vdd, nodes, plan), "kicks", timeout_s=3600)
    dk = measure.read_wrdata(os.path.join(run, "kicks.dat"), ["pad", "leaf3"])
    delays = leaf_delays(dk, vdd, plan[-1][0] + N_REF + 1, lock["n_periods"])
    h, base, spread = sensitivities(delays, plan, {c: timing[c][2] for c in nodes})
    # linearity: the 2q kicks against the 1q kick at the same tau (OFFSETS' 0)
    lin = []
    for i, (k, cls, tau, q) in enumerate(plan):
        if q != nodes[cls][3]:
            j = next(m for m, p in enumerate(plan) if p[1] == cls and p[2] == tau and p[3] == nodes[cls][3])
            lin.append(abs(h[i] / h[j] - 1) if h[j] != 0 else float("inf"))
    lin_worst = max(lin)
    parts = {}
    for cls in nodes:
        idx = [i for i, p in enumerate(plan) if p[1] == cls and p[3] == nodes[cls][3]]
        devs = {}
        for j, (model, *_r) in enumerate(nodes[cls][4]):
            kind = "nfet" if "nfet" in model else "pfet"
            ab = [split_white_flicker(*dens[f"{i}_{j}"]) for i in idx]
            devs[kind] = ([a for a, _ in ab], [b for _, b in ab])
        parts[cls] = {"t_c": timing[cls][0], "s": timing[cls][1], "taus": [plan[i][2] for i in idx],
                      "h": [h[i] for i in idx], "devices": devs}
    counts = class_counts(lock["coarse"])
    res = jitter_sum(parts, counts)
    res_alt = jitter_sum(parts, counts, f_lo=F_LO_ALT)
    white, flick = sum(res["white"].values()), sum(res["flicker"].values())
    ps = lambda v: math.sqrt(v) * 1e12  # noqa: E731
    print(f"# noise bench, {corner} ({vdd} V), 800 MHz, lock codes N {lock['n_periods']} coarse "
          f"{lock['coarse']} fine {lock['fine']} (benches/noise_lock.txt); fine line extracted, the rest "
          "schematic, idle part tied off; largest step T/200; this run")
    print("# AN ESTIMATE from impulse sensitivity (charge kicks in one transient) and .noise at the "
          "transient's bias points (quasi-static), drain current noise of each node's driver; classes "
          "share a kicked node's figures; flicker over "
          f"{F_LO / 1e6:.0f} MHz .. {F_HI / 1e6:.0f} MHz (module docstring lists the assumptions)")
    for i, (k, cls, tau, q) in enumerate(plan):
        print(f"# kick {i}: {cls} cycle {k} tau {tau * 1e12:.1f} ps (crossing {timing[cls][0] * 1e12:.1f}, "
              f"s {timing[cls][1] * 1e12:.1f}) q {q * 1e15:.2f} fC: h {h[i] * 1e12 / 1e15:.4f} ps/fC")
    print(f"rj_rms_ps = {ps(white + flick):.4f}")
    print(f"rj_white_ps = {ps(white):.4f}")
    print(f"rj_flicker_ps = {ps(flick):.4f}")
    print(f"rj_flicker_1mhz_ps = {ps(sum(res_alt['flicker'].values())):.4f}")
    order = sorted(nodes, key=lambda c: -(res["white"][c] + res["flicker"][c]))
    for cls in order:
        print(f"rj_{cls}_ps = {ps(res['white'][cls] + res['flicker'][cls]):.4f}   "
              f"# {counts[cls]} nodes; white {ps(res['white'][cls]):.4f}, flicker {ps(res['flicker'][cls]):.4f}")
    for dev, v in sorted(res["by_device"].items()):
        print(f"rj_{dev}_ps = {ps(v):.4f}")
    for cls in nodes:
        print(f"h_peak_{cls}_ps_per_fc = {max(abs(x) for x in parts[cls]['h']) * 1e-3:.4f}")
    print(f"linearity_worst = {lin_worst:.4f}")
    print(f"ref_spread_ps = {spread * 1e12:.4f}")
    print(f"path_delay_ns = {base * 1e9:.4f}")
    print(f"coarse = {lock['coarse']}\nfine = {lock['fine']}\nn_periods = {lock['n_periods']}")
    if lin_worst > LINEARITY_MAX:
        raise measure.MeasureError(f"noise: the 2q kicks are {lin_worst:.2f} off linear (over {LINEARITY_MAX})")
    plot(os.path.join(run, "noise_by_source.png"),
         [(c, ps(res["white"][c]), ps(res["flicker"][c])) for c in order],
         f"random jitter by source, estimate, {corner}, 800 MHz, lock codes ({lock['coarse']}, {lock['fine']})")
    print(f"cpu_s = {spicerun.cpu_children():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spicerun.BenchError, measure.MeasureError, ValueError, StopIteration) as exc:
        print(f"noise bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
