#!/usr/bin/env python3
"""Development bench: the detector's output against the retimer's clocks, the feeder's delay and
edge, the retimer's second flop's clock-to-Q and both feeders' supply power (schematic; outside
the sign-off: `make retimer-timing` runs it at tt, ss and ff, 800 and 600 MHz).

The circuit, all transistors:
  reference  the clock through 50 ohm with 60 ps edges into rx (whole); rx_out drives the divider
             (div8, whole), coarse line cell 0 (RX_CELL0, lumped as in the detector bench) and the
             reference feeder: rx_out -> feed -> ref_pd.
  far leaf   the spine's leaf buffer from an ideal ramp with the edge at the spine's branch node
             (benches/detector.py's LEAF_IN_EDGE), its stub and the 100 fF core load (the same parts
             as bench detector reads from the blocks): leaf3 -> feed -> fb_pd.
  pd         ref_pd, fb_pd -> pd_out -> retimer (clk = clk_log from div8) -> dec.
  loads      dec: 20 um of met1 (wire_m1) and two kit flop D pins (dfxtp_1, clock held low), the
             logic's input; clk_log: 20 um of met1 and a kit clkbuf_4 input, the logic's clock
             root (estimated: the logic runs in d_cosim in the loop bench, where clk_log has no
             load past the retimer).
  supply     both feeders on their own source (Vfd), for their power.

The far leaf's edges. A placing run (PLACE_CYCLES cycles, the leaf source's edges on the clock
source's) reads fb_pd - ref_pd on its last cycles; the sweep run moves the leaf source by that, so
that a planned skew s puts fb_pd at ref_pd + s (within the placing run's reading). Per cycle of the
sweep run:
  WARM cycles with the leaf FAR late (pd reads 0),
  CKQ_BLOCKS blocks of 8 cycles, FAR early and FAR late in turn: every logic period samples the
      other decision, so dec toggles each clk_log cycle (the second flop's clock-to-Q), and each
      late block's first cycle is pd's fastest change (out falls, the leaf far late: nothing left
      to resolve);
  the rise sweep: pairs (FAR late, s) for s over CENTRE +- HALF in STEP: pd_out rises in every pair
      whose s is read as 1, the last of them (nearest the turn, within STEP of it) the slowest;
  the fall sweep: pairs (FAR early, s): pd_out falls in every pair whose s is read as 0;
  two more cycles FAR late.
Each pd_out change is referred to the rx_out rising edge of its cycle (the ref_pd edge that made it):
  d_slow  the latest of these (the sweeps' edges within STEP of the turn, the slowest resolution)
  d_fast  the earliest (the leaf far late)
Margins of the retimer's first flop, each rising edge of its clock pin (retimer's node ckd) at ts:
  j = the latest cycle whose earliest change (rx_j + d_fast) is at or before ts
  after  = ts - (rx_j + d_slow)       (the latest change it can follow; negative: inside it)
  before = rx_(j+1) + d_fast - ts     (the next cycle's earliest change)
The least of each over the run's clock edges is printed. With `--survey` the run also hangs
candidate chains of kit cells on clk_log (SURVEY, each ending on a dfxtp_1 clock pin) and prints
each one's margins, for choosing the first flop's clock delay (they load clk_log: the figures of a
choice come from a run without them).
Clock-to-Q: each dec crossing of vdd/2 after the latest clk_log rise (50 %), rise and fall apart.
Feeders: rx_out -> ref_pd and leaf3 -> fb_pd delays (50 %) and the 20-80 % edges at ref_pd and fb_pd,
on the WARM cycles; power: vdd times the mean current of Vfd over the CKQ blocks (whole periods).
Largest step T/200, trap, one thread.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import detector  # noqa: E402
import measure  # noqa: E402
import netlist  # noqa: E402
import spicerun  # noqa: E402

STEP_FRAC = 200
RISE = detector.RISE          # the clock source's ramps through 50 ohm (0-100 %)
RX_CELL0 = 3.2e-15            # coarse line cell 0's input on rx_out (rx's load arithmetic)
FAR = 100e-12                 # the leaf's skew far early / far late (pd: nothing to resolve);
                              # the leaf's falls stay at the clock's, so its shortest phase is
                              # T/2 - FAR (0.42 T at 800 MHz, the shortest far-leaf phase budget)
CENTRE = -0.4e-12             # the fine sweep: s from CENTRE - HALF to CENTRE + HALF (pd's turns
HALF = 1.0e-12                # lie at fb_pd - ref_pd = -0.5 ps after a 0 and -0.2 ps after a 1 at
                              # tt and ff: development runs of this bench)
STEP = 0.05e-12               # its step (the slowest change lies within STEP of the turn)
WARM = 12                     # cycles before the blocks (div8 starts up, the feeders settle)
CKQ_BLOCKS = 4                # blocks of 8 cycles, leaf early and late in turn
PLACE_CYCLES = 6              # the placing run's cycles; its last two are read
T_FIRST = 0.6e-9              # the clock source's first edge (50 %)
PLACE_TOL = 1.5e-12           # the sweep's pd skews lie this close to the plan at most (the
                              # placing run's first cycles against the sweep's settled ones) ...
STEP_TOL = 0.5e-12            # ... and follow its steps this close (the time grid moves a simulated
                              # delay by up to about 0.15 ps at T/200, on each of two paths)
# candidate clock delays for the first flop (kit cells in a chain from clk_log)
# (clk_log itself, no delay, is printed too)
SURVEY = [["clkbuf_1"], ["clkbuf_2"], ["clkbuf_1", "clkbuf_1"], ["clkdlybuf4s15_1"],
          ["clkdlybuf4s25_1"], ["clkdlybuf4s25_1", "clkbuf_1"]]
PROBES = ["rx_out", "leaf3", "ref_pd", "fb_pd", "pd_out", "clk_log", "xrt.ckd", "dec"]
COLS = ["rx", "leaf", "ref", "fb", "out", "clk", "ckd", "dec"]


def plan_skews(half=HALF, step=STEP, far=FAR, centre=CENTRE):
    """Per-cycle planned skews (s) and the index lists of the sweep cycles: returns (skews,
    {'rise': [cycle indices of s], 'fall': [...]}, [first cycles of the late blocks])."""
    n = int(round(half / step))
    if n < 1 or abs(n * step - half) > 1e-18:
        raise ValueError("HALF must be a whole number of STEPs")
    fine = centre + step * np.arange(-n, n + 1)
    sk = [far] * WARM
    late_first = []
    for b in range(CKQ_BLOCKS):
        if b % 2:
            late_first.append(len(sk))
        sk += [(far if b % 2 else -far)] * 8
    idx = {"rise": [], "fall": []}
    for name, lead in (("rise", far), ("fall", -far)):
        for s in fine:
            sk.append(lead)
            idx[name].append(len(sk))
            sk.append(float(s))
    sk += [far, far]
    return np.array(sk), idx, late_first


def leaf_pwl(rise_t, fall_t, rise, fall, vdd):
    """PWL text of the leaf source: rising edges (50 %) at rise_t, falling at fall_t, linear ramps
    of `rise` and `fall` (0-100 %); fails where two ramps overlap."""
    pts = [(0.0, 0.0)]
    for a, b in zip(rise_t, fall_t):
        pts += [(a - rise / 2, 0.0), (a + rise / 2, vdd), (b - fall / 2, vdd), (b + fall / 2, 0.0)]
    if pts[1][0] <= 0 or any(q[0] <= p[0] for p, q in zip(pts, pts[1:])):
        raise ValueError("the leaf source's edges overlap or start before time zero")
    return " ".join(f"{t:.6e} {v:g}" for t, v in pts)


def chain_lines(name, cells, src, vdd_node="vpwr"):
    """A chain of kit cells from src ending on a dfxtp_1 clock pin (D held low); returns (lines,
    the clock pin's node)."""
    lines, a = [], src
    for i, c in enumerate(cells):
        b = f"{name}_{i}"
        lines.append(f"X{name}c{i} {a} vss vss {vdd_node} {vdd_node} {b} sky130_fd_sc_hd__{c}")
        a = b
    lines.append(f"X{name}ff {a} vss vss vss {vdd_node} {vdd_node} {name}_q sky130_fd_sc_hd__dfxtp_1")
    return lines, a


def deck(title, freq, vdd, edge, cells, leaf_t, fall_t, t_stop, survey=False):
    T = 1 / freq
    tstep = T / STEP_FRAC
    rise, fall = (detector.ramp_0_100(x) for x in edge)
    buf, stub = cells["buffer"], cells["stub"]
    mim, w, l = cells["load"]
    td = T_FIRST - RISE / 2
    lines = [spicerun.preamble(f"retimer timing {title}, {freq / 1e6:g} MHz",
                               extra_includes=["spice/wires.spice"]),
             ".option method=trap klu bypass=1",
             f"Vdd vpwr 0 {vdd:g}", "Vss vss 0 0", f"Vfd vfeed 0 {vdd:g}",
             f"Vclk src 0 PULSE(0 {vdd:g} {td:.6e} {RISE:.4e} {RISE:.4e} {T / 2 - RISE:.6e} "
             f"{T:.6e})",
             "Rsrc src pad 50", "Xrx pad rx_out vpwr vss rx",
             f"Crx0 rx_out vss {RX_CELL0:.4e}",
             "Xdiv rx_out clk_log vpwr vss div8",
             "* the logic's clock root on clk_log (estimated)",
             "Xwc clk_log clk_lr wire_m1 len=20 w=0.14",
             "Xcr clk_lr vss vss vpwr vpwr clk_tree sky130_fd_sc_hd__clkbuf_4",
             f"Vleaf er 0 PWL({leaf_pwl(leaf_t, fall_t, rise, fall, vdd)})",
             f"Xlb er vss vss vpwr vpwr lb {buf}", f"Xls lb leaf3 {stub}",
             f"Xll leaf3 vss {mim} w={w:g} l={l:g}",
             "Xfref rx_out ref_pd vfeed vss feed", "Xffb leaf3 fb_pd vfeed vss feed",
             "Xpd ref_pd fb_pd pd_out vpwr vss pd",
             "Xrt pd_out clk_log dec vpwr vss retimer",
             "* dec into the logic: 20 um of met1 and two flop D pins",
             "Xwd dec decl wire_m1 len=20 w=0.14",
             "Xl1 vss decl vss vss vpwr vpwr ql1 sky130_fd_sc_hd__dfxtp_1",
             "Xl2 vss decl vss vss vpwr vpwr ql2 sky130_fd_sc_hd__dfxtp_1"]
    extra = []
    if survey:
        for i, ch in enumerate(SURVEY):
            cl, node = chain_lines(f"sv{i}", ch, "clk_log")
            lines += cl
            extra.append(node)
    probes = " ".join(f"v({p})" for p in PROBES + extra) + " i(vfd)"
    lines += [".control", "set num_threads=1", "option noinit",
              f"save {probes}",
              f"tran {tstep:.4e} {t_stop:.6e} 0 {tstep:.4e}",
              f"wrdata {title}.dat {probes}",
              "rusage all", "echo run_done = 1", ".endc", ".end", ""]
    return "\n".join(lines), extra


def first_after(x, t):
    """Index of the first element of sorted x that is > t, or len(x)."""
    return int(np.searchsorted(x, t, side="right"))


def follow(a, b, T, what):
    """Delay from each edge of a to the first edge of b after it; fails unless within a period."""
    d = []
    for x in a:
        y = b[b > x]
        if y.size == 0 or y[0] - x >= T:
            raise measure.MeasureError(f"{what}: no output edge within a period of the input's")
        d.append(y[0] - x)
    return np.array(d)


def changes(t, data, vdd, T, n):
    """Per cycle k: pd's decision (pd_out at ref_pd's next rise, 1/0), the pd_out change time
    in (ref_pd[k], ref_pd[k+1]) or nan, and the rx/ref/fb/leaf rising edges."""
    h = vdd / 2
    r = {c: measure.crossings(t, data[c], h, "rise") for c in ("rx", "leaf", "ref", "fb")}
    for c in r:
        if r[c].size != n:
            raise measure.MeasureError(f"{c}: {r[c].size} rising edges, the sources launched {n}")
    out = data["out"]
    moves = np.sort(np.concatenate([measure.crossings(t, out, h, "rise"),
                                    measure.crossings(t, out, h, "fall")]))
    chg = np.full(n - 1, np.nan)
    for k in range(n - 1):
        m = moves[(moves > r["ref"][k]) & (moves <= r["ref"][k + 1])]
        if m.size > 1:
            raise measure.MeasureError(f"pd_out crosses mid-supply {m.size} times in cycle {k}")
        if m.size:
            chg[k] = m[0]
    level = np.interp(r["ref"][1:], t, out)
    hi, lo = level > 0.9 * vdd, level < 0.1 * vdd
    if not np.all(hi | lo):
        k = int(np.nonzero(~(hi | lo))[0][0])
        raise measure.MeasureError(f"pd_out reads {level[k]:.2f} V at cycle {k}: not resolved")
    return hi.astype(int), chg, r


def margins(ts, rx, d_slow, d_fast):
    """Least (after, before) margins over the clock edges ts (module docstring)."""
    after, before = [], []
    for x in ts:
        j = int(np.searchsorted(rx + d_fast, x, side="right")) - 1
        if j < 0 or j + 1 >= rx.size:
            continue
        after.append(x - (rx[j] + d_slow))
        before.append(rx[j + 1] + d_fast - x)
    if not after:
        raise measure.MeasureError("no clock edge between two reference edges")
    return min(after), min(before), len(after)


def clock_to_q(clk, dec_r, dec_f):
    """(rise delays, fall delays) of dec after the latest clk rise before each dec edge."""
    out = []
    for e in (dec_r, dec_f):
        d = []
        for x in e:
            i = first_after(clk, x) - 1
            if i < 0:
                raise measure.MeasureError("a dec edge before the first clk_log edge")
            d.append(x - clk[i])
        out.append(np.array(d))
    return out


def run_timing(freq, survey):
    """The placing run and the sweep run at the signoff run's corner; prints the figures."""
    e = spicerun.env()
    vdd = spicerun.header_vdd(e["SIGNOFF_HEADER"])
    with open(e["SIGNOFF_NETLIST"]) as fh:
        cells = detector.read_cells(fh.read(), open(os.path.join(spicerun.ROOT,
                                                                 "spice/dll_core.spice")).read())
    edge = detector.corner_edge(e["SIGNOFF_CORNER"], os.environ.get("SIGNOFF_PROCESS"))
    T = 1 / freq
    n0 = PLACE_CYCLES
    clk0 = T_FIRST + T * np.arange(n0)
    text, _ = deck("place", freq, vdd, edge, cells, clk0, clk0 + T / 2, T_FIRST + n0 * T)
    _, cpu0 = spicerun.run(text, "place")
    d0 = measure.read_wrdata(os.path.join(e["SIGNOFF_DIR"], "place.dat"), COLS + ["ifd"])
    off = placing(d0, vdd, n0)
    sk, _, _ = plan_skews()
    n = sk.size
    clk = T_FIRST + T * np.arange(n)
    text, extra = deck("sweep", freq, vdd, edge, cells, clk + off + sk, clk + off + T / 2,
                       T_FIRST + n * T, survey)
    _, cpu1 = spicerun.run(text, "sweep")
    names = COLS + [f"s{i}" for i in range(len(extra))] + ["ifd"]
    data = measure.read_wrdata(os.path.join(e["SIGNOFF_DIR"], "sweep.dat"), names)
    print(f"# retimer timing, {e['SIGNOFF_CORNER']}, {freq / 1e6:g} MHz, schematic; {n} cycles; "
          f"leaf placed {off * 1e12:+.2f} ps from the clock source")
    for line in report(analyse(data, vdd, T, len(extra))):
        print(line)
    print(f"cpu_s = {cpu0 + cpu1:.1f}")
    return 0


def placing(data, vdd, n0):
    """The leaf source's offset (s) that puts fb_pd on ref_pd: from the placing run's last two
    cycles, both sources' edges together there."""
    rr = measure.crossings(data["time"], data["ref"], vdd / 2, "rise")
    rf = measure.crossings(data["time"], data["fb"], vdd / 2, "rise")
    if rr.size != n0 or rf.size != n0:
        raise measure.MeasureError("placing run: ref_pd or fb_pd lacks edges")
    return -float(np.mean((rf - rr)[-2:]))


def analyse(data, vdd, T, n_survey=0):
    """Figures of a sweep run from its wrdata columns (COLS, s0.. for the survey chains, ifd);
    the plan is plan_skews()'s. Returns a dict (s, W)."""
    sk, idx, late_first = plan_skews()
    n = sk.size
    t = data["time"]
    h = vdd / 2
    dec, chg, r = changes(t, data, vdd, T, n)
    pd_skew = r["fb"] - r["ref"]
    out = {"place_err": {}, "slow": {}}
    for name, ii in idx.items():
        err = pd_skew[ii] - sk[ii]
        if np.ptp(err) > STEP_TOL:
            raise measure.MeasureError(f"{name} sweep: pd's input skew departs from the planned "
                                       f"steps by up to {np.ptp(err) * 1e12:.2f} ps")
        if np.max(np.abs(err)) > PLACE_TOL:
            raise measure.MeasureError(f"{name} sweep: pd's input skew lies "
                                       f"{np.max(np.abs(err)) * 1e12:.2f} ps from the plan "
                                       "(the placing run's reading)")
        out["place_err"][name] = float(np.mean(err))
    d = chg - r["rx"][:-1]
    for name, ii in idx.items():
        ii = np.array(ii)
        dd = dec[ii]
        want = 1 if name == "rise" else 0
        if dd.min() == dd.max():
            raise measure.MeasureError(f"{name} sweep: pd reads {dd[0]} throughout: the turn is "
                                       "outside the fine window")
        hit = ii[(dd == want) & np.isfinite(d[ii])]
        if hit.size == 0:
            raise measure.MeasureError(f"{name} sweep: no pd_out change")
        k = int(hit[np.argmax(d[hit])])
        other = ii[dd != want]
        gap = float(np.min(np.abs(pd_skew[other] - pd_skew[k])))
        out["slow"][name] = (float(d[k]), float(pd_skew[k]), gap)
    valid = np.isfinite(d)
    d_slow, d_fast = float(np.max(d[valid])), float(np.min(d[valid]))
    if not np.all(np.isfinite(d[np.array(late_first)])):
        raise measure.MeasureError("a late block's first cycle shows no pd_out change")
    rx = r["rx"]
    clk = measure.crossings(t, data["clk"], h, "rise")
    ckd = measure.crossings(t, data["ckd"], h, "rise")
    steady = rx[WARM // 2]
    cs = ckd[ckd > steady]
    a, b, m = margins(cs, rx, d_slow, d_fast)
    out.update(d_slow=d_slow, d_fast=d_fast, after=a, before=b, clock_edges=m,
               ckd_after_rx=float(np.mean(cs - rx[np.searchsorted(rx, cs) - 1])),
               ckd_after_clk=float(np.mean(cs - clk[np.searchsorted(clk, cs) - 1])))
    cl = clk[clk > steady]
    out["clk_margins"] = margins(cl, rx, d_slow, d_fast)[:2]
    out["clk_after_rx"] = float(np.mean(cl - rx[np.searchsorted(rx, cl) - 1]))
    # the second flop's clock-to-Q over the blocks (dec toggles each clk_log cycle there)
    t0, t1 = rx[WARM], rx[WARM + 8 * CKQ_BLOCKS - 1] + T
    dr = measure.crossings(t, data["dec"], h, "rise")
    df = measure.crossings(t, data["dec"], h, "fall")
    sel = lambda x: x[(x > t0) & (x < t1 + T)]  # noqa: E731
    qr, qf = clock_to_q(clk, sel(dr), sel(df))
    if qr.size < 1 or qf.size < 1 or qr.size + qf.size < CKQ_BLOCKS - 1:
        raise measure.MeasureError(f"dec toggled {qr.size} / {qf.size} times (rise / fall) over "
                                   "the blocks: the retimer does not pass the decisions")
    out.update(ckq_rise=(float(qr.min()), float(qr.max())), ckq_fall=(float(qf.min()),
                                                                      float(qf.max())))
    # the feeders on the warm cycles
    k = np.arange(2, WARM - 1)
    fall = {c: measure.crossings(t, data[c], h, "fall") for c in ("rx", "ref", "leaf", "fb")}
    fr = follow(rx[k], r["ref"], T, "reference feeder, rise")
    ff = follow(fall["rx"][fall["rx"] > rx[k[0]]][:k.size], fall["ref"], T,
                "reference feeder, fall")
    br = follow(r["leaf"][k], r["fb"], T, "feedback feeder, rise")
    bf = follow(fall["leaf"][fall["leaf"] > r["leaf"][k[0]]][:k.size], fall["fb"], T,
                "feedback feeder, fall")
    er = detector.edge_times(t, data["ref"], vdd, rx[k] + fr, T / 4)
    ref_falls = fall["rx"][fall["rx"] > rx[k[0]]][:k.size] + ff
    ef = detector.edge_times(t, data["ref"], vdd, ref_falls, T / 4, "fall")
    out.update(feed_rise=float(np.mean(fr)), feed_fall=float(np.mean(ff)),
               feed_fb_rise=float(np.mean(br)), feed_fb_fall=float(np.mean(bf)),
               edge_rise=float(np.mean(er)), edge_fall=float(np.mean(ef)))
    # both feeders' power over the blocks, whole periods
    p0, p1 = rx[WARM], rx[WARM + 8 * CKQ_BLOCKS]
    w = (t >= p0) & (t <= p1)
    out["power"] = float(-np.trapezoid(data["ifd"][w], t[w]) / (p1 - p0) * vdd)
    out["survey"] = []
    for i in range(n_survey):
        x = measure.crossings(t, data[f"s{i}"], h, "rise")
        xs = x[x > steady]
        sa, sb, _ = margins(xs, rx, d_slow, d_fast)
        out["survey"].append((float(np.mean(xs - clk[np.searchsorted(clk, xs) - 1])), sa, sb))
    return out


def report(f):
    """Printed lines of analyse()'s figures."""
    ps = 1e12
    lines = [f"# {name} sweep: pd's input skews {err * ps:+.2f} ps from the plan"
             for name, err in f["place_err"].items()]
    for name, (dv, s, gap) in f["slow"].items():
        lines.append(f"# {name} sweep: slowest change {dv * ps:.1f} ps after rx_out at pd skew "
                     f"{s * ps:+.3f} ps, {gap * ps:.3f} ps from the other decision's nearest")
    ca, cb = f["clk_margins"]
    lines.append(f"# clk_log {f['clk_after_rx'] * ps:.1f} ps after rx_out; sampled on clk_log "
                 f"itself: after {ca * ps:.1f} ps, before {cb * ps:.1f} ps")
    for i, (dl, sa, sb) in enumerate(f["survey"]):
        lines.append(f"# survey {'+'.join(SURVEY[i])}: {dl * ps:.1f} ps after clk_log; after "
                     f"{sa * ps:.1f} ps, before {sb * ps:.1f} ps")
    for key in ("feed_rise", "feed_fall", "feed_fb_rise", "feed_fb_fall", "edge_rise",
                "edge_fall"):
        lines.append(f"{key}_ps = {f[key] * ps:.2f}")
    for key in ("d_slow", "d_fast", "ckd_after_rx", "ckd_after_clk"):
        lines.append(f"{key}_ps = {f[key] * ps:.1f}")
    lines.append(f"d_slow_rise_ps = {f['slow']['rise'][0] * ps:.1f}")
    lines.append(f"d_slow_fall_ps = {f['slow']['fall'][0] * ps:.1f}")
    lines.append(f"margin_after_ps = {f['after'] * ps:.1f}")
    lines.append(f"margin_before_ps = {f['before'] * ps:.1f}")
    lines.append(f"clock_edges = {f['clock_edges']}")
    for key in ("ckq_rise", "ckq_fall"):
        lines.append(f"{key}_min_ps = {f[key][0] * ps:.1f}")
        lines.append(f"{key}_max_ps = {f[key][1] * ps:.1f}")
    lines.append(f"feeders_power_mw = {f['power'] * 1e3:.4f}")
    for i, (dl, sa, sb) in enumerate(f["survey"]):
        lines.append(f"survey{i}_after_ps = {sa * ps:.1f}")
        lines.append(f"survey{i}_before_ps = {sb * ps:.1f}")
    return lines


CONFIG = """# written by `python3 benches/retimer_timing.py config`: the sign-off configuration with the
# development bench of the detector's output against the retimer's clocks (-D freq=600 for 600 MHz)
include = "signoff/deskew.toml"
[vars]
freq = "800"
[[bench]]
name = "retimer_timing"
command = "python3 benches/retimer_timing.py --freq $freq"
cell = ["rx", "spine", "feed", "pd", "div8", "retimer"]
minutes = 30
[[bench]]
name = "retimer_survey"
command = "python3 benches/retimer_timing.py --freq $freq --survey"
cell = ["rx", "spine", "feed", "pd", "div8", "retimer"]
minutes = 30
"""


def main(args):
    if args == ["config"]:
        print(CONFIG, end="")
        return 0
    survey = "--survey" in args
    rest = [a for a in args if a != "--survey"]
    if len(rest) != 2 or rest[0] != "--freq":
        raise ValueError("usage: retimer_timing.py config | --freq MHZ [--survey]")
    freq = float(rest[1]) * 1e6
    if not 100e6 <= freq <= 2e9:
        raise ValueError(f"clock frequency {rest[1]} MHz out of range")
    return run_timing(freq, survey)


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spicerun.BenchError, measure.MeasureError, netlist.NetlistError, ValueError,
            OSError) as exc:
        print(f"retimer_timing failed: {exc}", file=sys.stderr)
        sys.exit(1)
