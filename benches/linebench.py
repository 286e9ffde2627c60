"""Delay-line runs on transistors: shared by the line bench and the loop bench.

The circuit is `dll_path` (spice/dll_core.spice): receiver, coarse line, tap
tree, fine line, spine with its leaf loads, both feeders and the divider, all
transistors, with code_reg's input stage on the taps and fine-node clocks and
its bank-gate drivers (code_reg_load, spice/code_reg.spice), so that the line
carries the loads it has in dll_core and its banks weigh what they weigh there.
A clock drives it through 50 ohm with 60 ps edges.

A run is one transient in one ngspice process, one clock period a code
(run_deck; the comment block above START gives its form). Its plan is a list of
edges (Edge; table_plan, or a plan of that form, which check_plan accepts). The
transient starts from zero (uic) with the clock held low for START; no probed
node may cross mid-supply in the last QUIET_RUN of it, so the first clock edge
launches the first edge everywhere and taps, tree output and far leaf pair with
the receiver's edges by index (measure_run). It ends when the last edge has
reached the far leaf.

Delays, 50 % to 50 %:
  tap(c)   = tap_c - rx_out      (every tap, every edge: index pairing)
  D1(c)    = tap(c) + [tree_out - tap_c]   (through the selected gate and the tree)
  D2(f)    = leaf3 - tree_out    (fine line at code f, spine, far leaf)
  D(c, f)  = D1(c) + D2(f)       (rx_out to the far leaf)
A table at one frequency (table_from_run, Table) takes tap(c) in its own state,
tap c selected (free_steps, select_loads), counts fine bit 5's pick-up at the
tree output in D2 rather than in the tree path (bit_weight_at_tree), and fills
in D2 at the fine codes not measured (fine_fit). measure_table runs a plan and
measures a table at each of its frequencies; model_table turns tables into the
model's table document.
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
RISE = 60e-12  # source edge (10-90 % ~ 48 ps): the reference clock at rx's input


def fine_gate_levels(f, sub=0):
    """Bank gate levels (FINE_GATES' order) for fine code f and sub code `sub`: bit 5 drives both
    halves of the 32-unit bank; sub bit 1 the half-unit bank, bit 0 the quarter-unit bank."""
    if not 0 <= f <= 63:
        raise ValueError(f"fine code {f} out of range")
    if not 0 <= sub <= 3:
        raise ValueError(f"sub code {sub} out of range")
    bits = [(f >> b) & 1 for b in range(6)]
    return bits[:5] + [bits[5], bits[5], (sub >> 1) & 1, sub & 1]


def _control(title, step, t_end, stop, probes=None):
    """The control block's start: one thread, the transient from zero (uic) at largest step
    `step`, and the probes (default: rx_out, tree_out, leaf3, every tap; else the ngspice vectors
    `probes`) written to `<title>.dat`.

    stop: (node, level): the transient ends before t_end once the node rises past the level
    (`stop when`; the node is saved too, as the condition needs). ngspice reports such an end as
    "tran simulation interrupted", which spicerun counts as a failed run, so the tran command's
    messages go to `<title>_tran.log` and every line of it but that one is copied into the log,
    where spicerun reads them as it reads any other."""
    if probes is None:
        probes = "v(rx_out) v(tree_out) v(leaf3)" + "".join(f" v(tap{i})" for i in range(NCOARSE))
    tran = f"tran {step:.4e} {t_end:.6e} 0 {step:.4e} uic"
    node, level = stop
    lines = [".control", "set num_threads=1", "option noinit",
             f"save {probes} v({node})",   # only what is measured: all nodes take gigabytes
             f"stop when v({node}) > {level:.4f}",
             f"{tran} >& {title}_tran.log",
             f'shell grep -v "tran simulation interrupted" {title}_tran.log',
             f"wrdata {title}.dat {probes}"]
    return "\n".join(lines)


def stopped_run_lines(title, step, t_end, saved, vdd):
    """The whole control block of a bench deck that ends on `done` (fine_token_lines): _control
    with the vectors `saved`, then the CPU count and run_done = 1. Returns the lines, .end
    included."""
    return (_control(title, step, t_end, ("done", vdd / 2), saved).split("\n")
            + ["rusage all", "echo run_done = 1", ".endc", ".end", ""])


def rising_from(t, v, vdd, name, start, quiet):
    """Rising edges from `start`; fails if the node crossed mid-supply in the last `quiet`
    before it (not settled when the clock starts)."""
    r = measure.crossings(t, v, vdd / 2, "rise")
    f = measure.crossings(t, v, vdd / 2, "fall")
    moving = np.concatenate([r, f])
    if np.any((moving > start - quiet) & (moving < start)):
        raise measure.MeasureError(f"{name} still moves at the end of the settling time")
    return r[r >= start]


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


# ---- One process: the run plan, its deck and its measurement ------------------------------------
#
# One transient, one ngspice process (set-up paid once), a largest step of T/200 of the faster
# clock throughout, one clock period per code. It starts from zero (uic) with the clock held low
# for START; the bench's flops are held in their preset until RELEASE, so that the settling nodes
# do not clock them. (The DC operating point, tried in place of the settle, lands every inverter
# of the line at mid-supply, a solution of a chain of inverters, and took 32 s; a settle with no
# largest step cannot share a transient with a T/200 part: ngspice fixes the largest step for the
# whole run.) The codes follow the line's own edges, so no code change depends on an estimate of
# a tap's delay:
#   - coarse: every edge passes every tap, so each tap that the plan selects counts the edges
#     itself: a shift register of bench flops (XSPICE d_dff, sensing the tap through an
#     adc_bridge, which draws no current) clocked by the tap's falling edge, whose stage m stands
#     from the tap's (m - 1)-th fall to its m-th; sel_c is the OR of the stages of the edges at
#     c, and drives its tree input as code_reg's select cell does: its inverse (a NOR of the
#     stages) through a bridge into code_reg's output inverter (cr_inv) with the cell's 1 fF of
#     wire. (A kit buf_2 in that place read the line 0.22 ps faster at coarse 17, fine 23, tt,
#     than code_reg's minimum inverter: the leaf gate's select input follows the tap's edge
#     through its own capacitance more on the weaker driver. Development runs on commit eca7e1e,
#     the loop bench's 800 MHz table and a held code.) A select thus moves only while its tap is
#     low, timed by that tap alone, whatever the distance between the old and the new tap. (A
#     token passed from tap to tap, as an earlier form did one tap an edge, needs the new tap's
#     rising edge to come before the old tap's fall: at ss the high phase at tap 57 is 510 ps,
#     against 531 ps for six coarse steps.) The coarse code may stay or walk up from one edge to
#     the next: a move up of s taps lengthens the low phase at the tree output by those s steps;
#     a move down would shorten it by as much, so the walk never goes down.
#   - fine: a token register clocked by tree_out's rising edge names the next edge, and its OR
#     per bank gives the next code; each bank's bench flop takes it when its node's clock ck_k
#     rises (the edge has passed node k), as code_reg's fine cells do, and drives code_reg's own
#     bank-gate driver (code_reg_load's fd input).
#   - end: a third token register, clocked by leaf3's rising edge, counts the edges that have
#     reached the far leaf; the transient stops when the last one has (ngspice's `stop when`), so
#     the run lasts as long as the line at that corner needs and no longer.

START = 4e-9          # first rising clock edge; the circuit settles from zero before it (the
                      # probed nodes last cross mid-supply at 1.42 ns at tt and 1.98 ns at ss:
                      # the far leaf; this form of the bench, development runs on the tree of
                      # commit 4366931)
QUIET_RUN = 1.5e-9    # ... and no probed node may cross mid-supply in the last QUIET_RUN of it
RELEASE = START - 1e-9  # bench flops leave their preset here
DIGITAL_DELAY = 1e-12 # bench flops and gates: clock to output
RUN_AFTER = 12e-9     # the run ends this long after the last edge's launch at the latest (the
                      # last edge at coarse 63 reaches the far leaf after 7.7 ns at ss)
# The fine codes of a table: every bit boundary's two sides (0 and 1, 1 and 2, 7 and 8, 15 and
# 16, 31 and 32, 47 and 48; 2 and 4 with 1 and 8 give node 4's bit weights at code 0) and the
# ends. fine_fit fills in the rest; code 7 is a check that it does not use.
TABLE_FINE = (0, 1, 2, 4, 7, 8, 15, 16, 31, 32, 47, 48, 63)
CHECKS = (7,)


class Edge:
    """One rising clock edge of the run: its time at the source, its period, codes (coarse c, fine
    f, sub code `sub` of the calibration's sub-unit banks) and role ('warm': not measured;
    'bit5': weighs fine bit 5 at the tree output with the edge after it; others are measured)."""
    __slots__ = ("t", "period", "c", "f", "role", "sub")

    def __init__(self, t, period, c, f, role, sub=0):
        self.t, self.period, self.c, self.f, self.role, self.sub = t, period, c, f, role, sub

    def __repr__(self):
        return f"Edge({self.t:.4e}, {self.period:.4e}, {self.c}, {self.f}, {self.role!r}, {self.sub})"


def fine_groups(fine=TABLE_FINE, sub_fine=(0,)):
    """A table's edges as groups of (fine code, sub code), each group held at one coarse code, in
    the order of `fine`: a code of sub_fine alone, then with the half-unit bank, then with the
    quarter-unit bank (code 0's group then takes fine code 1 too: fb0's weight at code 0, the LSB
    that the banks are given in); every other code alone."""
    fine = [int(f) for f in fine]
    if len(set(fine)) != len(fine) or not all(0 <= f <= 63 for f in fine):
        raise ValueError(f"fine codes {fine}: each of 0..63 at most once")
    if any(f not in fine for f in sub_fine) or (0 in sub_fine and 1 not in fine):
        raise ValueError(f"sub-unit banks at {list(sub_fine)}: not among the fine codes {fine} "
                         "(code 0's group needs code 1)")
    out = []
    for f in fine:
        if f == 1 and 0 in sub_fine:
            continue
        if f in sub_fine:
            out.append([(f, 0), (f, SUB_HALF), (f, SUB_QUARTER)] + ([(1, 0)] if f == 0 else []))
        else:
            out.append([(f, 0)])
    return out


def walk_codes(moves):
    """Coarse codes of a walk from 0 up to 63 in `moves` moves, as even as whole taps allow."""
    if moves < 1:
        raise ValueError("a walk from 0 to 63 needs at least one move")
    return [int(round((NCOARSE - 1) * p / moves)) for p in range(moves + 1)]


def timed(codes):
    """Edges from (frequency, c, f, role, sub) in order: the first at START, each next one
    half its own period after the last one's high half (the low half before an edge is its own)."""
    edges = []
    t = START
    for i, (freq, c, f, role, sub) in enumerate(codes):
        period = 1.0 / freq
        if i > 0:
            prev = edges[-1]
            t = prev.t + prev.period / 2 + period / 2
        edges.append(Edge(t, period, c, f, role, sub))
    return edges


def table_plan(freq, fine=TABLE_FINE, sub_fine=(0,), lead=None, tail=()):
    """The edges of a line table at one frequency, in order.

    lead: edges before the table at coarse code 0, as (frequency, fine code, role); by default a
    first edge that is not measured ('warm': the first edges after the start run up to 4 ps
    long), then fine code 63 ('bit5': with the table's first edge, fine code 0 at the same coarse
    code and frequency, it weighs fine bit 5's pick-up at the tree output).
    The table (role 'table'): the groups of fine_groups(fine, sub_fine) in order, one period a
    code, the first group at coarse code 0, each next group at the next code of the walk
    (walk_codes): the coarse code walks up from 0 to 63 in even strides between groups and
    stays within a group, whose edges are weighed against each other.
    tail: edges after the table, as (frequency, fine code, role), each at the next code of the
    walk; the walk ends at 63 on the last group or the last edge of the tail.
    """
    if lead is None:
        lead = [(freq, 63, "warm"), (freq, 63, "bit5")]
    groups = fine_groups(fine, sub_fine)
    walk = walk_codes(len(groups) - 1 + len(tail))
    codes = [(fl, 0, f, role, 0) for fl, f, role in lead]
    for c, g in zip(walk, groups):
        codes += [(freq, c, f, "table", s) for f, s in g]
    for c, (fl, f, role) in zip(walk[len(groups):], tail):
        codes.append((fl, c, f, role, 0))
    edges = timed(codes)
    check_plan(edges)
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


def check_plan(edges):
    """The plan the deck can play: codes in range, the coarse code never going down (the
    comment above), and each 'bit5' edge followed by an edge at its coarse code, frequency and
    sub code whose fine code differs in bit 5."""
    if not edges:
        raise ValueError("an empty plan")
    for e in edges:
        if not (0 <= e.c < NCOARSE and 0 <= e.f <= 63 and 0 <= e.sub <= 3):
            raise ValueError(f"codes ({e.c}, {e.f}, {e.sub}) out of range")
    for a, b in zip(edges, edges[1:]):
        if b.c < a.c:
            raise ValueError(f"coarse {a.c} -> {b.c}: the walk never goes down")
    for j, e in enumerate(edges):
        if e.role == "bit5":
            n = edges[j + 1] if j + 1 < len(edges) else None
            if (n is None or (n.c, n.period, n.sub) != (e.c, e.period, e.sub)
                    or not (n.f ^ e.f) & 32):
                raise ValueError(f"edge {j} ('bit5') is not followed by an edge at its coarse "
                                 "code, frequency and sub code with fine bit 5 changed")


def bench_models(vdd):
    """The bench digital's models: bridges at vdd/2, flops and gates of DIGITAL_DELAY."""
    dly = f"{DIGITAL_DELAY:.1e}"
    out = [f".model adcb adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} "
           f"rise_delay={dly} fall_delay={dly})",
           f".model dacb dac_bridge(out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f} "
           "t_rise=30e-12 t_fall=30e-12)"]
    for ic in (0, 1):
        out.append(f".model dff{ic} d_dff(clk_delay={dly} set_delay={dly} reset_delay={dly} "
                   f"ic={ic} rise_delay={dly} fall_delay={dly})")
    out.append(f".model dor d_or(rise_delay={dly} fall_delay={dly})")
    out.append(f".model dnor d_nor(rise_delay={dly} fall_delay={dly})")
    return out


def fine_token_lines(levels):
    """The bench digital of the fine banks and the run's end, one entry of `levels` (the fine
    gates' levels, fine_gate_levels) an edge: a token register on tree_out (r_j set after edge
    j - 1 has passed tree_out), the next code per gate as the OR of its codes' tokens, a flop per
    gate on its node's clock (its output fd<gate> through a dac bridge); l_j set when edge j has
    reached the far leaf, and `done` with the last one. The last token holds once set, so that
    the last edge's falling half carries that edge's code as every other falling half carries the
    code after it: with every bank switched off behind it, the last edge of the loop bench's table
    at ss (fine 63) left the fine line as a 0.23 ns pulse that the spine did not pass (.ci/run on
    commit d8b2161, the extracted fine line). Needs the bridges, flops (dff0, dff1, held by
    dhold) and d_or of run_deck."""
    n = len(levels)
    preset = {0: "null dhold", 1: "dhold null"}
    out = []
    for j in range(n):
        src = f"dr{j - 1}" if j > 0 else "dzero"
        if j == n - 1 and n > 1:
            out.append(f"arhold [dr{j - 1} dr{j}] drhold dor")
            src = "drhold"
        ic = 1 if j == 0 else 0
        out.append(f"ar{j} {src} dtree {preset[ic]} dr{j} null dff{ic}")
    for g_i, g in enumerate(FINE_GATES):
        on = [f"dr{j}" for j in range(n) if levels[j][g_i]]
        out.append(f"aor{g} [{' '.join(on) if on else 'dzero'} dzero] dn{g} dor")
        ic = levels[0][g_i]
        out.append(f"ab{g} dn{g} dck{GATE_CLOCK[g]} {preset[ic]} db{g} null dff{ic}")
        out.append(f"afd{g} [db{g}] [{g}_d] dacb")
    for j in range(n):
        src = f"dl{j - 1}" if j > 0 else "~dzero"
        out.append(f"al{j} {src} dleaf {preset[0]} dl{j} null dff0")
    out.append(f"adone [dl{n - 1}] [done] dacb")
    return out


def run_deck(title, edges, header=None, step=None):
    """Deck text for one run of `edges`, and its latest end.

    header: a header file in place of the corner's (spicerun.preamble; another supply).
    step: largest time step (default: the shortest period / 200; at T/50 a 64-cell line's delay
    came out 8 % long with +-5 ps of numerical jitter from period to period, at T/200 it is
    steady to 0.1 ps).
    The run stops when the last edge has reached the far leaf, RUN_AFTER after the last
    launch at the latest. Writes wrdata file `<title>.dat` with rx_out, tree_out, leaf3 and
    tap0..tap63.
    """
    check_plan(edges)
    vdd = spicerun.header_vdd(header) if header else spicerun.env()["vdd"]
    if step is None:
        step = min(x.period for x in edges) / 200
    t_end = edges[-1].t + RUN_AFTER
    n = len(edges)
    lines = [spicerun.preamble(f"line run {title}", ["spice/dll_core.spice"], header)]
    lines.append(".option method=trap klu bypass=1")
    lines.append("Vdd vpwr 0 {vdd}\nVss vss 0 0")
    lines.append(f"Vclk src 0 PWL({clock_pwl(edges, vdd, t_end)})")
    lines.append("Rsrc src pad 50")
    taps = spicerun.bus("tap", NCOARSE)
    visited = sorted({e.c for e in edges})
    # a select that the plan never sets is tied low (its leaf gate then passes nothing, as under
    # code_reg's select inverter holding it low, and the run carries 6 MOSFETs fewer for each)
    sels = " ".join(f"sel{c}" if c in visited else "vss" for c in range(NCOARSE))
    # the tap tree's level-1 nodes (its level-2 inverters' outputs), which code_reg's pair
    # captures load
    level1 = spicerun.bus("b1_", NCOARSE // 2)
    lines.append(f"Xpath pad rx_out tree_out fine_out leaf0 leaf1 leaf2 leaf3 ref_pd fb_pd clk_log "
                 f"{taps} {sels} {level1} {' '.join(FINE_GATES)} ck1 ck2 ck3 ck4 pr1 pr2 pr3 pr4 vpwr vss dll_path")
    fd = " ".join(f"fb{b}_d" for b in LOAD_BANKS)
    fb = " ".join(f"fb{b}" for b in LOAD_BANKS)
    lines.append(f"Xcr {level1} ck1 ck2 ck3 ck4 {fd} {fb} pr1 pr2 pr3 pr4 vpwr vss code_reg_load")
    # bench digital: bridges at vdd/2, flops and gates of 1 ps
    lines += bench_models(vdd)
    lines.append(f"Vrel rel 0 PWL(0 {vdd:g} {RELEASE:.6e} {vdd:g} {RELEASE + 30e-12:.6e} 0)")
    dtaps = " ".join(f"dt{c}" for c in visited)
    lines.append(f"aadc [{' '.join(f'tap{c}' for c in visited)} tree_out leaf3 ck1 ck2 ck3 ck4 vss "
                 f"rel] [{dtaps} dtree dleaf dck1 dck2 dck3 dck4 dzero dhold] adcb")
    preset = {0: "null dhold", 1: "dhold null"}    # set, reset: a flop holds its ic until RELEASE
    # coarse: an edge counter on each visited tap, clocked by its falling edges (above): o<c>_m
    # stands from the tap's (m - 1)-th fall to its m-th, while edge m passes it
    for c in visited:
        last = max(j for j, e in enumerate(edges) if e.c == c)
        for m in range(last + 1):
            src = f"do{c}_{m - 1}" if m else "dzero"
            lines.append(f"ao{c}_{m} {src} ~dt{c} {preset[int(m == 0)]} do{c}_{m} null dff{int(m == 0)}")
        held = [f"do{c}_{j}" for j, e in enumerate(edges) if e.c == c]
        lines.append(f"asor{c} [{' '.join(held)} dzero] dsb{c} dnor")
        lines.append(f"asel{c} [dsb{c}] [sb{c}_d] dacb")
        lines.append(f"Xbs{c} sb{c}_d sel{c} vpwr vss cr_inv")
        lines.append(f"Csel{c} sel{c} vss {{1e-15*sw_fox_cap}}")
    lines += fine_token_lines([fine_gate_levels(x.f, x.sub) for x in edges])
    lines.append(_control(title, step, t_end, stop=("done", vdd / 2)))
    lines.append("rusage all")     # time points and analysis time, for the bench's log
    lines.append("echo run_done = 1\n.endc\n.end\n")
    return "\n".join(lines), t_end


def rising_after_start(t, v, vdd, name):
    """Rising edges of a probed node from START; fails if it crossed mid-supply in the last
    QUIET_RUN before START (not settled when the clock starts)."""
    return rising_from(t, v, vdd, name, START, QUIET_RUN)


def last_move(t, v, vdd):
    """Time of the last mid-supply crossing of a node before START (0 if none)."""
    x = np.concatenate([measure.crossings(t, v, vdd / 2, "rise"),
                        measure.crossings(t, v, vdd / 2, "fall")])
    x = x[x < START]
    return float(x.max()) if x.size else 0.0


def measure_run(path, vdd, edges):
    """Per edge of the plan, from the run's wrdata file.

    Returns dict: 'rx' (rx_out rising edge per edge), 'tap' (n x 64 tap delays tap_k - rx_out,
    NaN where the run ended before the edge reached tap k), 'dtree' (tree_out - tap_c of the
    edge's own coarse code), 'd2' (leaf3 - tree_out) and 'settled' (the last mid-supply crossing
    of any probed node before START).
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
    settled = max(last_move(t, d[k], vdd) for k in ["rx", "tree", "leaf"] + taps)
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
    return {"rx": rx, "tap": tapd, "dtree": dtree, "d2": d2, "settled": settled}


# The selected tap's leaf gate loads the coarse line: with tap c selected, its leaf NAND2 switches
# with the tap and loads it through the input's Miller capacitance, and the coarse steps c - 1 ->
# c, c -> c + 1 and c + 1 -> c + 2 read 0.10, 0.57 and 0.12 ps longer than elsewhere (the earlier
# form of the line bench, run at tt on commit e4d6766, schematic: the tap delays of its 64
# diagonal edges by the place of the step relative to the edge's selected tap). A tap's delay thus
# depends on which tap is selected, by up to 0.8 ps: the taps beyond the selected one carry the
# whole of it. The line's delay at code c is that of its own state, c selected. And one edge's
# tap delays scatter about the mean of many by up to +-0.3 ps at the far taps (the same runs),
# while the steps between them hold (free_steps); so a table takes tap c in its own state as
# tap 0 plus the free steps up to c plus the step into the selected tap's extra (select_loads),
# every part a mean over many edges.
SELECT_REACH = (-1, 3)   # an edge at c leaves out the steps j - 1 -> j with c - 1 <= j <= c + 3


def free_steps(tapd, edges, rows):
    """The 63 coarse steps tap(j) - tap(j - 1), j = 1..63, of a line whose selected tap is far
    from them: for each j the mean over the edges `rows` whose selected tap c lies outside
    c + SELECT_REACH. Fails where no edge gives a step."""
    lo, hi = SELECT_REACH
    steps = np.zeros(NCOARSE - 1)
    for j in range(1, NCOARSE):
        v = [tapd[i, j] - tapd[i, j - 1] for i in rows if not edges[i].c + lo <= j <= edges[i].c + hi]
        v = [x for x in v if np.isfinite(x)]
        if not v:
            raise measure.MeasureError(f"no edge gives the coarse step {j - 1} -> {j} away from "
                                       "its selected tap")
        steps[j - 1] = float(np.mean(v))
    return steps


def select_loads(tapd, edges, rows, free):
    """How much longer each step near the selected tap reads than the free step: {k: extra}
    for the step j - 1 -> j with j = c + k, k over SELECT_REACH, c the edge's selected tap; mean
    over the edges `rows` and steps that have one. Fails where none does."""
    lo, hi = SELECT_REACH
    out = {}
    for k in range(lo, hi + 1):
        v = [tapd[i, edges[i].c + k] - tapd[i, edges[i].c + k - 1] - free[edges[i].c + k - 1]
             for i in rows if 1 <= edges[i].c + k < NCOARSE]
        v = [x for x in v if np.isfinite(x)]
        if not v:
            raise measure.MeasureError(f"no edge gives a step at {k:+d} from its selected tap")
        out[k] = float(np.mean(v))
    return out


def bit_weight_at_tree(edges, res, freq=None):
    """Fine bit 5's pick-up at the tree output: tree_out - tap_c of the edge after a 'bit5' edge
    less that of the 'bit5' edge, with the sign of bit 5 set less bit 5 clear (at `freq`, or
    the first pair of the plan). The fine line's first driver loads tree_out through its gate,
    and bit 5's bank on that driver's output moves tree_out by a few tenths of a ps."""
    for j, e in enumerate(edges):
        if e.role == "bit5" and (freq is None or abs(e.period * freq - 1) < 1e-9):
            a, b = res["dtree"][j], res["dtree"][j + 1]
            return float(a - b) if e.f & 32 else float(b - a)
    raise ValueError("the plan has no 'bit5' edge" + (f" at {freq / 1e6:.0f} MHz" if freq else ""))


class Table:
    """A line table at one frequency from one run (table_from_run). Delays in seconds.

    freq       the clock frequency
    tap        tap(c), c = 0..63: rx_out to tap c with tap c selected: tap 0 (mean over the edges
               that select another tap), plus the free steps up to c, plus loads[0]
    free       the 63 free coarse steps of the taps (free_steps)
    loads      the steps near the selected tap less the free ones (select_loads)
    tree       {c: tree(c)}: tree_out - tap_c at the coarse codes visited, mean over the edges
               there, fine bit 5's pick-up (bit5) taken out of edges with bit 5 set, so that it
               is the tree path at fine codes below 32
    d1         D1(c) = tap(c) + tree(c), c = 0..63, tree(c) linear in c between the codes
               visited (the 64 tree paths are one structure, spice/tap_tree.spice); None unless
               0 and 63 were visited
    d2         {f: D2(f)} at the fine codes measured, no calibration bank on: leaf3 - tree_out,
               plus bit5 when fine bit 5 is set, so that D(c, f) = D1(c) + D2(f) is rx_out to
               the far leaf
    d2_fit     D2 at 0..63 (fine_fit), None where the codes measured do not hold FIT_NEEDS
    fit_miss   the fit's largest miss at the CHECKS codes measured (0 when none were)
    grows      whether D2 grows with the code, measured and fitted (None without a fit): a fine
               line that does not is a measured property of the design, not a failed measurement
    sub        {f: (half, quarter)}: each calibration bank's weight at fine code f, D2 with it on
               less D2 of the group's edge at f with neither on
    lsb        the mean fine step (D2(63) - D2(0)) / 63, None unless both were measured
    lsb0       fb0's weight at code 0, D2(1) - D2(0), when the plan weighs the banks at code 0
               (fine_groups: code 1 then stands in code 0's group)
    bit5       fine bit 5's pick-up at the tree output (bit_weight_at_tree)
    cpu_s      CPU seconds of the run's ngspice process (all its frequencies)
    """

    def __init__(self, **kw):
        for k in ("freq", "tap", "free", "loads", "tree", "d1", "d2", "d2_fit", "fit_miss", "grows",
                  "sub", "lsb", "lsb0", "bit5", "cpu_s"):
            setattr(self, k, kw.get(k))


def _at(edges, freq):
    """Indices of the measured edges of the plan at `freq` (all but 'warm')."""
    return [j for j, e in enumerate(edges) if abs(e.period * freq - 1) < 1e-9 and e.role != "warm"]


def table_from_run(edges, res, freq, bit5=None, tree_also=(), fine=TABLE_FINE, checks=CHECKS,
                   cpu_s=None):
    """The Table at `freq` from measure_run's result. bit5: fine bit 5's pick-up at the tree
    output, taken from the plan's 'bit5' edge at this frequency when not given. tree_also:
    other frequencies whose edges give the tree path at coarse codes that `freq`'s edges do
    not visit."""
    rows = _at(edges, freq)
    if not rows:
        raise ValueError(f"the plan has no measured edge at {freq / 1e6:.0f} MHz")
    if bit5 is None:
        bit5 = bit_weight_at_tree(edges, res, freq)
    tapd = res["tap"]

    def by_code(idx, value):
        out = {}
        for j in idx:
            out.setdefault(edges[j].c, []).append(value(j))
        return {c: float(np.mean(v)) for c, v in sorted(out.items())}

    free = free_steps(tapd, edges, rows)
    loads = select_loads(tapd, edges, rows, free)
    tap0 = [tapd[j, 0] for j in rows if edges[j].c > 0]
    if not tap0:
        raise measure.MeasureError("no edge reads tap 0 with another tap selected")
    tap = float(np.mean(tap0)) + np.concatenate([[0.0], np.cumsum(free)]) + loads[0]
    tree = by_code(rows, lambda j: res["dtree"][j] - bit5 * ((edges[j].f >> 5) & 1))
    for f in tree_also:
        for c, x in by_code(_at(edges, f), lambda j: res["dtree"][j] - bit5 * ((edges[j].f >> 5) & 1)).items():
            tree.setdefault(c, x)
    tree = dict(sorted(tree.items()))
    d1 = None
    if 0 in tree and NCOARSE - 1 in tree:
        tc = np.array(list(tree))
        d1 = tap + np.interp(np.arange(NCOARSE), tc, np.array([tree[c] for c in tc]))
    d2 = {}
    for j in rows:
        e = edges[j]
        if e.sub == 0:
            d2.setdefault(e.f, []).append(res["d2"][j] + bit5 * ((e.f >> 5) & 1))
    d2 = {f: float(np.mean(v)) for f, v in sorted(d2.items())}
    sub = {}
    for j in rows:
        e = edges[j]
        if e.sub:
            ref = [i for i in rows if i < j and (edges[i].c, edges[i].f, edges[i].sub) == (e.c, e.f, 0)]
            if not ref:
                raise ValueError(f"edge {j}: a calibration bank at fine {e.f} with no edge before it "
                                 "at that code with neither bank on")
            w = sub.setdefault(e.f, [None, None])
            w[0 if e.sub == SUB_HALF else 1] = float(res["d2"][j] - res["d2"][ref[-1]])
    for f, w in sub.items():
        if None in w:
            raise ValueError(f"fine code {f}: the plan weighs one calibration bank, not both")
    lsb = (d2[63] - d2[0]) / 63 if 0 in d2 and 63 in d2 else None
    lsb0 = d2[1] - d2[0] if 0 in sub and 1 in d2 else None
    d2_fit, miss, grows = None, 0.0, None
    have = [f for f in fine if f in d2]
    if set(FIT_NEEDS) <= set(have):
        d2_fit, miss = fine_fit([d2[f] for f in have], have, [f for f in checks if f in d2],
                                require_growth=False)
        grows = bool(np.all(np.diff(d2_fit) > 0) and np.all(np.diff([d2[f] for f in d2]) > 0))
    return Table(freq=freq, tap=tap, free=free, loads=loads, tree=tree, d1=d1, d2=d2, d2_fit=d2_fit,
                 fit_miss=miss, grows=grows, sub={f: tuple(w) for f, w in sub.items()}, lsb=lsb,
                 lsb0=lsb0, bit5=bit5, cpu_s=cpu_s)


def measure_table(edges, title="table", header=None):
    """Run `edges` (table_plan, or a plan of that form) in one ngspice process and measure it:
    {frequency: Table} for each frequency of the plan, and measure_run's result (its 'settled'
    among them). header: a header file in place of the corner's (another
    supply)."""
    text, _ = run_deck(title, edges, header)
    log, cpu = spicerun.run(text, title)
    measure.parse_figures(log, ["run_done"])
    vdd = spicerun.header_vdd(header) if header else spicerun.env()["vdd"]
    res = measure_run(dat(title), vdd, edges)
    freqs = sorted({round(1 / e.period) for e in edges if e.role != "warm"})
    return {f: table_from_run(edges, res, f, cpu_s=cpu) for f in freqs}, res


def model_table(entries, freq, corner, source, offset_ps=0.0, hyst_ps=0.0):
    """The model's table document (model/line.py) from [(vdd, Table), ...] at one frequency:
    coarse_ps[c] = D1(c) + D2(0), fine_ps[f] = D2(f) - D2(0) from the fit, sub_ps = the half- and
    quarter-unit banks' weights at fine code 0."""
    tabs = []
    for v, t in entries:
        if t.d1 is None or t.d2_fit is None or 0 not in t.sub:
            raise ValueError(f"the table at {v} V lacks D1 at every code, the fitted fine line or "
                             "the calibration banks' weights at fine 0")
        tabs.append({"vdd": round(float(v), 4),
                     "coarse_ps": [round(float(x), 3) for x in (t.d1 + t.d2_fit[0]) * 1e12],
                     "fine_ps": [round(float(x), 3) for x in (t.d2_fit - t.d2_fit[0]) * 1e12],
                     "sub_ps": [round(float(x), 3) for x in np.asarray(t.sub[0]) * 1e12]})
    return {"source": source, "corner": corner, "freq_mhz": freq / 1e6, "offset_ps": offset_ps,
            "hyst_ps": hyst_ps, "tables": tabs}


FIT_NEEDS = (0, 1, 2, 4, 8, 15, 16, 31, 32, 47, 48, 63)


def fine_fit(d2, codes=TABLE_FINE, checks=CHECKS, require_growth=True):
    """D2 at every fine code 0..63 from measurements at `codes`, which must hold 0, 1, 2, 4, 8
    and g, g + 15 for g = 0, 16, 32, 48 (FIT_NEEDS). Returns (d2 at 0..63, largest miss at the
    `checks` codes, 0 when there are none). A fitted line that does not grow with the code fails
    unless require_growth is false.

    The fine line's four nodes take bits 5 (nodes 1 and 2), 4 (node 3) and 0..3 (node 4). D2 at
    every code is the measured D2 of its upper bits (codes 0, 16, 32, 48) plus node 4's bits from
    their weights measured at code 0 (codes 1, 2, 4, 8) with a term for each pair of bits set,
    scaled per upper-bit group so that code g + 15 lands on its measured value.
    Node 4's bits add up to more together than one by one (the loop bench's 800 MHz tables: code
    15 reads 41.5 ps against 40.4 ps from the four weights at tt, development run on the tree of
    commit 298bd74; 62.2 against 59.2 at ss, sign-off run on commit 7b8029d), so the low bits'
    delay in group 0 is F(low) = S + b (S^2 - Q), S the sum of the weights w_k of the bits set
    and Q the sum of their squares (a term for each pair of bits set, none for one bit alone),
    with b such that F(15) lands on code 15's measurement; each group g scales F by
    (D2(g + 15) - D2(g)) / (D2(15) - D2(0)). Every measured code of group 0 and every g and
    g + 15 then land on their measurements. (On the same tables a linear sum scaled to land
    g + 15 missed code 24 or 40 by up to 1.95 ps at ss; the linear sum scaled by code 15 missed
    g + 15 by up to 2.9 ps; this form misses 24 and 40 by 0.08 / 0.35 / 0.19 ps at tt / ss / ff.)"""
    if len(d2) != len(codes):
        raise ValueError(f"{len(d2)} delays for {len(codes)} fine codes")
    if not set(FIT_NEEDS) <= set(codes):
        raise ValueError(f"the fit needs fine codes {sorted(set(FIT_NEEDS) - set(codes))} too")
    m = dict(zip(codes, d2))
    w = [m[1 << b] - m[0] for b in range(4)]
    top = m[15] - m[0]
    b = (top - sum(w)) / (sum(w) ** 2 - sum(x * x for x in w))
    full = np.zeros(64)
    scale = {g: (m[g + 15] - m[g]) / top for g in (0, 16, 32, 48)}
    for f in range(64):
        g, low = f & 0x30, f & 0x0F
        s_low = sum(w[k] for k in range(4) if (low >> k) & 1)
        q_low = sum(w[k] ** 2 for k in range(4) if (low >> k) & 1)
        full[f] = m[g] + scale[g] * (s_low + b * (s_low ** 2 - q_low))
    if require_growth and np.any(np.diff(full) <= 0):
        raise measure.MeasureError("the fitted fine delay does not grow with the code")
    miss = max((abs(full[f] - m[f]) for f in checks), default=0.0)
    return full, miss


def fine_steps(d2_fit, measured):
    """The 63 fine steps D2(f + 1) - D2(f): from the measurements where both codes were
    measured (`measured`, {f: D2}), else from the fitted line d2_fit (64 values)."""
    d2_fit = np.asarray(d2_fit, dtype=float)
    if d2_fit.size != 64:
        raise ValueError("fine table needs 64 codes")
    steps = np.diff(d2_fit)
    for f in range(63):
        if f in measured and f + 1 in measured:
            steps[f] = measured[f + 1] - measured[f]
    return steps


def bit_boundary_dnl(steps):
    """DNL of each of the 63 fine steps against the LSB of the span (their mean), and per bit b
    the step of largest |DNL| among the steps where bit b is the highest bit that changes (f -> f
    + 1 with f + 1 a multiple of 2**b and not of 2**(b + 1)): returns (dnl of the 63 steps,
    [(b, step code, dnl)] for b 0..5)."""
    steps = np.asarray(steps, dtype=float)
    if steps.size != 63:
        raise ValueError("the fine line has 63 steps")
    lsb = steps.sum() / 63
    if lsb == 0:
        raise measure.MeasureError("the fine span is zero")
    dnl = steps / lsb - 1
    per_bit = []
    for b in range(6):
        cand = [f for f in range(63) if (f + 1) % (1 << b) == 0 and (f + 1) % (1 << (b + 1)) != 0]
        worst = max(cand, key=lambda f: abs(dnl[f]))
        per_bit.append((b, worst, float(dnl[worst])))
    return dnl, per_bit
