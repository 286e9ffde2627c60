#!/usr/bin/env python3
"""The fine line's sizing deck: the fine line as it stands in the line, one clock period a code.

Circuit: dll_path (spice/dll_core.spice: receiver, coarse line, tap tree, fine line, spine with
its four 100 fF leaves, both feeders, divider) through 50 ohm with 60 ps edges at 800 MHz, tap 0
selected (its select tied high, the other 63 tied low), and code_reg as the line sees it
(code_reg_load, spice/code_reg.spice): its pair captures on the tree's level-2 inverters (b1_j),
one fine-node cell on each node clock ck1..ck4, and its own bank-gate drivers (cr_fout on fb5a,
fb5b and fb4, cr_fout07 on fb3, cr_fout04 on the others), driven by bench flops.

Each edge carries its own bank gates (plan(): the line bench's fine codes in its order, each
calibration bank at fine 0 and 15, and the two halves of bit 5 one at a time, which no fine code
sets). A gate changes only after the edge before it has passed its node (a bench flop clocked by
the node's ck_k, as code_reg's cells are), so every edge sees its own gates on every node, and
the falling half of each edge those of the edge after it. Largest step T/200.

Delays, 50 % to 50 %, per edge (edges pair by index, the run starts from zero with the clock held
low for linebench.START):
  D           rx_out rising to leaf3 rising: the line at coarse 0 and the edge's banks, spine
              included; D at fine 0 is D_min
  stage k     node k's falling edge less node k - 1's (node 0: the fine line's input stage
              output `STAGE0` when the netlist has it, else tree_out rising): a restorer and a
              driver; the same on the falling half (nodes rising)
  D_fall      rx_out falling to leaf3 falling, by the gates it carries
  tap steps   tap j less tap j - 1, j = 5..63 (away from the selected tap 0), mean over edges
Figures (figures()): d_min_ns; fine_span_ps, fine_step_ps (the LSB: span / 63);
coarse_step_mean_ps and coarse_step_max_ps (the free tap steps); fine_span_coarse (span over the
largest); the line bench's fine fit (linebench.fine_fit) for the codes not measured and its miss
at code 7 (fine_fit_miss_ps); fine_monotonic (1 when the line grows with the code); fine_dnl_lsb,
the steps 15 -> 16, 31 -> 32, 47 -> 48 (dnl_15_16 ..., measured on both sides) and fine_dnl_b0 ..
b5 (linebench.bit_boundary_dnl); fine_lsb0_ps (fb0 at fine 0) and the calibration banks in it at
fine 0 and 15 (fine_half_lsb, fine_quarter_lsb, ..._15); unit_n1_lsb .. unit_n4_lsb (a unit on
each node at fine 0, in LSB: bit 5's halves alone, code 16, code 15 over 15); fall_offset_min_ps /
max_ps (D_fall less D at the same gates); the node stages at fine 63 and 0 (stage1_63_ps ...) and
stage_fall_63_max_ps; then cpu_s.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import linebench  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

FREQ = 800e6
NODES = ("n1", "n2", "n3", "n4")
STAGE0 = "ib"         # the fine line's input stage output (falls on a rising edge), if it has one
GATES = linebench.FINE_GATES
FREE_FROM = 5         # tap steps j - 1 -> j from j = FREE_FROM on are away from the selected tap 0
RUN_AFTER = 4e-9      # the run ends this long after the last launch at the latest


def gates(f=0, sub=0, only=None):
    """Gate levels (GATES' order) for fine code f and sub code `sub`, or with only the named
    gate on (only: 'fb5a' or 'fb5b', one half of bit 5)."""
    if only is not None:
        if only not in GATES:
            raise ValueError(f"no bank gate {only}")
        return tuple(int(g == only) for g in GATES)
    return tuple(linebench.fine_gate_levels(f, sub))


def plan():
    """[(name, gate levels)] in run order: a warm edge at 63, the line bench's fine codes in its
    order (linebench.fine_groups with the banks at 0 and 15), then bit 5's halves alone."""
    out = [("warm", gates(63))]
    for group in linebench.fine_groups(linebench.TABLE_FINE, (0, 15)):
        for f, s in group:
            out.append((f"{f}" + {0: "", linebench.SUB_HALF: "h", linebench.SUB_QUARTER: "q"}[s],
                        gates(f, s)))
    out += [("5a", gates(only="fb5a")), ("5b", gates(only="fb5b"))]
    return out


STEP_DIV = 200        # largest step T/STEP_DIV (design document, Benches)


def deck(edges, levels, probes, stage0, step_div=STEP_DIV):
    """Deck text of one run: `edges` (linebench.Edge, one a code), `levels` the gate levels of
    each, `probes` the fine line's internal nodes to save, `stage0` whether it has STAGE0,
    largest step T/step_div."""
    if step_div < STEP_DIV:
        raise ValueError(f"largest step T/{step_div}: never longer than T/{STEP_DIV}")
    e = spicerun.env()
    vdd = e["vdd"]
    step = (1 / FREQ) / step_div
    t_end = edges[-1].t + RUN_AFTER
    n = len(edges)
    taps = spicerun.bus("tap", linebench.NCOARSE)
    sels = " ".join("vpwr" if c == 0 else "vss" for c in range(linebench.NCOARSE))
    level1 = spicerun.bus("b1_", linebench.NCOARSE // 2)   # the pair captures' clock nodes
    fd = " ".join(f"fb{b}_d" for b in linebench.LOAD_BANKS)
    fb = " ".join(f"fb{b}" for b in linebench.LOAD_BANKS)
    out = [spicerun.preamble("fine line sizing deck", ["spice/dll_core.spice"]),
           ".option method=trap klu bypass=1",
           "Vdd vpwr 0 {vdd}\nVss vss 0 0",
           f"Vclk src 0 PWL({linebench.clock_pwl(edges, vdd, t_end)})",
           "Rsrc src pad 50",
           f"Xpath pad rx_out tree_out fine_out leaf0 leaf1 leaf2 leaf3 ref_pd fb_pd clk_log "
           f"{taps} {sels} {level1} {' '.join(GATES)} ck1 ck2 ck3 ck4 pr1 pr2 pr3 pr4 vpwr vss dll_path",
           f"Xcr {level1} ck1 ck2 ck3 ck4 {fd} {fb} pr1 pr2 pr3 pr4 vpwr vss code_reg_load"]
    out += linebench.bench_models(vdd)
    r = linebench.RELEASE
    out.append(f"Vrel rel 0 PWL(0 {vdd:g} {r:.6e} {vdd:g} {r + 30e-12:.6e} 0)")
    out.append("aadc [tree_out leaf3 ck1 ck2 ck3 ck4 vss rel] "
               "[dtree dleaf dck1 dck2 dck3 dck4 dzero dhold] adcb")
    # the fine banks' token register and the run's end, as the line bench's decks have them
    out += linebench.fine_token_lines(levels)
    inner = [f"v(xpath.xfl.{p})" for p in probes]
    saved = "v(rx_out) v(tree_out) v(fine_out) v(leaf3) " + " ".join(inner) + " " + \
        " ".join(f"v(tap{i})" for i in range(linebench.NCOARSE))
    out += linebench.stopped_run_lines("sizing", step, t_end, saved, vdd)
    return "\n".join(out)


def measure_edges(path, vdd, names, probes, stage0):
    """Per edge: D (leaf3 - rx_out), the node stages and the free tap steps, from the run's
    wrdata file (columns rx_out, tree_out, fine_out, leaf3, probes, tap0..tap63). Fails unless
    every probed node carries one edge per launched edge."""
    n = len(names)
    cols = (["rx", "tree", "out", "leaf"] + list(probes)
            + [f"tap{i}" for i in range(linebench.NCOARSE)])
    d = measure.read_wrdata(path, cols)
    t = d["time"]
    start, quiet = linebench.START, linebench.QUIET_RUN

    def rises(k):
        return linebench.rising_from(t, d[k], vdd, k, start, quiet)

    def falls(k):
        x = measure.crossings(t, d[k], vdd / 2, "fall")
        r = measure.crossings(t, d[k], vdd / 2, "rise")
        moving = np.concatenate([x, r])
        if np.any((moving > start - quiet) & (moving < start)):
            raise measure.MeasureError(f"{k} still moves at the end of the settling time")
        return x[x >= start]

    def after(x, ref):
        """The first edge of x after each edge of ref (the edge's other half)."""
        j = np.searchsorted(x, ref)
        if np.any(j >= x.size):
            raise measure.MeasureError(f"{path}: the run ended before an edge's second half")
        return x[j]

    edges = {"rx": rises("rx"), "leaf": rises("leaf"), "tree": rises("tree")}
    for p in NODES + ((STAGE0,) if stage0 else ()):
        edges[p] = falls(p)
    for k, x in edges.items():
        if x.size != n:
            raise measure.MeasureError(f"{path}: {k} has {x.size} edges, the run launched {n}")
    dly = edges["leaf"] - edges["rx"]
    ref = edges[STAGE0] if stage0 else edges["tree"]
    stages = np.stack([edges["n1"] - ref] + [edges[NODES[k]] - edges[NODES[k - 1]]
                                             for k in range(1, 4)], axis=1)
    if np.any(dly <= 0) or np.any(stages <= 0):
        raise measure.MeasureError(f"{path}: edges out of order")
    # the falling half of each edge but the last (the run ends when the last edge's rise reaches
    # the far leaf): nodes rise, the far leaf falls. Every bank changes while its node is low, so
    # edge j's falling half carries the gates of edge j + 1: its figures go by that edge's name
    rx_f = after(measure.crossings(t, d["rx"], vdd / 2, "fall"), edges["rx"][:-1])
    up = {p: after(measure.crossings(t, d[p], vdd / 2, "rise"), edges[p][:-1])
          for p in NODES + ((STAGE0,) if stage0 else ())}
    tree_f = after(measure.crossings(t, d["tree"], vdd / 2, "fall"), edges["tree"][:-1])
    ref_f = up[STAGE0] if stage0 else tree_f
    stages_f = np.stack([up["n1"] - ref_f] + [up[NODES[k]] - up[NODES[k - 1]]
                                              for k in range(1, 4)], axis=1)
    leaf_f = after(measure.crossings(t, d["leaf"], vdd / 2, "fall"), edges["leaf"][:-1])
    # the run ends when the last edge reaches the far leaf, before the last edges reach the far
    # taps: the tap steps come from the edges that every tap carries
    tapr = [rises(f"tap{i}") for i in range(linebench.NCOARSE)]
    m = min(x.size for x in tapr)
    if m < 1 or max(x.size for x in tapr) > n:
        raise measure.MeasureError(f"{path}: taps carry {m}..{max(x.size for x in tapr)} edges, "
                                   f"the run launched {n}")
    steps = np.diff(np.stack([x[:m] for x in tapr], axis=1), axis=1)[:, FREE_FROM - 1:]
    return {"d": dict(zip(names, dly)), "stages": dict(zip(names, stages)),
            "stages_fall": dict(zip(names[1:], stages_f)),
            "d_fall": dict(zip(names[1:], leaf_f - rx_f)),
            "tap_steps": steps.mean(axis=0)}


def figures(res):
    """The figures from measure_edges' result (delays in seconds; names as plan()'s)."""
    d = res["d"]
    fine = list(linebench.TABLE_FINE)
    d2 = {f: d[str(f)] for f in fine}
    fit, miss = linebench.fine_fit([d2[f] for f in fine], fine, linebench.CHECKS,
                                   require_growth=False)
    steps = linebench.fine_steps(fit, d2)
    dnl, per_bit = linebench.bit_boundary_dnl(steps)
    span = d2[63] - d2[0]
    lsb = span / 63
    lsb0 = d2[1] - d2[0]
    coarse = res["tap_steps"]
    out = {"d_min_ns": d2[0] * 1e9, "fine_span_ps": span * 1e12, "fine_step_ps": lsb * 1e12,
           "coarse_step_mean_ps": coarse.mean() * 1e12, "coarse_step_max_ps": coarse.max() * 1e12,
           "fine_span_coarse": span / coarse.max(), "fine_fit_miss_ps": miss * 1e12,
           "fine_dnl_lsb": float(np.max(np.abs(dnl))),
           "fine_monotonic": float(np.all(np.diff(fit) > 0)
                                   and np.all(np.diff([d2[f] for f in fine]) > 0))}
    for f in (15, 31, 47):
        out[f"dnl_{f}_{f + 1}"] = float(dnl[f])
    for b, _, x in per_bit:
        out[f"fine_dnl_b{b}"] = x
    out["fine_lsb0_ps"] = lsb0 * 1e12
    for f in (0, 15):
        sfx = "" if f == 0 else "_15"
        out[f"fine_half_lsb{sfx}"] = (d[f"{f}h"] - d[f"{f}"]) / lsb0
        out[f"fine_quarter_lsb{sfx}"] = (d[f"{f}q"] - d[f"{f}"]) / lsb0
    # each node's weight per unit at fine 0 (node 4: its 15 units, code 15), in LSB of the span
    unit = {"n1": (d["5a"] - d2[0]) / 16, "n2": (d["5b"] - d2[0]) / 16,
            "n3": (d2[16] - d2[0]) / 16, "n4": (d2[15] - d2[0]) / 15}
    for k, w in unit.items():
        out[f"unit_{k}_lsb"] = w / lsb
    # the falling edge's delay less the rising edge's at the same gates (the far leaf's high
    # phase is T/2 plus this, code held), over the edges measured both ways
    off = np.array([res["d_fall"][k] - d[k] for k in res["d_fall"] if k != "warm"])
    out["fall_offset_min_ps"] = float(off.min()) * 1e12
    out["fall_offset_max_ps"] = float(off.max()) * 1e12
    sf = res["stages_fall"]["63"]
    out["stage_fall_63_max_ps"] = float(sf.max()) * 1e12
    st = res["stages"]["63"]
    for k in range(4):
        out[f"stage{k + 1}_63_ps"] = st[k] * 1e12
        out[f"stage{k + 1}_0_ps"] = res["stages"]["0"][k] * 1e12
    return out


def run(candidate=None, step_div=STEP_DIV):
    """One run at the signoff corner; prints the figures. candidate: a fine_line file whose
    .subckt fine_line replaces the tree's in this run's netlist (sizing only); step_div: the
    largest step T/step_div (a finer step to see how far T/200 moves a figure)."""
    e = spicerun.env()
    text = open(e["SIGNOFF_NETLIST"]).read()
    if candidate:
        text = replace_subckt(text, open(candidate).read(), "fine_line")
        path = os.path.join(e["SIGNOFF_DIR"], "netlist_candidate.spice")
        with open(path, "w") as fh:
            fh.write(text)
        os.environ["SIGNOFF_NETLIST"] = path
    body = subckt_body(text, "fine_line")
    stage0 = any(line.split()[1:2] == [STAGE0] for line in body if line[:1] in "xX")
    probes = list(NODES) + ([STAGE0] if stage0 else [])
    names_levels = plan()
    names = [x for x, _ in names_levels]
    edges = linebench.timed([(FREQ, 0, 0, "table", 0)] * len(names))
    log, cpu = spicerun.run(deck(edges, [lv for _, lv in names_levels], probes, stage0, step_div),
                            "sizing")
    print(f"# largest step T/{step_div}")
    measure.parse_figures(log, ["run_done"])
    res = measure_edges(os.path.join(e["SIGNOFF_DIR"], "sizing.dat"), e["vdd"], names, probes,
                        stage0)
    for k, v in figures(res).items():
        print(f"{k} = {v:.4f}")
    print("# D per edge (ps): " + ", ".join(f"{k} {v * 1e12:.2f}" for k, v in res["d"].items()))
    print(f"cpu_s = {cpu:.1f}")


def subckt_body(text, name):
    """Lines of .subckt `name` (continuations joined); fails if absent."""
    lines, inside = [], False
    for raw in text.splitlines():
        s = raw.strip()
        if s.lower().startswith(".subckt") and s.split()[1:2] == [name]:
            inside = True
            continue
        if inside:
            if s.lower().startswith(".ends"):
                return lines
            if s.startswith("+") and lines:
                lines[-1] += " " + s[1:].strip()
            elif s and not s.startswith("*"):
                lines.append(s)
    raise measure.MeasureError(f"no .subckt {name} in the netlist")


def replace_subckt(text, new, name):
    """`text` with its .subckt `name` ... .ends replaced by the one in `new`."""
    def span(t):
        ls = t.splitlines(keepends=True)
        a = next((i for i, x in enumerate(ls) if x.strip().lower().startswith(".subckt")
                  and x.split()[1:2] == [name]), None)
        if a is None:
            raise ValueError(f"no .subckt {name}")
        b = next(i for i in range(a, len(ls)) if ls[i].strip().lower().startswith(".ends"))
        return ls, a, b
    ls, a, b = span(text)
    ln, c, d = span(new)
    return "".join(ls[:a] + ln[c:d + 1] + ls[b + 1:])


CONFIG = """# written by `python3 benches/fine_sizing.py config` (the Makefile's fine-sizing target
# writes it to build/fine_sizing.toml): the sign-off configuration with the fine line's sizing
# deck
include = "signoff/deskew.toml"

[[bench]]
name = "fine_sizing"
command = "python3 benches/fine_sizing.py run"
cell = ["rx", "coarse_line", "tap_tree", "fine_line", "code_reg", "code_reg_load", "spine", "feed",
        "div8"]
minutes = 30"""


def main():
    args = sys.argv[1:]
    if args == ["config"]:
        print(CONFIG)
        return 0
    if args[:1] == ["run"]:
        rest = args[1:]
        step_div = STEP_DIV
        if rest[:1] == ["--step-div"] and len(rest) >= 2:
            step_div, rest = int(rest[1]), rest[2:]
        if len(rest) <= 1:
            run(rest[0] if rest else None, step_div)
            return 0
    raise ValueError(f"unknown arguments {args}: config, or run [--step-div N] [CANDIDATE]")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.BenchError, measure.MeasureError, ValueError, OSError) as exc:
        print(f"fine sizing deck failed: {exc}", file=sys.stderr)
        sys.exit(1)
