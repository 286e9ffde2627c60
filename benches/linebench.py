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

The line bench's one-process form (run_plan, run_deck, measure_run) is described at run_deck;
the loop bench's table uses the sweep form above it (sweep_deck, measure_sweep).
"""
import os

import numpy as np

import measure
import spicerun

NCOARSE = 64
FINE_GATES = ["fb0", "fb1", "fb2", "fb3", "fb4", "fb5a", "fb5b", "fbh", "fbq"]
# code_reg_load's bank order (spice/code_reg.spice): its driver inputs fd<bank>, outputs fb<bank>
LOAD_BANKS = ["5a", "5b", "4", "3", "2", "1", "0", "h", "q"]
# the calibration's sub-unit banks on node 4, as a sub code s: bit 1 the half-unit bank (fbh),
# bit 0 the quarter-unit bank (fbq), as in the model's table document (model/line.py)
SUB_HALF, SUB_QUARTER = 2, 1
RISE = 60e-12  # source edge (10-90 % ~ 48 ps), as the architecture's receiver input


def fine_gate_levels(f, sub=0):
    """Bank gate levels (FINE_GATES' order) for fine code f and sub code `sub`: bit 5 drives both
    halves of the 32-unit bank; sub bit 1 the half-unit bank, bit 0 the quarter-unit bank."""
    if not 0 <= f <= 63:
        raise ValueError(f"fine code {f} out of range")
    if not 0 <= sub <= 3:
        raise ValueError(f"sub code {sub} out of range")
    bits = [(f >> b) & 1 for b in range(6)]
    return bits[:5] + [bits[5], bits[5], (sub >> 1) & 1, sub & 1]


def fine_code(x):
    """A schedule's fine entry as (f, sub): a fine code alone, or (fine code, sub code)."""
    return (x, 0) if isinstance(x, (int, np.integer)) else (int(x[0]), int(x[1]))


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
BANK_SETTLE_CODE_REG = 0.8e-9  # the same behind code_reg's own bank-gate drivers: at tt, 800 MHz,
                      # after 31 -> 32 an edge 0.54 ns after the change read D2 2.6 ps long, the
                      # next one (1.79 ns) settled (loop bench's table, development run on the
                      # tree of commit 298bd74); 0.8 ns with 2 periods a code still leaves an
                      # edge in every segment at 600 and 800 MHz (window 0.8 ns .. 2T - FINE_HOLD)
LEAD = 7e-9           # the first code is held this much longer: the first edge must reach tap 63
                      # (about 5.8 ns at ss) within it


def segment(k, seg):
    """Start and end of segment k of a sweep whose codes are held `seg` each."""
    t0 = SETTLE if k == 0 else SETTLE + LEAD + k * seg
    return t0, SETTLE + LEAD + (k + 1) * seg


def sweep_deck(title, freq, schedule, cycles, step_frac=200, code_reg_load=False, header=None):
    """Deck text for one sweep.

    schedule: list of (coarse_set, fine) held `cycles` periods each, from SETTLE (the first
    one LEAD longer); fine is a fine code or (fine code, sub code) (fine_code).
    Largest time step T/200: at T/50 a 64-cell line's delay came out 8 % long with +-5 ps of
    numerical jitter from period to period; at T/200 it is steady to 0.1 ps.
    code_reg_load: add code_reg's input stage on the taps and fine-node clocks and its bank-gate
    drivers (code_reg_load, spice/code_reg.spice) in place of kit buffers, so that the line
    carries the loads it has in dll_core (about 5 ps a coarse cell at tt) and its banks weigh
    what they weigh there (the loop bench's table; the line bench's one-process form below
    always carries them).
    header: a header file in place of the corner's (spicerun.preamble).
    Writes wrdata file `<title>.dat` with rx_out, tree_out, leaf3 and tap0..tap63.
    """
    e = spicerun.env()
    vdd = e["vdd"]
    period = 1.0 / freq
    seg = cycles * period
    t_end = segment(len(schedule) - 1, seg)[1] + 4 * period  # the last segment's edges reach the leaf
    lines = [spicerun.preamble(f"line sweep {title}", ["spice/dll_core.spice"], header)]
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
        pts = [(t, fine_gate_levels(*fine_code(f))[j]) for t, (_, f) in zip(starts, schedule)]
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
    lines.append(_control(title, period / step_frac, t_end))
    lines.append("echo sweep_done = 1\n.endc\n.end\n")
    return "\n".join(lines), t_end


def _control(title, step, t_end):
    """The control block's start: one thread, the transient from zero (uic) at largest step
    `step`, and the probes (rx_out, tree_out, leaf3, every tap) written to `<title>.dat`."""
    probes = "v(rx_out) v(tree_out) v(leaf3)" + "".join(f" v(tap{i})" for i in range(NCOARSE))
    return "\n".join([".control", "set num_threads=1", "option noinit",
                      f"save {probes}",  # only what is measured: all nodes would take gigabytes
                      f"tran {step:.4e} {t_end:.6e} 0 {step:.4e} uic",
                      f"wrdata {title}.dat {probes}"])


def _rising_from(t, v, vdd, name, start, quiet):
    """Rising edges from `start`; fails if the node crossed mid-supply in the last `quiet`
    before it (not settled when the clock starts)."""
    r = measure.crossings(t, v, vdd / 2, "rise")
    f = measure.crossings(t, v, vdd / 2, "fall")
    moving = np.concatenate([r, f])
    if np.any((moving > start - quiet) & (moving < start)):
        raise measure.MeasureError(f"{name} still moves at the end of the settling time")
    return r[r >= start]


def edges_after_settle(t, v, vdd, name):
    """Rising edges after SETTLE; fails if the node moved in the last QUIET of SETTLE."""
    return _rising_from(t, v, vdd, name, SETTLE, QUIET)


def measure_sweep(path, vdd, freq, schedule, cycles, bank_settle=SEL_SETUP):
    """Per segment: (D1, D2) in seconds, and the tap delays tap(c), from the sweep's wrdata file.

    bank_settle: an edge counts for a segment whose fine code changed only if it leaves the tree
    this long after the change (SEL_SETUP for kit buf_2 on the bank gates; code_reg's own gate
    drivers are weaker, see BANK_SETTLE_CODE_REG)."""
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
            if f != before[1] and u <= t0 + bank_settle:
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


# ---- One process for the line bench: the run plan, its deck and its measurement ----------------
#
# One transient, one ngspice process (set-up paid once), a largest step of T/200 of the faster
# clock throughout, one clock period per code. It starts from zero (uic) with the clock held low
# for START, as the sweep form does but shorter; the bench's flops are held in their preset until
# RELEASE, so that the settling nodes do not clock them. (The DC operating point, tried in place of
# the settle, lands every inverter of the line at mid-supply, a solution of a chain of inverters,
# and took 32 s; a settle with no largest step cannot share a transient with a T/200 part:
# ngspice fixes the largest step for the whole run.) The codes follow the line's own edges, so no
# code change depends on an estimate of a tap's delay:
#   - coarse: a select token passed down the taps by two bench flops per tap (XSPICE d_dff,
#     sensing the tap through an adc_bridge, which draws no current): p_k takes sel_{k+1} when
#     tap_k rises, sel_k takes p_k when tap_k falls. sel_k thus holds for edge m + 1 what
#     sel_{k+1} held for edge m, and moves only while tap_k is low. Each select then drives its
#     tree input through a kit buf_2, as in the sweep form.
#   - fine: a token register clocked by tree_out's rising edge names the next edge, and its OR
#     per bank gives the next code; each bank's bench flop takes it when its node's clock ck_k
#     rises (the edge has passed node k), as code_reg's fine cells do, and drives code_reg's own
#     bank-gate driver (code_reg_load's fd input).

START = 9e-9          # first rising clock edge; the circuit settles from zero before it
QUIET_RUN = 2.5e-9    # ... and no probed node may cross mid-supply in the last QUIET_RUN of it
RELEASE = START - 1e-9  # bench flops leave their preset here
DIGITAL_DELAY = 1e-12 # bench flops and gates: clock to output


class Edge:
    """One rising clock edge of the run: its time at the source, its period, codes (coarse c, fine
    f, sub code `sub` of the calibration's sub-unit banks) and role."""
    __slots__ = ("t", "period", "c", "f", "role", "sub")

    def __init__(self, t, period, c, f, role, sub=0):
        self.t, self.period, self.c, self.f, self.role, self.sub = t, period, c, f, role, sub

    def __repr__(self):
        return f"Edge({self.t:.4e}, {self.period:.4e}, {self.c}, {self.f}, {self.role!r}, {self.sub})"


# fine codes at which the line bench weighs the sub-unit banks: code 0 (node 4's other banks off)
# and code 15 (all of them on)
SUB_FINE = (0, 15)


def sub_group():
    """The line bench's sub-unit edges as (fine code, sub code): at each code of SUB_FINE the code
    alone, then with the half-unit bank, then with the quarter-unit bank; after code 0's three,
    fine code 1 (fb0's weight at code 0, the LSB the banks are given in)."""
    out = []
    for f in SUB_FINE:
        out += [(f, 0), (f, SUB_HALF), (f, SUB_QUARTER)]
        if f == 0:
            out.append((1, 0))
    return out


def run_plan(f_main=800e6, f_low=600e6):
    """The line bench's edges, in order.

    Roles: 'warm' (first edge after the operating point: it runs long, not used), 'low'
    (f_low, codes (63, 63) and (63, 0)), 'sub' (f_main, coarse 63, sub_group(): each sub-unit
    bank and fb0 are weighed against an edge one to three periods before them at the same coarse
    code; the first follows the 600 MHz (63, 0) with no bank change), 'delta5' (f_main, (63, 31):
    the tree's pick-up of fine bit 5 through the fine line's input), 'diag' (f_main, (c, c) for
    c = 63 down to 0).
    The coarse code starts at 63 and steps down one tap an edge (the select token); every
    code of the diagonal is a coarse and a fine code at once.
    """
    codes = [(f_low, 63, 63, "warm", 0), (f_low, 63, 63, "low", 0), (f_low, 63, 0, "low", 0)]
    codes += [(f_main, 63, f, "sub", s) for f, s in sub_group()]
    codes += [(f_main, 63, 31, "delta5", 0)]
    codes += [(f_main, c, c, "diag", 0) for c in range(63, -1, -1)]
    edges = []
    t = START
    for i, (freq, c, f, role, sub) in enumerate(codes):
        period = 1.0 / freq
        if i > 0:
            prev = edges[-1]
            t = prev.t + prev.period / 2 + period / 2   # high half of its own, low half of ours
        edges.append(Edge(t, period, c, f, role, sub))
    return edges


def clock_pwl(edges, vdd, t_end):
    """Source waveform: each edge high for half its period; RISE ramps (0-100 %)."""
    pts = ["0", "0"]
    for e in edges:
        r0 = e.t - RISE / 2
        f0 = e.t + e.period / 2 - RISE / 2
        pts += [f"{r0:.6e}", "0", f"{r0 + RISE:.6e}", f"{vdd:g}",
                f"{f0:.6e}", f"{vdd:g}", f"{f0 + RISE:.6e}", "0"]
    pts += [f"{t_end:.6e}", "0"]
    return " ".join(pts)


# bank gate -> the fine node whose clock times its change (fine_line: fb5a on n1, fb5b on n2,
# fb4 on n3, fb0..fb3, fbh and fbq on n4)
GATE_CLOCK = {"fb0": 4, "fb1": 4, "fb2": 4, "fb3": 4, "fb4": 3, "fb5a": 1, "fb5b": 2, "fbh": 4, "fbq": 4}


def lead_count(edges):
    """Number of leading edges at coarse 63 (sel63 is held for them by a preset shift chain)."""
    n = 0
    while n < len(edges) and edges[n].c == 63:
        n += 1
    return n


def check_plan(edges):
    """The plan the deck can play: coarse 63 first, then down one tap an edge."""
    n63 = lead_count(edges)
    if n63 < 1:
        raise ValueError("the run must start at coarse 63")
    for a, b in zip(edges[n63 - 1:], edges[n63:]):
        if b.c != a.c - 1:
            raise ValueError(f"coarse {a.c} -> {b.c}: the select token moves one tap down an edge")
    for e in edges:
        if not 0 <= e.f <= 63:
            raise ValueError(f"fine code {e.f} out of range")
        if not 0 <= e.sub <= 3:
            raise ValueError(f"sub code {e.sub} out of range")


def run_deck(title, edges, drain, step=None):
    """Deck text for one run of `edges`, and its end time.

    drain: time after the last edge's launch for it to reach the far leaf.
    step: largest time step (default: the shortest period / 200).
    Writes wrdata file `<title>.dat` with rx_out, tree_out, leaf3 and tap0..tap63.
    """
    check_plan(edges)
    e = spicerun.env()
    vdd = e["vdd"]
    if step is None:
        step = min(x.period for x in edges) / 200
    t_end = edges[-1].t + drain
    n = len(edges)
    n63 = lead_count(edges)
    lines = [spicerun.preamble(f"line run {title}", ["spice/dll_core.spice"])]
    lines.append(".option method=trap klu bypass=1")
    lines.append("Vdd vpwr 0 {vdd}\nVss vss 0 0")
    lines.append(f"Vclk src 0 PWL({clock_pwl(edges, vdd, t_end)})")
    lines.append("Rsrc src pad 50")
    taps = spicerun.bus("tap", NCOARSE)
    sels = spicerun.bus("sel", NCOARSE)
    lines.append(f"Xpath pad rx_out tree_out fine_out leaf0 leaf1 leaf2 leaf3 ref_pd fb_pd clk_log "
                 f"{taps} {sels} {' '.join(FINE_GATES)} ck1 ck2 ck3 ck4 vpwr vss dll_path")
    fd = " ".join(f"fb{b}_d" for b in LOAD_BANKS)
    fb = " ".join(f"fb{b}" for b in LOAD_BANKS)
    lines.append(f"Xcr {taps} ck1 ck2 ck3 ck4 {fd} {fb} vpwr vss code_reg_load")
    # bench digital: bridges at vdd/2, flops and gates of 1 ps
    dly = f"{DIGITAL_DELAY:.1e}"
    lines.append(f".model adcb adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} "
                 f"rise_delay={dly} fall_delay={dly})")
    lines.append(f".model dacb dac_bridge(out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f} "
                 "t_rise=30e-12 t_fall=30e-12)")
    for ic in (0, 1):
        lines.append(f".model dff{ic} d_dff(clk_delay={dly} set_delay={dly} reset_delay={dly} "
                     f"ic={ic} rise_delay={dly} fall_delay={dly})")
    lines.append(f".model dor d_or(rise_delay={dly} fall_delay={dly})")
    lines.append(f".model dand d_and(rise_delay={dly} fall_delay={dly})")
    dtaps = " ".join(f"dt{i}" for i in range(NCOARSE))
    lines.append(f"Vrel rel 0 PWL(0 {vdd:g} {RELEASE:.6e} {vdd:g} {RELEASE + 30e-12:.6e} 0)")
    lines.append(f"aadc [{taps} tree_out ck1 ck2 ck3 ck4 vss rel] [{dtaps} dtree dck1 dck2 dck3 "
                 "dck4 dzero dhold] adcb")
    preset = {0: "null dhold", 1: "dhold null"}    # set, reset: a flop holds its ic until RELEASE
    # coarse: sel63 held for the n63 leading edges by a chain on tap63 preset to ones
    for i in range(n63):
        nxt = f"dv{i + 1}" if i + 1 < n63 else "dzero"
        lines.append(f"av{i} {nxt} ~dt63 {preset[1]} dv{i} null dff1")
    lines.append("asel63 [dv0] [s63_d] dacb")
    # the token enters tap 62 after the last edge at 63: sel63 now and not next
    nxt = "dv1" if n63 > 1 else "dzero"
    lines.append(f"atok [dv0 ~{nxt}] dq63 dand")
    for k in range(NCOARSE - 2, -1, -1):
        lines.append(f"ap{k} dq{k + 1} dt{k} {preset[0]} dp{k} null dff0")
        lines.append(f"aq{k} dp{k} ~dt{k} {preset[0]} dq{k} null dff0")
        lines.append(f"asel{k} [dq{k}] [s{k}_d] dacb")
    for i in range(NCOARSE):
        lines.append(f"Xbs{i} s{i}_d vss vss vpwr vpwr sel{i} sky130_fd_sc_hd__buf_2")
    # fine: token register on tree_out (r_j set after edge j - 1 has passed tree_out), the next
    # code per gate as the OR of its codes' tokens, a flop per gate on its node's clock
    for j in range(n):
        src = f"dr{j - 1}" if j > 0 else "dzero"
        ic = 1 if j == 0 else 0
        lines.append(f"ar{j} {src} dtree {preset[ic]} dr{j} null dff{ic}")
    levels = [fine_gate_levels(x.f, x.sub) for x in edges]
    for g_i, g in enumerate(FINE_GATES):
        on = [f"dr{j}" for j in range(n) if levels[j][g_i]]
        if on:
            lines.append(f"aor{g} [{' '.join(on)} dzero] dn{g} dor")
        else:
            lines.append(f"aor{g} [dzero dzero] dn{g} dor")
        ic = levels[0][g_i]
        lines.append(f"ab{g} dn{g} dck{GATE_CLOCK[g]} {preset[ic]} db{g} null dff{ic}")
        lines.append(f"afd{g} [db{g}] [{g}_d] dacb")
    lines.append(_control(title, step, t_end))
    lines.append("rusage all")     # time points and analysis time, for the bench's log
    lines.append("echo run_done = 1\n.endc\n.end\n")
    return "\n".join(lines), t_end


def rising_after_start(t, v, vdd, name):
    """Rising edges of a probed node from START; fails if it crossed mid-supply in the last
    QUIET_RUN before START (not settled when the clock starts)."""
    return _rising_from(t, v, vdd, name, START, QUIET_RUN)


def measure_run(path, vdd, edges):
    """Per edge of the plan, from the run's wrdata file.

    Returns dict of arrays over the edges: 'rx' (rx_out rising edge), 'tap' (n x 64 tap
    delays tap_k - rx_out, NaN where the run ended before the edge reached tap k), 'dtree'
    (tree_out - tap_c of the edge's own coarse code), 'd2' (leaf3 - tree_out).
    Edges pair by index: every launched edge reaches rx_out, tree_out and the leaf once, so a
    count that differs (a glitch of a code change, a lost edge) fails.
    """
    n = len(edges)
    taps = [f"tap{i}" for i in range(NCOARSE)]
    d = measure.read_wrdata(path, ["rx", "tree", "leaf"] + taps)
    t = d["time"]
    rx = rising_after_start(t, d["rx"], vdd, "rx_out")
    tree = rising_after_start(t, d["tree"], vdd, "tree_out")
    leaf = rising_after_start(t, d["leaf"], vdd, "leaf3")
    for name, x in (("rx_out", rx), ("tree_out", tree), ("leaf3", leaf)):
        if x.size != n:
            raise measure.MeasureError(f"{path}: {name} has {x.size} rising edges, the run launched {n}")
    src = np.array([e.t for e in edges])
    lag = rx - src
    if np.any(lag <= 0) or np.ptp(lag) > 20e-12:
        raise measure.MeasureError(f"{path}: rx_out edges do not follow the source edge for edge "
                                   f"(receiver delay {lag.min() * 1e12:.0f}..{lag.max() * 1e12:.0f} ps)")
    tapd = np.full((n, NCOARSE), np.nan)
    for k, name in enumerate(taps):
        te = rising_after_start(t, d[name], vdd, name)
        if te.size > n:
            raise measure.MeasureError(f"{path}: {name} has more rising edges than the run launched")
        dd = measure.paired_delays(rx, te)
        if dd.size > 1 and np.ptp(dd) > min(e.period for e in edges) / 4:
            raise measure.MeasureError(f"{path}: {name} delay varies by {np.ptp(dd) * 1e12:.1f} ps: lost edge")
        tapd[:dd.size, k] = dd
    dtree = np.zeros(n)
    for i, e in enumerate(edges):
        if np.isnan(tapd[i, e.c]):
            raise measure.MeasureError(f"{path}: edge {i} did not reach tap {e.c}")
        dtree[i] = tree[i] - (rx[i] + tapd[i, e.c])
    d2 = leaf - tree
    if np.any(dtree <= 0) or np.any(d2 <= 0):
        raise measure.MeasureError(f"{path}: tree or leaf edges out of order")
    return {"rx": rx, "tap": tapd, "dtree": dtree, "d2": d2}


def tap_means(tapd, rows):
    """Mean tap delay per tap over the edges `rows` that reached it; fails if one has none."""
    sub = tapd[rows]
    have = ~np.isnan(sub)
    if not np.all(have.any(axis=0)):
        missing = int(np.argmin(have.any(axis=0)))
        raise measure.MeasureError(f"no edge of the group reached tap {missing}")
    return np.nanmean(sub, axis=0)


def bit_boundary_dnl(d2):
    """DNL of each fine step against the LSB of the span, and per bit b the step of largest |DNL|
    among the steps where bit b is the highest bit that changes (f -> f + 1 with f + 1 a multiple
    of 2**b and not of 2**(b + 1)): returns (dnl of the 63 steps, [(b, step code, dnl)] for b 0..5)."""
    d2 = np.asarray(d2, dtype=float)
    if d2.size != 64:
        raise ValueError("fine table needs 64 codes")
    lsb = (d2[63] - d2[0]) / 63
    if lsb == 0:
        raise measure.MeasureError("the fine span is zero")
    dnl = np.diff(d2) / lsb - 1
    per_bit = []
    for b in range(6):
        steps = [f for f in range(63) if (f + 1) % (1 << b) == 0 and (f + 1) % (1 << (b + 1)) != 0]
        worst = max(steps, key=lambda f: abs(dnl[f]))
        per_bit.append((b, worst, float(dnl[worst])))
    return dnl, per_bit
