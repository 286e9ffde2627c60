"""Delay-line sweeps on transistors: shared by the line bench and the loop bench.

The circuit is `dll_path` (spice/dll_core.spice): receiver, coarse line, tap
tree, fine line, spine with its leaf loads, both feeders and the divider, all
transistors. A clock drives it through 50 ohm with 60 ps edges. For a sweep,
the coarse selects and fine bank gates are driven by the bench through kit
buffers (standing in for code_reg), stepping through a schedule of codes.

Start-up: the transient starts from zero (uic) with the clock held low for
SETTLE; the circuit settles by itself (a DC operating point of this size costs
ngspice about 100 s). The bench checks that no edge moves in the last 3 ns of
SETTLE, so the first clock edge launches the first edge everywhere and taps,
tree output and leaf pair with the receiver's edges by index.

Delays, 50 % to 50 %:
  tap(c)   = tap_c - rx_out      (every tap, every period: index pairing)
  D1(c)    = tap(c) + [tree_out - tap_c]   (through the selected gate and the tree)
  D2(f)    = leaf3 - tree_out    (fine line at code f, spine, far leaf)
  D(c, f)  = D1(c) + D2(f)       (rx_out to the far leaf)
A tree edge counts for a segment only if it passed the selected tap after the
new select had settled (coarse change) and passed the fine nodes while the new
fine code stood (fine change); the tree and fine delays of an edge are paired
by continuity with the previous segment's (codes step by much less than half a
period).
"""
import os

import numpy as np

import measure
import spicerun

NCOARSE = 64
FINE_GATES = ["fb0", "fb1", "fb2", "fb3", "fb4", "fb5a", "fb5b"]
# code_reg_load's bank order (spice/code_reg.spice): its driver inputs fd<bank>, outputs fb<bank>
LOAD_BANKS = ["5a", "5b", "4", "3", "2", "1", "0"]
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


SETTLE = 12e-9        # clock held low while the circuit settles from zero
QUIET = 3e-9          # ... and no edge may move in the last QUIET of it
SEL_SETUP = 0.2e-9    # a select or bank gate settles this long after its code changes (kit buf_2)
FINE_HOLD = 0.4e-9    # an edge needs this long past the tree output to clear the four fine nodes
LEAD = 7e-9           # the first code is held this much longer: the first edge must reach tap 63
                      # (about 5.8 ns at ss) within it


def segment(k, seg):
    """Start and end of segment k of a sweep whose codes are held `seg` each."""
    t0 = SETTLE if k == 0 else SETTLE + LEAD + k * seg
    return t0, SETTLE + LEAD + (k + 1) * seg


def sweep_deck(title, freq, schedule, cycles, step_frac=200, code_reg_load=False):
    """Deck text for one sweep.

    schedule: list of (coarse_set, fine) held `cycles` periods each, from SETTLE (the first
    one LEAD longer).
    Largest time step T/200: at T/50 a 64-cell line's delay came out 8 % long with +-5 ps of
    numerical jitter from period to period; at T/200 it is steady to 0.1 ps.
    code_reg_load: add code_reg's input stage on the taps and fine-node clocks and its bank-gate
    drivers (code_reg_load, spice/code_reg.spice) in place of kit buffers, so that the line
    carries the loads it has in dll_core (about 5 ps a coarse cell at tt) and its banks weigh
    what they weigh there. The line bench leaves both out to halve its CPU time.
    Writes wrdata file `<title>.dat` with rx_out, tree_out, leaf3 and tap0..tap63.
    """
    e = spicerun.env()
    vdd = e["vdd"]
    period = 1.0 / freq
    seg = cycles * period
    t_end = segment(len(schedule) - 1, seg)[1] + 4 * period  # the last segment's edges reach the leaf
    lines = [spicerun.preamble(f"line sweep {title}", ["spice/dll_core.spice"])]
    lines.append(".option method=trap klu bypass=1")
    lines.append("Vdd vpwr 0 {vdd}\nVss vss 0 0")
    # clock source: 50 ohm source impedance, 60 ps edges, 50 % duty, first edge after SETTLE
    lines.append(f"Vclk src 0 PULSE(0 {{vdd}} {SETTLE + period / 4:.6e} {RISE:.3e} {RISE:.3e} "
                 f"{period / 2 - RISE:.6e} {period:.6e})")
    lines.append("Rsrc src pad 50")
    # code drivers: bench PWL -> kit buffer -> select / bank gate (code_reg's place)
    starts = [0.0] + [segment(k, seg)[0] for k in range(1, len(schedule))]
    for i in range(NCOARSE):
        pts = [(t, 1 if i in cs else 0) for t, (cs, _) in zip(starts, schedule)]
        lines.append(f"Vs{i} s{i}_d 0 PWL({_pwl(pts, vdd)})")
        lines.append(f"Xbs{i} s{i}_d vss vss vpwr vpwr sel{i} sky130_fd_sc_hd__buf_2")
    for j, g in enumerate(FINE_GATES):
        pts = [(t, fine_gate_levels(f)[j]) for t, (_, f) in zip(starts, schedule)]
        lines.append(f"Vf{g} {g}_d 0 PWL({_pwl(pts, vdd)})")
        if not code_reg_load:
            lines.append(f"Xb{g} {g}_d vss vss vpwr vpwr {g} sky130_fd_sc_hd__buf_2")
    taps = spicerun.bus("tap", NCOARSE)
    sels = spicerun.bus("sel", NCOARSE)
    lines.append(f"Xpath pad rx_out tree_out fine_out leaf0 leaf1 leaf2 leaf3 ref_pd fb_pd clk_log "
                 f"{taps} {sels} {' '.join(FINE_GATES)} ck1 ck2 ck3 ck4 vpwr vss dll_path")
    if code_reg_load:
        fd = " ".join(f"fb{b}_d" for b in LOAD_BANKS)
        fb = " ".join(f"fb{b}" for b in LOAD_BANKS)
        lines.append(f"Xcr {taps} ck1 ck2 ck3 ck4 {fd} {fb} vpwr vss code_reg_load")
    lines.append(".control\nset num_threads=1\noption noinit")
    probes = "v(rx_out) v(tree_out) v(leaf3)" + "".join(f" v(tap{i})" for i in range(NCOARSE))
    lines.append(f"save {probes}")  # only what is measured: all nodes would take gigabytes
    lines.append(f"tran {period / step_frac:.4e} {t_end:.6e} 0 {period / step_frac:.4e} uic")
    lines.append(f"wrdata {title}.dat {probes}")
    lines.append("echo sweep_done = 1\n.endc\n.end\n")
    return "\n".join(lines), t_end


