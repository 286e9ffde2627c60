"""code_reg's cell bench: the whole core on transistors (dll_core) with bench sources on code_reg's
code, update and reset inputs, at 800 MHz.

From reset at (COARSE, 31) the bench lands four updates in turn, sixteen in all: fine 31 -> 32 with
both calibration banks on (all nine bank cells change), fine 32 -> 31 with both off, coarse
COARSE -> COARSE + 1 and back (a move up and a move down across a pair boundary: two pair captures
take part). The update strobe repeats every 4T + T/16, so each move lands at four phases a quarter
period apart, and the moves at phases T/16 apart. upd is high for 3 periods; the codes change in
the middle of its low phase, as the logic changes them at the clk_log edge where upd falls.

Figures (per corner; the block history keeps them, under code_reg):
  phase_min_t      shortest far-leaf phase (high or low) from the first reference edge, share of T
  short_phases     far-leaf phases shorter than 0.40 T
  split_edges      far-leaf rising edges of an update more than one fine step outside the range
                   between the old and new settled delays (design document, Code changes)
  edge_out_ps      the farthest an edge of an update lies outside that range (ps; <= 0 inside)
  edges_per_move   per update, how many rising edges the change took (1 = one edge)
  sel_open_ps / sel_close_ps   the select moves of the coarse updates: the new select's rise after
                   the window opens (the later of the two taps rises) and the old select's fall
                   before it closes (the earlier tap falls), least over the updates
  make_break_ps    the old select's fall after the new select's rise, least
  set_margin_ps    on a move up (tap c to c + 1), the new select's rise (50 %) before the fall
                   (50 %) of the lower tap, c, that ends the high phase the set came in: the set's
                   margin before the window closes, least over the moves up (set_margins)
  set_margin_down_ps  the same on a move down (tap c + 1 to c), where the lower tap is the new
                   select's own: the window closes a coarse step sooner after the selected tap's
                   rise, from which the write is timed
  token_lead_ps / token_clear_ps   the token's rise before node 1's clock rise that takes it, and
                   its fall before the next one, least over the updates
  bank_after_ps / bank_before_ps   each bank gate's change (50 %) after its node fell, and its
                   end (90 % of the swing) before the node rises again, least over the banks and
                   the fine updates
  cpu_s
Run: signoff sim with a configuration that holds this bench (`python3 benches/cellbench.py config`
prints one; `make cellbench` runs it at tt, ss and ff).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import linebench as lb  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

FREQ = 800e6
STEP_FRAC = 200          # largest step T/200 (design document, Benches)
COARSE = 21              # odd: the move up crosses from pair 10 to pair 11
MOVES = [(COARSE, 32, 1, 1), (COARSE, 31, 0, 0), (COARSE + 1, 31, 0, 0), (COARSE, 31, 0, 0)]
ROUNDS = 4               # each move at four phases
RESET_END = 2.0          # periods: rstn low until then (code_reg follows its code lines)
FIRST_UPD = 6.0          # periods from the first edge to the first upd rise (the line settles
                         # over its first edges after the clock starts: 1-3 ps at ss)
UPD_PERIOD = 4 + 1 / 16  # periods
UPD_HIGH = 3.0           # periods
TAIL = 3.0               # periods after the last update
START = 0.2e-9           # the source's first edge at START + T/4
RAMP = 30e-12            # code, upd and reset source edges
NODES = ["n1", "n2", "n3", "n4"]
BANKS = [("fb5a", 1), ("fb5b", 2), ("fb4", 3), ("fb3", 4), ("fb2", 4), ("fb1", 4), ("fb0", 4),
         ("fbh", 4), ("fbq", 4)]
PROBES = (["rx", "leaf", "upd", f"tap{COARSE}", f"tap{COARSE + 1}", f"sel{COARSE}",
           f"sel{COARSE + 1}", "xcr.tk", "ck1"] + NODES + [b for b, _ in BANKS])
NODE_OF = {"rx": "rx_out", "leaf": "leaf3", "upd": "upd_in"}


def _node(name):
    if name in NODE_OF:
        return NODE_OF[name]
    if name in NODES:
        return f"xcore.xpath.xfl.{name}"
    return f"xcore.{name}"


def pwl(points, vdd):
    """PWL text of 0/1 levels [(t, level)] with RAMP edges, starting at t = 0."""
    out = [(0.0, points[0][1])]
    for t, lv in points[1:]:
        if lv != out[-1][1]:
            out += [(t, out[-1][1]), (t + RAMP, lv)]
    return " ".join(f"{t:.6e} {lv * vdd:g}" for t, lv in out)


def core_lines(vdd, upd_windows, t_reset):
    """The upd and reset sources and the core's instance line of a deck with bench sources on
    code_reg's inputs (dll_core): upd high over each (start, end) of upd_windows, rstn low until
    t_reset."""
    pts = [(0.0, 0)]
    for a, b in upd_windows:
        pts += [(a, 1), (b, 0)]
    csel = " ".join(f"csel{i}_in" for i in range(64))
    fc = " ".join(f"fc{i}_in" for i in range(6))
    return [f"Vupd upd_in 0 PWL({pwl(pts, vdd)})",
            f"Vrst rstn_in 0 PWL({pwl([(0.0, 0), (t_reset, 1)], vdd)})",
            f"Xcore pad {csel} {fc} fch_in fcq_in upd_in rstn_in dec_o clk_log rx_out leaf0 "
            "leaf1 leaf2 leaf3 vpwr vss dll_core"]


def schedule(period):
    """Upd rises and code changes: [(t_upd_rise, t_upd_fall, t_code, codes)], times from the
    first source edge."""
    out = []
    codes = MOVES * ROUNDS
    for k, c in enumerate(codes):
        t0 = (FIRST_UPD + k * UPD_PERIOD) * period
        t_code = t0 - (UPD_PERIOD - UPD_HIGH) / 2 * period
        out.append((t0, t0 + UPD_HIGH * period, t_code, c))
    return out


def deck(freq=FREQ):
    e = spicerun.env()
    vdd = e["vdd"]
    period = 1 / freq
    first = START + period / 4 + lb.RISE / 2
    sch = schedule(period)
    t_end = first + sch[-1][1] + TAIL * period
    lines = [spicerun.preamble("code_reg cell bench, whole core", ["spice/dll_core.spice"])]
    lines.append(".option method=trap klu bypass=1")
    lines.append("Vdd vpwr 0 {vdd}\nVss vss 0 0")
    lines.append(f"Vclk src 0 PULSE(0 {{vdd}} {START + period / 4:.6e} {lb.RISE:.3e} {lb.RISE:.3e} "
                 f"{period / 2 - lb.RISE:.6e} {period:.6e})")
    lines.append("Rsrc src pad 50")
    start = (COARSE, 31, 0, 0)
    steps = [(0.0, start)] + [(first + t_code, c) for _, _, t_code, c in sch]

    def code_pwl(bit_of):
        return pwl([(t, bit_of(c)) for t, c in steps], vdd)

    for i in range(64):
        if any(c[0] == i for _, c in steps):
            lines.append(f"Vc{i} csel{i}_in 0 PWL({code_pwl(lambda c, i=i: int(c[0] == i))})")
        else:
            lines.append(f"Vc{i} csel{i}_in 0 0")
    for b in range(6):
        lines.append(f"Vf{b} fc{b}_in 0 PWL({code_pwl(lambda c, b=b: (c[1] >> b) & 1)})")
    lines.append(f"Vfh fch_in 0 PWL({code_pwl(lambda c: c[2])})")
    lines.append(f"Vfq fcq_in 0 PWL({code_pwl(lambda c: c[3])})")
    lines += core_lines(vdd, [(first + a, first + b) for a, b, _, _ in sch],
                        first + RESET_END * period)
    probes = " ".join(f"v({_node(p)})" for p in PROBES)
    lines.append(".control\nset num_threads=1\noption noinit")
    lines.append(f"save {probes}")
    lines.append(f"tran {period / STEP_FRAC:.4e} {t_end:.6e} 0 {period / STEP_FRAC:.4e}")
    lines.append(f"wrdata cell.dat {probes}")
    lines.append("echo cell_done = 1\n.endc\n.end\n")
    return "\n".join(lines)


def update_edges(lt, skew, t_upd, t_next, old, step):
    """For one update: the far-leaf rising edges from t_upd to t_next, the old delay `old` (the
    settled delay of the code before it), the new (the last edge before t_next); returns (edges
    the change took, edges more than a fine step outside the range between old and new
    (design document, Code changes), the largest distance of an edge outside that range, s)."""
    inside = (lt >= t_upd) & (lt < t_next)
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError("cell bench: an update with fewer than three far-leaf edges")
    seen = skew[inside]
    new = seen[-1]
    moved = np.abs(seen - old) > step / 2
    took = int(np.count_nonzero(np.diff(np.concatenate([[False], moved])) != 0))
    lo, hi = min(old, new), max(old, new)
    out = np.maximum(lo - seen, seen - hi)          # > 0: outside the range, by that much
    return took, int(np.count_nonzero(out > step)), float(out.max())


def set_margins(t, taps, sels, vdd, t_from, period):
    """The set's margin on each coarse move after t_from: [(t_set, lower, margin, kind)] in time
    order, kind 'up' or 'down', margin in s.

    taps, sels: {coarse code: waveform} for the codes a run uses (a code left out is never
    selected). A rise of sel(n) is a move up from n - 1 if sel(n - 1) was still high a quarter
    period before (make before break: the old select falls after the new one rises), a move down
    from n + 1 if sel(n + 1) was. The window where both taps are high closes at the lower tap's
    fall (tap n - 1 on a move up, tap n itself on a move down); the margin is from the set's 50 %
    crossing to the 50 % fall of the lower tap that follows that tap's last rise before the set:
    negative when the set came after that fall. Fails when a select rises with neither neighbour
    high or both, or when the lower tap has no waveform, no rise before the set or no fall after
    that rise."""
    out = []
    for n in sorted(sels):
        for x in measure.crossings(t, sels[n], vdd / 2, "rise"):
            if x <= t_from:
                continue
            k = max(int(np.searchsorted(t, x - period / 4)) - 1, 0)
            was = {m: bool(sels[m][k] > vdd / 2) for m in (n - 1, n + 1) if m in sels}
            if sum(was.values()) != 1:
                raise measure.MeasureError(f"set_margins: sel{n} rose at {x:.4e} with "
                                           f"{sum(was.values())} neighbours selected, not one")
            kind, c = ("up", n - 1) if was.get(n - 1, False) else ("down", n)
            if c not in taps:
                raise measure.MeasureError(f"set_margins: no waveform of tap{c}")
            up = measure.crossings(t, taps[c], vdd / 2, "rise")
            up = up[up < x]
            if up.size == 0:
                raise measure.MeasureError(f"set_margins: tap{c} has no rise before the set at {x:.4e}")
            dn = measure.crossings(t, taps[c], vdd / 2, "fall")
            dn = dn[dn > up[-1]]
            if dn.size == 0:
                raise measure.MeasureError(f"set_margins: tap{c} does not fall after {up[-1]:.4e}")
            out.append((float(x), c, float(dn[0] - x), kind))
    return sorted(out)


# the fine step (span / 63) at each corner, s: line bench, sign-off run on commit 0d9acb4
# (schematic); the tolerance of split_edges
FINE_STEP = {"tt": 2.96e-12, "ss": 4.45e-12, "ff": 1.73e-12}


def measure_run(path, vdd, fine_step, freq=FREQ):
    period = 1 / freq
    d = measure.read_wrdata(path, PROBES)
    t = d["time"]
    first = START + period / 4 + lb.RISE / 2
    sch = schedule(period)
    rx = measure.crossings(t, d["rx"], vdd / 2, "rise")
    rx = rx[rx > START]
    leaf = measure.crossings(t, d["leaf"], vdd / 2, "rise")
    ph = measure.phases(leaf, measure.crossings(t, d["leaf"], vdd / 2, "fall"), rx[0])
    lt, skew = measure.wrap_skew(rx, leaf, period)
    # the far leaf's first edge after the clock's start passes a line not yet settled: left out
    lt, skew = lt[1:], skew[1:]
    fig = {"phase_min_t": float(ph.min() / period), "short_phases": int(np.count_nonzero(ph < 0.40 * period))}
    # an update's edges: from its upd rise to the next one's (the last: to the run's end); the
    # settled delay of a code is the last edge before the next update; the first update's old
    # code is the reset code, whose settled delay is taken where a later update returns to it
    # (the line's first edges after the clock's start are not settled)
    win = [(first + a, first + sch[k + 1][0] if k + 1 < len(sch) else np.inf)
           for k, (a, _, _, _) in enumerate(sch)]
    settled = []
    for a, b in win:
        x = skew[(lt >= a) & (lt < b)]
        if x.size == 0:
            raise measure.MeasureError("cell bench: an update with no far-leaf edge")
        settled.append(x[-1])
    start = (COARSE, 31, 0, 0)
    back = [k for k, (_, _, _, c) in enumerate(sch) if c == start]
    if not back:
        raise measure.MeasureError("cell bench: no update returns to the reset code")
    took, split, dev = [], 0, []
    for k, (a, b) in enumerate(win):
        old = settled[k - 1] if k else settled[back[0]]
        n, s, x = update_edges(lt, skew, a, b, old, fine_step)
        took.append(n)
        split += s
        dev.append(x)
    fig["split_edges"] = split
    fig["edge_out_ps"] = max(dev) * 1e12
    fig["edges_per_move"] = max(took)
    # coarse moves: window of taps COARSE and COARSE + 1 both high
    ta, tb = (measure.crossings(t, d[f"tap{c}"], vdd / 2, k) for c, k in ((COARSE, "rise"), (COARSE + 1, "rise")))
    fa = measure.crossings(t, d[f"tap{COARSE}"], vdd / 2, "fall")
    s_lo_r = measure.crossings(t, d[f"sel{COARSE}"], vdd / 2, "rise")
    s_lo_f = measure.crossings(t, d[f"sel{COARSE}"], vdd / 2, "fall")
    s_hi_r = measure.crossings(t, d[f"sel{COARSE + 1}"], vdd / 2, "rise")
    s_hi_f = measure.crossings(t, d[f"sel{COARSE + 1}"], vdd / 2, "fall")
    opens, closes, mbb = [], [], []
    for new_r, old_f in ((s_hi_r, s_lo_f), (s_lo_r, s_hi_f)):
        for x in new_r[new_r > first + RESET_END * period]:
            y = old_f[old_f > x - period / 2]
            if y.size == 0:
                raise measure.MeasureError("cell bench: a coarse move without the old select's fall")
            y = y[0]
            w_open = tb[tb < x]
            if w_open.size == 0:
                raise measure.MeasureError("cell bench: a select moved before the taps' first edge")
            w_open = w_open[-1]
            w_close = fa[fa > w_open][0]
            opens.append(x - w_open)
            closes.append(w_close - y)
            mbb.append(y - x)
    if len(opens) != 2 * ROUNDS:
        raise measure.MeasureError(f"cell bench: {len(opens)} coarse moves seen, {2 * ROUNDS} expected")
    fig["sel_open_ps"] = min(opens) * 1e12
    fig["sel_close_ps"] = min(closes) * 1e12
    fig["make_break_ps"] = min(mbb) * 1e12
    sm = set_margins(t, {c: d[f"tap{c}"] for c in (COARSE, COARSE + 1)},
                     {c: d[f"sel{c}"] for c in (COARSE, COARSE + 1)}, vdd, first + RESET_END * period, period)
    for kind, name in (("up", "set_margin_ps"), ("down", "set_margin_down_ps")):
        m = [x for _, _, x, k in sm if k == kind]
        if len(m) != ROUNDS:
            raise measure.MeasureError(f"cell bench: {len(m)} moves {kind} seen, {ROUNDS} expected")
        fig[name] = min(m) * 1e12
    after, before = [], []
    for bank, k in BANKS:
        nf = measure.crossings(t, d[NODES[k - 1]], vdd / 2, "fall")
        nr = measure.crossings(t, d[NODES[k - 1]], vdd / 2, "rise")
        sw = np.concatenate([measure.crossings(t, d[bank], vdd / 2, e) for e in ("rise", "fall")])
        sw = np.sort(sw[sw > first + RESET_END * period])
        if sw.size != 2 * ROUNDS:
            raise measure.MeasureError(f"cell bench: bank {bank} changed {sw.size} times, {2 * ROUNDS} expected")
        for x in sw:
            fell = nf[nf < x][-1]
            rise = nr[nr > fell][0]
            up = d[bank][np.searchsorted(t, x)] > d[bank][np.searchsorted(t, x) - 1]
            end = measure.crossings(t, d[bank], vdd * (0.9 if up else 0.1), "rise" if up else "fall")
            end = end[end >= x][0]
            after.append(x - fell)
            before.append(rise - end)
    # the token: node 1's clock takes it on the rise after it, which must find it high
    tk_r = measure.crossings(t, d["xcr.tk"], vdd / 2, "rise")
    tk_f = measure.crossings(t, d["xcr.tk"], vdd / 2, "fall")
    ck1 = measure.crossings(t, d["ck1"], vdd / 2, "rise")
    tk_r = tk_r[tk_r > first + RESET_END * period]
    if tk_r.size != len(sch):
        raise measure.MeasureError(f"cell bench: {tk_r.size} token pulses, {len(sch)} updates")
    lead, clear = [], []
    for x in tk_r:
        take = ck1[ck1 > x][0]
        end = tk_f[tk_f > x][0]
        lead.append(take - x)
        clear.append(ck1[ck1 > take][0] - end)
        if end < take:
            raise measure.MeasureError("cell bench: a token ended before node 1's clock took it")
    fig["token_lead_ps"] = min(lead) * 1e12
    fig["token_clear_ps"] = min(clear) * 1e12
    fig["bank_after_ps"] = min(after) * 1e12
    fig["bank_before_ps"] = min(before) * 1e12
    return fig


CONFIG = """# written by `python3 benches/cellbench.py config` (the Makefile's cellbench target writes it
# to build/cellbench.toml): the sign-off configuration with code_reg's cell bench
include = "signoff/deskew.toml"
[[bench]]
name = "cell"
command = "python3 benches/cellbench.py"
cell = ["rx", "coarse_line", "tap_tree", "fine_line", "code_reg", "spine", "feed", "pd", "div8", "retimer"]
minutes = 120
"""


def main(args):
    if args == ["config"]:
        print(CONFIG, end="")
        return 0
    e = spicerun.env()
    _, cpu = spicerun.run(deck(), "cell", timeout_s=4 * 3600)
    if e["SIGNOFF_CORNER"] not in FINE_STEP:
        raise spicerun.BenchError(f"no fine step for corner {e['SIGNOFF_CORNER']}")
    fig = measure_run(os.path.join(e["SIGNOFF_DIR"], "cell.dat"), e["vdd"], FINE_STEP[e["SIGNOFF_CORNER"]])
    print(f"# code_reg cell bench, {e['SIGNOFF_CORNER']}, 800 MHz, whole core (schematic), this run")
    for k, v in fig.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
