"""Delay-line sweeps on transistors: shared by the line bench and the loop bench.

The circuit is `dll_path` (spice/dll_core.spice): receiver, coarse line, tap
tree, fine line, spine with its leaf loads, both feeders and the divider, all
transistors. A continuous clock drives it through 50 ohm with 60 ps edges. For
a sweep, the coarse selects and fine bank gates are driven by the bench through
kit buffers (standing in for code_reg), stepping through a schedule of codes;
each code is held for a few periods and only edges that passed the changed
gates after the change are measured.

Delays, 50 % to 50 %:
  D1(c)    = tree_out - rx_out   (receiver output through tap c and the tree)
  D2(f)    = leaf3 - tree_out    (fine line at code f, spine, far leaf)
  D(c, f)  = D1(c) + D2(f)       (rx_out to the far leaf)
Each edge is paired with the input edge that gives the delay closest to the
previous segment's (codes step by much less than half a period), starting from
index pairing at t = 0, where the whole path starts idle.
"""
import os

import numpy as np

import measure
import spicerun

NCOARSE = 64
FINE_GATES = ["fb0", "fb1", "fb2", "fb3", "fb4", "fb5a", "fb5b"]
RISE = 60e-12  # source edge (10-90 % ~ 48 ps), as the architecture's receiver input


def fine_gate_levels(f):
    """Bank gate levels for fine code f: bit 5 drives both halves of the 32-unit bank."""
    if not 0 <= f <= 63:
        raise ValueError(f"fine code {f} out of range")
    bits = [(f >> b) & 1 for b in range(6)]
    return bits[:5] + [bits[5], bits[5]]


def _pwl(points, vdd):
    """PWL text for a 0/1 sequence of (time, level) changes with 30 ps ramps."""
    out = ["0", f"{points[0][1] * vdd:g}"]
    last = points[0][1]
    for t, lev in points[1:]:
        if lev == last:
            continue
        out += [f"{t:.6e}", f"{last * vdd:g}", f"{t + 30e-12:.6e}", f"{lev * vdd:g}"]
        last = lev
    return " ".join(out)


def sweep_deck(title, freq, schedule, cycles, step_frac=50, probes=()):
    """Deck text for one sweep.

    schedule: list of (coarse_set, fine) held `cycles` periods each, from t = 0.
    Writes wrdata file `<title>.dat` with rx_out, tree_out, leaf3 and any `probes`.
    """
    e = spicerun.env()
    vdd = e["vdd"]
    period = 1.0 / freq
    seg = cycles * period
    t_end = seg * len(schedule) + period
    lines = [spicerun.preamble(f"line sweep {title}", ["spice/dll_core.spice"])]
    lines.append(".option method=trap")
    lines.append("Vdd vdd 0 {vdd}\nVss vss 0 0")
    # clock source: 50 ohm source impedance, 60 ps edges, 50 % duty
    lines.append(f"Vclk src 0 PULSE(0 {{vdd}} {period / 4:.6e} {RISE:.3e} {RISE:.3e} "
                 f"{period / 2 - RISE:.6e} {period:.6e})")
    lines.append("Rsrc src pad 50")
    # code drivers: bench PWL -> kit buffer -> select / bank gate (code_reg's place)
    for i in range(NCOARSE):
        pts = [(k * seg, 1 if i in cs else 0) for k, (cs, _) in enumerate(schedule)]
        lines.append(f"Vs{i} s{i}_d 0 PWL({_pwl(pts, vdd)})")
        lines.append(f"Xbs{i} s{i}_d vss vss vdd vdd sel{i} sky130_fd_sc_hd__buf_2")
    for j, g in enumerate(FINE_GATES):
        pts = [(k * seg, fine_gate_levels(f)[j]) for k, (_, f) in enumerate(schedule)]
        lines.append(f"Vf{g} {g}_d 0 PWL({_pwl(pts, vdd)})")
        lines.append(f"Xb{g} {g}_d vss vss vdd vdd {g} sky130_fd_sc_hd__buf_2")
    taps = spicerun.bus("tap", NCOARSE)
    sels = spicerun.bus("sel", NCOARSE)
    lines.append(f"Xpath pad rx_out tree_out fine_out leaf0 leaf1 leaf2 leaf3 ref_pd fb_pd clk_log "
                 f"{taps} {sels} {' '.join(FINE_GATES)} ck1 ck2 ck3 ck4 vdd vss dll_path")
    lines.append(".control\nset num_threads=1\noption noinit")
    lines.append(f"tran {period / step_frac:.4e} {t_end:.6e} 0 {period / step_frac:.4e}")
    extra = "".join(f" v({p})" for p in probes)
    lines.append(f"wrdata {title}.dat v(rx_out) v(tree_out) v(leaf3){extra}")
    lines.append("echo sweep_done = 1\n.endc\n.end\n")
    return "\n".join(lines), t_end


def measure_sweep(path, vdd, freq, schedule, cycles):
    """Per segment: mean D1 and D2 (seconds), from the sweep's wrdata file."""
    period = 1.0 / freq
    seg = cycles * period
    d = measure.read_wrdata(path, ["rx", "tree", "leaf"])
    t = d["time"]
    rx = measure.crossings(t, d["rx"], vdd / 2, "rise")
    tree = measure.crossings(t, d["tree"], vdd / 2, "rise")
    leaf = measure.crossings(t, d["leaf"], vdd / 2, "rise")
    if min(rx.size, tree.size, leaf.size) < 2:
        raise measure.MeasureError(f"{path}: the line does not toggle (rx {rx.size}, tree {tree.size}, "
                                   f"leaf {leaf.size} rising edges)")
    d1_prev = tree[0] - rx[0]
    d2_prev = leaf[0] - tree[0]
    if d1_prev <= 0 or d2_prev <= 0:
        raise measure.MeasureError(f"{path}: first edges out of order at start-up")
    out = []
    for k in range(len(schedule)):
        t0 = k * seg
        us = tree[(tree >= t0 + 2 * period) & (tree < t0 + seg + 0.3 * period)]
        if us.size == 0:
            raise measure.MeasureError(f"{path}: no settled tree edge in segment {k}")
        d1s, d2s = [], []
        for u in us:
            c1 = u - rx[rx < u]
            c2 = leaf[leaf > u] - u
            if c1.size == 0 or c2.size == 0:
                raise measure.MeasureError(f"{path}: segment {k}: tree edge with no partner")
            d1s.append(c1[np.argmin(np.abs(c1 - d1_prev))])
            d2s.append(c2[np.argmin(np.abs(c2 - d2_prev))])
        d1_prev, d2_prev = float(np.mean(d1s)), float(np.mean(d2s))
        out.append((d1_prev, d2_prev))
    return out


def n_for(d_min, d_max, period, margin):
    """Smallest whole number of periods N with D_min + margin <= N*T <= D_max - margin, or 0."""
    for n in range(1, 16):
        if d_min + margin <= n * period <= d_max - margin:
            return n
    return 0


def write_table(path, header, rows):
    """A small CSV in the run folder (for plots and the datasheet)."""
    with open(path, "w") as fh:
        fh.write(header + "\n")
        for r in rows:
            fh.write(",".join(f"{x:.6g}" if isinstance(x, float) else str(x) for x in r) + "\n")


def run_dir():
    return spicerun.env()["SIGNOFF_DIR"]


def dat(title):
    return os.path.join(run_dir(), f"{title}.dat")