def edges_after_settle(t, v, vdd, name):
    """Rising edges after SETTLE; fails if the node moved in the last QUIET of SETTLE."""
    r = measure.crossings(t, v, vdd / 2, "rise")
    f = measure.crossings(t, v, vdd / 2, "fall")
    moving = np.concatenate([r, f])
    if np.any((moving > SETTLE - QUIET) & (moving < SETTLE)):
        raise measure.MeasureError(f"{name} still moves at the end of the settling time")
    return r[r >= SETTLE]


def measure_sweep(path, vdd, freq, schedule, cycles):
    """Per segment: (D1, D2) in seconds, and the tap delays tap(c), from the sweep's wrdata file."""
    period = 1.0 / freq
    seg = cycles * period
    taps = [f"tap{i}" for i in range(NCOARSE)]
    d = measure.read_wrdata(path, ["rx", "tree", "leaf"] + taps)
    t = d["time"]
    rx = edges_after_settle(t, d["rx"], vdd, "rx_out")
    tree = edges_after_settle(t, d["tree"], vdd, "tree_out")
    leaf = edges_after_settle(t, d["leaf"], vdd, "leaf3")
    if min(rx.size, tree.size, leaf.size) < 3:
        raise measure.MeasureError(f"{path}: the line does not toggle (rx {rx.size}, tree {tree.size}, "
                                   f"leaf {leaf.size} rising edges)")
    tap_edges = []
    tapd = np.zeros(NCOARSE)
    steady = rx >= SETTLE + LEAD   # after the start-up lead: code_reg's update-pulse flops, when
                                   # present, come out of their power-up state within it
    if not np.any(steady):
        raise measure.MeasureError(f"{path}: no clock edge after the start-up lead")
    for i, name in enumerate(taps):
        te = edges_after_settle(t, d[name], vdd, name)
        dd = measure.paired_delays(rx, te)
        if np.ptp(dd) > period / 4:
            raise measure.MeasureError(f"{path}: {name} delay varies by {np.ptp(dd) * 1e12:.1f} ps: lost edge")
        tapd[i] = dd[steady[:dd.size]].mean()
        tap_edges.append(te)
    c0 = min(schedule[0][0])
    dtree_prev = tree[0] - tap_edges[c0][0]
    d2_prev = leaf[0] - tree[0]
    if dtree_prev <= 0 or d2_prev <= 0:
        raise measure.MeasureError(f"{path}: first edges out of order after the settling time")
    out = []
    for k, (cs, f) in enumerate(schedule):
        t0, t1 = segment(k, seg)
        c = min(cs)  # the rising edge follows the earliest selected tap
        before = schedule[k - 1] if k > 0 else (cs, f)
        after = schedule[k + 1] if k + 1 < len(schedule) else (cs, f)
        dts, d2s = [], []
        for u in tree[(tree > t0) & (tree < t1 + 2 * period)]:
            cand = tap_edges[c][tap_edges[c] < u]
            if cand.size == 0:
                continue
            tau = cand[np.argmin(np.abs(u - cand - dtree_prev))]
            if abs(u - tau - dtree_prev) > period / 4:
                continue      # no tap edge fits: a glitch of a code change, not a clock edge
            if cs != before[0] and tau <= t0 + SEL_SETUP:
                continue      # passed the gate before the new select had settled
            if f != before[1] and u <= t0 + SEL_SETUP:
                continue      # reached the fine nodes before the new banks had settled
            if cs != after[0] and tau >= t1 - 0.05e-9:
                continue      # the select changed before the edge passed the gate
            if f != after[1] and u + FINE_HOLD >= t1:
                continue      # the banks changed before the edge cleared the fine nodes
            c2 = leaf[leaf > u] - u
            if c2.size == 0:
                raise measure.MeasureError(f"{path}: segment {k}: tree edge with no leaf edge")
            dts.append(u - tau)
            d2s.append(c2[np.argmin(np.abs(c2 - d2_prev))])
        if not dts:
            raise measure.MeasureError(f"{path}: no settled edge in segment {k}")
        dtree_prev, d2_prev = float(np.mean(dts)), float(np.mean(d2s))
        out.append((tapd[c] + dtree_prev, d2_prev))
    return out, tapd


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
