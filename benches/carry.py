"""Bench `carry` (design document, Code changes; design review D1, E1, P4, P5, R3): code
changes at every phase of the period, on the clock path and code_reg on transistors, 800 MHz.

The circuit: the clock through 50 ohm with 60 ps edges into dll_path (receiver, coarse line, tap
tree, fine line, spine with its four 100 fF core loads, both feeders and the divider, as in
dll_core) and code_reg, whose inputs the bench drives as the logic does, through the kit buf_2
that dll_core puts on every line from the logic: the code lines, upd and rstn. code_reg is
simulated with its idle part tied off (below); the detector and the retimer, which hang on the
feeders' and the divider's outputs and bear on no edge of the path, are left out.

The landings. The bench plays the logic's part: upd rises with the codes still, stays high for
UPD_HIGH = 3 T, and the codes change in the middle of its low phase (the logic holds them while
upd is high and changes them at the clk_log edge where upd falls); code_reg takes each update on
the reference edge that reaches the selected pair first after its request (code_reg's header).
The strobe repeats every UPD_PERIOD = 4T + T/8, so each landing takes four periods and its phase
against the reference steps by T/8 by itself. Four periods, not two (2T + T/8): a landing holds
its code lines in use until node 4's write pulse ends, which came up to 3.06 T after upd's rise
at ss (this bench at 3T + T/8, development run at ss: node 4's write still on 110 ps after the next
landing's codes moved, 0.15 T before the next upd; tt and ff left 368 and 675 ps), so at 2T + T/8 or
3T + T/8 the next landing's codes would reach node 4's cells while they are written, which the logic
never does (it holds them for the 4 periods that upd is high). The bench fails if a landing's codes
move before node 4's write pulse of the landing before it has ended (code_still_ps below).

Five moves, each at the eight phases: the cycle of five landings below repeats eight times
(40 landings), and since 5 and 8 share no factor, each landing of the cycle falls on all eight
phases T/8 apart. From (C, 31), with F = F_cal of the corner (the line bench's calibration):
  even rounds: (C, 31) -> (C, 32)        fine 31 -> 32 (every fine bit changes)
               (C, 32) -> (C+1, 33-F)    carry: coarse up with the fine code down by F - 1
               (C+1, 33-F) -> (C, 33-F)  coarse move down (across the pair boundary 11 -> 10)
               (C, 33-F) -> (C-1, 32)    borrow: coarse down with the fine code up by F - 1
               (C-1, 32) -> (C, 32)      coarse move up (inside pair 10)
  odd rounds:  the same from (C, 32), with fine 32 -> 31 first, back to (C, 31).
A carry or borrow here changes the coarse and fine codes on one edge exactly as dll_carry's do
(coarse +-1, fine -+(F - 1), net one fine step); the fine code it starts from is 31 or 32, the
heaviest bit boundary, not 63 or 0, so that the cycle closes in five landings. The carries and
borrows at the logic's own codes (C, 63) -> (C+1, 64-F) and (C+1, 0) -> (C, F-1) are in the
make target's sweep (`python3 benches/carry.py sweep GROUP`, `make carry-sweep`), with every bit
boundary and an override walk, at sixteen phases (strobe 4T + T/16; groups low, mid, high,
carry, borrow, walk: sweep_group).

Figures (at the far leaf, leaf3; phases from the far-leaf rising edge before the first
landing's first, which carries the start code's settled delay):
  glitches       far-leaf phases (high or low) shorter than 0.40 T (row carry_glitches)
  phase_min_t    the shortest phase as a share of T (design document, Budgets: at least 0.42 T)
  start_phase_min_t  the shortest phase before the first landing: the clock's start, not counted
                 in the two above (below)
  split_edges    far-leaf rising edges of a landing more than one fine step outside the range
                 between the old and new settled delays (the project's own row, 0;
                 design document, Code changes)
  edge_out_ps    the farthest such an edge lies outside that range (<= 0: inside)
  edges_per_move the most far-leaf edges one landing's change took (edge-to-edge moves of more
                 than half a fine step; 1 = the whole change on one edge)
  phase_min_<kind>_t  the shortest phase inside the landings of each kind, share of T
  landings       landings measured (40)
  set_margin_ps  on a move up (tap c to c + 1), the new select's rise (50 %) before the fall (50 %)
                 of the lower tap, c, that ends the high phase the set came in: the set's margin
                 before the window of both taps high closes, least over the moves up (the cell
                 bench's set_margins; taps and selects of the codes used are saved for it, two
                 vectors a code, six in this bench)
  set_margin_down_ps  the same on a move down (tap c + 1 to c): the lower tap is the new select's
                 own, and its window closes a coarse step sooner after the selected tap's rise
  code_still_ps  the least time from the end of node 4's write pulse (the last cells a landing
                 writes) to the next landing's code change: the bench's own timing, must be > 0
  cpu_s          ngspice's CPU seconds
A landing's edges are the far leaf's rising edges from the one that node 1's clock took the
landing's token on (code_reg's token: one pulse a write) to the one before the next landing's;
ck1's and the far leaf's rising edges are paired by their count from the start. The edge that
carries a write passes the old code on its rising edge and the new on its falling edge (code_reg's
header), so the landing's first rising edge is the old delay and the next ones the new; the old
delay is the edge before the landing's first, the new its last. The change reaches the far leaf
2.3 to 3.2 T after upd's rise at tt (development run), later than the next upd rise, so the
edges are not grouped by upd.

The start. The transient starts from zero (uic) with the clock still and low for START (4 ns, as
the line bench) and the start code held under code_reg's reset from t = 0; no saved node may
cross mid-supply in the last QUIET (1.5 ns) before the source's first edge (the bench fails
otherwise). From an operating point instead, ngspice's gmin stepping at ss -40 C left every node
near mid-supply at t = 0 (rx_out 0.84 V with its input at 0; crossings run, development, tree of
commit 71a9e05), and the start's spurious edges on node 1's clock broke the pairing by count
with the far leaf (failure note carry-crossing-start). Phases count from the far-leaf rising
edge before the first landing's first; the clock's start before it, which no code change makes,
is printed apart (start_phase_min_t): from an operating point its first far-leaf high phase came
to 0.400 T at ss at fine 0, the off banks' bottom plates sitting at ground under high nodes and
pulled below ground on the first fall (failure note carry-sweep-start-phase).

The idle part tied off (a bench may tie off a block's idle part, shown equal on one checked
case: design document, Benches and the loop in two runs; benches/tieoff.py). Only pairs 10 and
11 (taps 20..23) hold a select here, so only their level-1 nodes toggle; the other 30 pair captures
never write, and the select cells that pairs 10 and 11 do not write (all but 19..24) never change,
nor do the tap tree's leaves on those selects and every tree node that only they feed. From the
netlist that signoff supplies, code_reg's idle pairs and select cells become their loads on
code_reg's shared lines (654 MOSFETs in place of 2,006), the tap tree keeps the gates that move and
every tap's riser and leaf gate whole (464 MOSFETs in place of 886: failure note tie-off-idle-leaf);
the idle selects and code lines are held at 0, without buffers (the logic's buf_2 drive only the
lines that move or feed a written cell). The checked case (`make carry-check`: the bench's first ten
landings on dll_core whole, `python3 benches/carry.py check`, and the same ten with the idle part
tied off, `check tied`, their far-leaf rising edges compared one by one, `python3 benches/carry.py
compare DIR_A DIR_B VDD`) is given in the datasheet's section on this bench.

Largest step T/200 (design document, Benches), trap, one thread.
Run: signoff sim signoff/deskew.toml carry --corner tt
`python3 benches/carry.py reread RUN_DIR CORNER VDD [check | sweep GROUP] [--fcal N --step PS]`
prints a finished run's figures again from its waveforms, without ngspice.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cellbench as cb  # noqa: E402
import linebench as lb  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
import tieoff  # noqa: E402
from tieoff import written_cells  # noqa: E402

FREQ = 800e6
STEP_FRAC = 200
COARSE = 21
UPD_PERIOD = 4 + 1 / 8       # periods
UPD_HIGH = 3.0               # periods
FIRST_UPD = 6.0              # periods from the first reference edge to the first upd rise
RESET_END = 2.0              # periods: rstn low until then
TAIL = 3.0                   # periods after the last landing's upd rise + UPD_PERIOD
ROUNDS = 8
CHECK_ROUNDS = 2             # the checked case (dll_core whole): the first ten landings
# F_cal (line bench's calibration, .ci/run on commit 8b6d4d3, schematic, 800 MHz, all eight
# phases) and the fine step (span / 63, the same run), per corner
FCAL = {"tt": 21, "ss": 18, "ff": 28}
FINE_STEP = {"tt": 2.99e-12, "ss": 4.55e-12, "ff": 1.72e-12}
KINDS = ["fine", "carry", "coarse_down", "borrow", "coarse_up"]
SWEEP_PERIOD = 4 + 1 / 16    # the sweep's strobe, periods: sixteen phases T/16 apart
SWEEP_ROUNDS = 16
SWEEP_GROUPS = ["low", "mid", "high", "carry", "borrow", "walk"]
RUN = "carry"
START = lb.START             # the source's first rise at START + T/4; the circuit settles from
                             # zero (uic) with the clock still and low before it
QUIET = 1.5e-9               # no saved node may cross mid-supply in the last QUIET before it


def cycle(fcal, c=COARSE, rounds=ROUNDS):
    """The landings: [(kind, (coarse, fine))], the code each lands on, from (c, 31)."""
    out = []
    for r in range(rounds):
        a, b = (31, 32) if r % 2 == 0 else (32, 31)
        lo = b + 1 - fcal                                  # the fine code a carry lands on
        out += [("fine", (c, b)), ("carry", (c + 1, lo)), ("coarse_down", (c, lo)),
                ("borrow", (c - 1, b)), ("coarse_up", (c, b))]
        assert lo + fcal - 1 == b and lo >= 0
    return out


def start_code():
    return (COARSE, 31)


def kind_of(old, new):
    """A landing's kind from its old and new codes (the sweep's labels)."""
    dc, df = new[0] - old[0], new[1] - old[1]
    if dc == 0:
        return "none" if df == 0 else f"fine_{old[1]}_{new[1]}"
    if df == 0:
        return "coarse_up" if dc == 1 else "coarse_down"
    return "carry" if (dc, df > 0) == (1, False) else "borrow" if (dc, df > 0) == (-1, True) else "mixed"


def walk(a, b, fmax=8):
    """Fine codes from a to b in moves of at most fmax (dll_carry's walk), b included."""
    out, x = [], a
    while x != b:
        x = x + max(-fmax, min(fmax, b - x))
        out.append(x)
    return out


def sweep_group(name, fcal, c=COARSE):
    """One cycle of the make target's sweep (module docstring): (start, [codes]); the cycle's
    length is odd (a landing with no change added where needed), so that over SWEEP_ROUNDS rounds
    at a strobe of 4T + T/16 each landing of the cycle falls on all sixteen phases."""
    if name == "low":
        start, codes = (c, 0), [(c, f) for f in (1, 2, 3, 4, 3, 2, 1, 0)]
    elif name == "mid":
        start, codes = (c, 7), [(c, f) for f in (8, 15, 16, 15, 8, 7)]
    elif name == "high":
        start, codes = (c, 31), [(c, f) for f in (32, 40, 47, 48, 47, 40, 32, 31)]
    elif name == "carry":
        # the logic's own carry, (c, 63) -> (c+1, 64-F), then a coarse move down and the fine
        # code walked back up to 63
        start = (c, 63)
        codes = [(c + 1, 64 - fcal), (c, 64 - fcal)] + [(c, f) for f in walk(64 - fcal, 63)]
    elif name == "borrow":
        # the logic's own borrow, (c+1, 0) -> (c, F-1), then a coarse move up and the fine code
        # walked back down to 0
        start = (c + 1, 0)
        codes = [(c, fcal - 1), (c + 1, fcal - 1)] + [(c + 1, f) for f in walk(fcal - 1, 0)]
    elif name == "walk":
        # an override from (c, 10) to (c+2, 26) and back: one tap an update, then the fine code
        # in moves of at most F_MAX = 8 (dll_carry, design review D4)
        start = (c, 10)
        codes = [(c + 1, 10), (c + 2, 10)] + [(c + 2, f) for f in walk(10, 26)]
        codes += [(c + 1, 26), (c, 26)] + [(c, f) for f in walk(26, 10)]
    else:
        raise ValueError(f"no sweep group {name}")
    if len(codes) % 2 == 0:
        codes.append(codes[-1])
    assert codes[-1] == start
    return start, codes


def sweep_landings(name, fcal, rounds=None):
    start, codes = sweep_group(name, fcal)
    out, old = [], start
    for _ in range(rounds or SWEEP_ROUNDS):
        for code in codes:
            out.append((kind_of(old, code), code))
            old = code
    return start, out


def schedule(period, landings, upd_period=UPD_PERIOD):
    """[(t_upd_rise, t_upd_fall, t_code, code)], times from the first reference edge."""
    out = []
    for k, (_, code) in enumerate(landings):
        t0 = (FIRST_UPD + k * upd_period) * period
        # the codes move in the middle of the low phase before this landing's upd rise
        out.append((t0, t0 + UPD_HIGH * period, t0 - (upd_period - UPD_HIGH) / 2 * period, code))
    return out


PROBES = ["rx", "leaf", "upd", "tk", "ck1", "wc4"]


def probe_names(landings, start=None):
    """PROBES and, for the set's margin on a move up (set_margin_ps), the tap and the select of
    every coarse code the run uses: two more vectors a code (three codes in the bench, two or
    three in the sweep's groups)."""
    used = sorted({c[0] for _, c in landings} | {(start or start_code())[0]})
    return PROBES + [f"tap{c}" for c in used] + [f"sel{c}" for c in used]


def deck(landings, whole=False, freq=FREQ, code_reg_file=None, start=None, upd_period=UPD_PERIOD):
    """The transient deck. whole: dll_core as it stands (the checked case); else dll_path_idle
    with code_reg_idle (code_reg_file: benches/tieoff.py's file, written by the caller) and
    buffers on the moving lines."""
    e = spicerun.env()
    vdd = e["vdd"]
    period = 1 / freq
    first = START + period / 4 + lb.RISE / 2
    sch = schedule(period, landings, upd_period)
    t_end = first + sch[-1][0] + (upd_period + TAIL) * period
    inc = ["spice/dll_core.spice"]
    lines = [spicerun.preamble("carry bench: code changes at every phase", inc)]
    if not whole:
        lines.append(f".include {code_reg_file}")
    lines.append(".option method=trap klu bypass=1")
    lines.append("Vdd vpwr 0 {vdd}\nVss vss 0 0")
    lines.append(f"Vclk src 0 PULSE(0 {{vdd}} {START + period / 4:.6e} {lb.RISE:.3e} {lb.RISE:.3e} "
                 f"{period / 2 - lb.RISE:.6e} {period:.6e})")
    lines.append("Rsrc src pad 50")
    steps = [(0.0, start or start_code())] + [(first + tc, c) for _, _, tc, c in sch]

    def code_pwl(bit_of):
        return cb.pwl([(t, bit_of(c)) for t, c in steps], vdd)

    used = sorted({c[0] for _, c in steps})
    pairs = sorted({c // 2 for c in used})
    cells = written_cells(pairs) if not whole else list(range(64))
    for i in range(64):
        if i in used:
            lines.append(f"Vc{i} csel{i}_in 0 PWL({code_pwl(lambda c, i=i: int(c[0] == i))})")
        elif whole or i in cells:
            lines.append(f"Vc{i} csel{i}_in 0 0")
    for b in range(6):
        lines.append(f"Vf{b} fc{b}_in 0 PWL({code_pwl(lambda c, b=b: (c[1] >> b) & 1)})")
    lines.append("Vfh fch_in 0 0\nVfq fcq_in 0 0")
    wins = [(first + a, first + b) for a, b, _, _ in sch]
    if whole:
        lines += cb.core_lines(vdd, wins, first + RESET_END * period)
    else:
        pts = [(0.0, 0)]
        for a, b in wins:
            pts += [(a, 1), (b, 0)]
        lines.append(f"Vupd upd_in 0 PWL({cb.pwl(pts, vdd)})")
        lines.append(f"Vrst rstn_in 0 PWL({cb.pwl([(0.0, 0), (first + RESET_END * period, 1)], vdd)})")
        lines.append("* the logic's drivers (kit buf_2, as in dll_core) on the lines that move or feed a "
                     "written cell")
        lines += tieoff.idle_core_lines(cells)
    nodes = {"rx": "rx_out", "leaf": "leaf3", "upd": "upd_in", "tk": "xcore.xcr.tk" if whole else "xcr.tk",
             "ck1": "xcore.ck1" if whole else "ck1", "wc4": "xcore.xcr.wc4" if whole else "xcr.wc4"}
    for c in used:
        for n in (f"tap{c}", f"sel{c}"):
            nodes[n] = f"xcore.{n}" if whole else n
    probes = " ".join(f"v({nodes[p]})" for p in probe_names(landings, start))
    lines.append(".control\nset num_threads=1\noption noinit")
    lines.append(f"save {probes}")
    lines.append(f"tran {period / STEP_FRAC:.4e} {t_end:.6e} 0 {period / STEP_FRAC:.4e} uic")
    lines.append(f"wrdata {RUN}.dat {probes}")
    lines.append(f"echo {RUN}_done = 1\n.endc\n.end\n")
    return "\n".join(lines)


def analyse(d, vdd, landings, fine_step, freq=FREQ, upd_period=UPD_PERIOD, start=None):
    """The figures of one run (module docstring) from its waveforms d (PROBES and time).

    A landing's edges are the far leaf's rising edges from the one that node 1's clock took its
    token on to the one before the next landing's: the token (tk) rises once a write, before node
    1's clock rise that takes it (code_reg's header), and ck1's rising edges and the far leaf's
    are paired by their count from the start (both pass whole edges from the first one). The
    old delay of a landing is the far-leaf edge before its first; the new, its last. start: the
    code before the first landing (start_code() if None). With the taps' and selects' waveforms
    (probe_names) it adds set_margin_ps, the least over the moves up."""
    period = 1 / freq
    first = START + period / 4 + lb.RISE / 2
    t = d["time"]
    # the circuit has settled from zero before the clock's first edge (module docstring)
    for name in [k for k in d if k != "time"]:
        x = np.concatenate([measure.crossings(t, d[name], vdd / 2, e) for e in ("rise", "fall")])
        if np.any((x > START - QUIET) & (x < START + period / 4)):
            raise measure.MeasureError(f"carry: {name} still moves {QUIET * 1e9:.1f} ns or less before "
                                       "the clock's first edge (not settled)")
    rx = measure.crossings(t, d["rx"], vdd / 2, "rise")
    rx = rx[rx > START]
    if rx.size < 4:
        raise measure.MeasureError("carry: fewer than four reference edges")
    ck = measure.crossings(t, d["ck1"], vdd / 2, "rise")
    ck = ck[ck > rx[0]]
    lr = measure.crossings(t, d["leaf"], vdd / 2, "rise")
    lf = measure.crossings(t, d["leaf"], vdd / 2, "fall")
    ph_all = measure.phases(lr, lf, rx[0])
    lr = lr[lr > ck[0]] if ck.size else lr
    n = min(ck.size, lr.size)
    lag = measure.paired_delays(ck[:n], lr[:n])
    if lag.max() - lag.min() > 0.4 * period:
        raise measure.MeasureError("carry: node 1's clock and the far leaf do not pair edge for edge "
                                   f"(their delay spans {(lag.max() - lag.min()) * 1e12:.0f} ps)")
    n = int(np.count_nonzero(lr[:n] <= rx[-1] + period / 2))     # the run's last edges: the
    lt, skew = measure.wrap_skew(rx, lr[:n], period)             # reference's span only
    if lt.size != n:
        raise measure.MeasureError("carry: a far-leaf edge before the reference's first")
    tk = measure.crossings(t, d["tk"], vdd / 2, "rise")
    tk = tk[tk > first + (RESET_END + 0.5) * period]
    if tk.size != len(landings):
        raise measure.MeasureError(f"carry: {tk.size} token pulses for {len(landings)} landings")
    e = [int(np.searchsorted(ck[:n], x)) for x in tk]
    if e[0] < 1 or e[-1] >= n - 2 or np.any(np.diff(e) < 2):
        raise measure.MeasureError("carry: a landing's token without two far-leaf edges after it")
    # phases are counted from the far-leaf rising edge before the first landing's first (its old
    # delay): the edges before it are the clock's start from a still clock under the reset,
    # which no landing makes (start_phase_min_t, module docstring)
    t0 = lr[e[0] - 1]
    ph = measure.phases(lr, lf, t0)
    fig = {"glitches": int(np.count_nonzero(ph < 0.40 * period)),
           "phase_min_t": float(ph.min() / period),
           "start_phase_min_t": float(ph_all[:ph_all.size - ph.size].min() / period)
           if ph_all.size > ph.size else float("nan")}
    took, split, dev = [], 0, []
    by_kind = {k: [] for k, _ in landings}
    edges = np.sort(np.concatenate([measure.crossings(t, d["leaf"], vdd / 2, "rise"), lf]))
    edges = edges[edges >= rx[0]]
    durations, ends = np.diff(edges), edges[1:]
    for k in range(len(landings)):
        a, b = e[k], e[k + 1] if k + 1 < len(e) else n
        seen, old = skew[a:b], skew[a - 1]
        new = seen[-1]
        # edges the change took: moves of more than half a fine step from one edge to the next
        took.append(int(np.count_nonzero(np.abs(np.diff(np.concatenate([[old], seen]))) > fine_step / 2)))
        lo, hi = min(old, new), max(old, new)
        out = np.maximum(lo - seen, seen - hi)
        split += int(np.count_nonzero(out > fine_step))
        dev.append(float(out.max()))
        inside = (ends > lt[a]) & (ends <= (lt[b] if b < n else np.inf))
        if np.any(inside):
            by_kind[landings[k][0]].append(durations[inside].min())
    # the bench's own timing: node 4's write pulse (the last cells a landing writes) must end
    # before the next landing's codes move
    wc = measure.crossings(t, d["wc4"], vdd / 2, "fall")
    sch = schedule(period, landings, upd_period)
    still = []
    for k in range(len(landings) - 1):
        w = wc[(wc > tk[k]) & (wc < tk[k + 1])]
        if w.size != 1:
            raise measure.MeasureError(f"carry: landing {k} has {w.size} write pulses on node 4")
        still.append(first + sch[k + 1][2] - w[0])
    fig["code_still_ps"] = min(still) * 1e12
    if min(still) <= 0:
        raise measure.MeasureError("carry: a landing's codes moved before node 4's cells were written "
                                   f"({min(still) * 1e12:.0f} ps): the bench's strobe is too short")
    fig["split_edges"] = split
    fig["edge_out_ps"] = max(dev) * 1e12
    fig["edges_per_move"] = max(took)
    for kind, v in by_kind.items():
        if v:
            fig[f"phase_min_{kind}_t"] = float(min(v) / period)
    fig["landings"] = len(landings)
    # the set's margin before the window closes, on each move up (cellbench.set_margins)
    taps = {int(k[3:]): v for k, v in d.items() if k.startswith("tap")}
    sels = {int(k[3:]): v for k, v in d.items() if k.startswith("sel")}
    dc = [landings[k][1][0] - (landings[k - 1][1] if k else start or start_code())[0]
          for k in range(len(landings))]
    if any(dc):
        if not sels:
            raise measure.MeasureError("carry: coarse moves but no select waveforms")
        sm = cb.set_margins(t, taps, sels, vdd, first + RESET_END * period, period)
        for kind, step_c, name in (("up", 1, "set_margin_ps"), ("down", -1, "set_margin_down_ps")):
            m = [x for _, _, x, k in sm if k == kind]
            if len(m) != dc.count(step_c):
                raise measure.MeasureError(f"carry: {len(m)} moves {kind} seen on the selects, "
                                           f"{dc.count(step_c)} landed")
            if m:
                fig[name] = min(m) * 1e12
    return fig


CONFIG = """# written by `python3 benches/carry.py config` (the Makefile's carry targets write it to
# build/carry.toml): the sign-off configuration with the carry bench's development runs: the
# checked case (dll_core whole) and the sweep's six groups (every bit boundary, the logic's own
# carry and borrow, an override walk; sixteen phases)
include = "signoff/deskew.toml"
[[bench]]
name = "carry_check"
command = "python3 benches/carry.py check"
cell = ["rx", "coarse_line", "tap_tree", "fine_line", "code_reg", "spine", "feed", "pd", "div8", "retimer"]
minutes = 120
[[bench]]
name = "carry_check_tied"
command = "python3 benches/carry.py check tied"
cell = ["rx", "coarse_line", "tap_tree", "fine_line", "code_reg", "spine", "feed", "div8"]
minutes = 60
""" + "".join(f"""[[bench]]
name = "carry_{g}"
command = "python3 benches/carry.py sweep {g}"
cell = ["rx", "coarse_line", "tap_tree", "fine_line", "code_reg", "spine", "feed", "div8"]
minutes = 240
""" for g in SWEEP_GROUPS)


def parse_args(args):
    """(mode, group, fcal, step): mode '' (the bench), 'check', 'check_tied' or 'sweep'; --fcal N and --step PS
    put another F_cal and fine step in place of the corner's (the crossings, where the line bench
    at the same crossing gives them)."""
    args = list(args)
    fcal = step = None
    for flag in ("--fcal", "--step"):
        if flag in args:
            k = args.index(flag)
            if k + 1 >= len(args):
                raise ValueError(f"{flag} needs a value")
            v = args[k + 1]
            del args[k:k + 2]
            if flag == "--fcal":
                fcal = int(v)
            else:
                step = float(v) * 1e-12
    if args == []:
        return "", None, fcal, step
    if args == ["check"]:
        return "check", None, fcal, step
    if args == ["check", "tied"]:
        return "check_tied", None, fcal, step
    if len(args) == 2 and args[0] == "sweep" and args[1] in SWEEP_GROUPS:
        return "sweep", args[1], fcal, step
    raise ValueError(f"unknown arguments {args}: none, 'check', 'check tied', 'sweep GROUP' ({', '.join(SWEEP_GROUPS)}) "
                     "or 'config', with --fcal N and --step PS")


def read_run(run_dir):
    """A run's waveforms: carry.dat with the vectors that carry.probes names (written beside it
    by main), or PROBES alone where a run folder has no carry.probes (runs before it was kept)."""
    names = PROBES
    pf = os.path.join(run_dir, f"{RUN}.probes")
    if os.path.exists(pf):
        with open(pf) as fh:
            names = fh.read().split()
    return measure.read_wrdata(os.path.join(run_dir, f"{RUN}.dat"), names)


def compare(dir_a, dir_b, vdd):
    """The checked case: the far leaf's rising edges of two runs' waveforms (carry.dat in each
    run folder) over the span both cover; (edges compared, largest difference in s)."""
    ea, eb = (measure.crossings(x["time"], x["leaf"], vdd / 2, "rise") for x in (read_run(r) for r in (dir_a, dir_b)))
    n = min(ea.size, eb.size)
    if n < 10:
        raise measure.MeasureError("carry compare: fewer than ten far-leaf edges in common")
    return n, float(np.abs(ea[:n] - eb[:n]).max())


def main(args):
    if args == ["config"]:
        print(CONFIG, end="")
        return 0
    if args[:1] == ["compare"]:
        if len(args) != 4:
            raise ValueError("compare RUN_DIR_A RUN_DIR_B VDD")
        n, dmax = compare(args[1], args[2], float(args[3]))
        print(f"edges_compared = {n}\nedge_diff_max_ps = {dmax * 1e12:.3f}")
        return 0
    reread = None
    if args[:1] == ["reread"]:
        # the figures again from a finished run's folder (its carry.dat), without ngspice
        if len(args) < 4:
            raise ValueError("reread RUN_DIR CORNER VDD [check | sweep GROUP] [--fcal N --step PS]")
        reread, corner, vdd, args = args[1], args[2], float(args[3]), args[4:]
    mode, group, fcal, step = parse_args(args)
    if reread is None:
        e = spicerun.env()
        corner = e["SIGNOFF_CORNER"]
    if (fcal is None or step is None) and corner not in FCAL:
        raise spicerun.BenchError(f"carry: no F_cal or fine step for corner {corner}: give --fcal and --step")
    fcal = fcal if fcal is not None else FCAL[corner]
    step = step if step is not None else FINE_STEP[corner]
    if mode == "sweep":
        start, landings = sweep_landings(group, fcal)
        upd_period = SWEEP_PERIOD
    else:
        start, upd_period = start_code(), UPD_PERIOD
        landings = cycle(fcal, rounds=CHECK_ROUNDS if mode in ("check", "check_tied") else ROUNDS)
    whole = mode == "check"
    if reread is not None:
        fig = analyse(read_run(reread), vdd, landings, step, upd_period=upd_period, start=start)
        print(f"# carry bench{' sweep ' + group if group else ''}, {corner} ({vdd} V), figures read again "
              f"from {reread}, F = {fcal}, fine step {step * 1e12:.2f} ps")
        for k, v in fig.items():
            print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
        return 0
    crf = None
    if not whole:
        pairs = sorted({c[0] // 2 for _, c in landings} | {start[0] // 2})
        crf = os.path.join(e["SIGNOFF_DIR"], "core_idle.spice")
        print(f"# idle part tied off: {tieoff.write_core_idle(e['SIGNOFF_NETLIST'], pairs, crf)}")
    text = deck(landings, whole=whole, code_reg_file=crf, start=start, upd_period=upd_period)
    with open(os.path.join(e["SIGNOFF_DIR"], f"{RUN}.probes"), "w") as fh:
        fh.write(" ".join(probe_names(landings, start)) + "\n")
    _, cpu = spicerun.run(text, RUN, timeout_s=8 * 3600)
    d = read_run(e["SIGNOFF_DIR"])
    fig = analyse(d, e["vdd"], landings, step, upd_period=upd_period, start=start)
    what = "dll_core whole" if whole else "the idle part of code_reg and the tap tree tied off"
    strobe = "4T + T/16" if mode == "sweep" else "4T + T/8"
    print(f"# carry bench{' sweep ' + group if group else ''}, {corner} ({e['vdd']} V), 800 MHz, {what} "
          f"(fine line extracted, the rest schematic), F = {fcal}, fine step {step * 1e12:.2f} ps, strobe {strobe}, this run")
    for k, v in fig.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spicerun.BenchError, measure.MeasureError, ValueError) as exc:
        print(f"carry bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
