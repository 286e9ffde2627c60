#!/usr/bin/env python3
"""Bench `fine`: the fine line alone, driven and loaded as it stands in the line, at 800 MHz, one
clock period a code, and four of the coarse line's cells in the same run for the coarse step that
its range must cover (row fine_span: span over the largest of the four steps).

The drawn fine line is judged on its own (its configuration holds this cell alone), so the bench
carries the rest of the line as the schematic has it and lets only the fine line change between
the schematic and the extracted layout. The coarse step comes from the same run, at the same
corner: benches share no results, and the row is a ratio of two delays that move with process,
supply and temperature together. Four cells stand for the 63: the coarse line repeats one cell
with one tap load, and four cells with their tap loads are 60 of this run's 503 MOSFETs, where
the 64 cells and the tap tree would be about 1,150.

The fine line is the netlist's own (subckt fine_line from $SIGNOFF_NETLIST: the schematic, or the
extracted netlist of its layout, flat, with the schematic's ports). The bench touches only its
ports (in, out, the bank gates, ck1..ck4, pr1..pr4), never a net inside it. Around it, each block
as the line has it (spice/dll_core.spice, dll_path), its devices at their sizes, from the
project's block files:
  in    the tap tree's root stage (spice/tap_tree.spice): level 4's inverter (0.84/1.68) with its
        48 um wire, taking the bench clock in place of its NAND2 (a 60 ps ramp, the line bench's
        source edge); level 5's NAND2 (0.5/1.2) and inverter (1.26/2.52) with its 96 um wire;
        the root NAND2 (1.26/2.52) on `in`. The idle half of each merge holds its input high
        through its own inverter and wire, as the tree's unselected half does. tree_out carries
        no wire in the tree's netlist (its comment counts ~3 fF, not instanced): none here.
  out   the spine (spice/spine.spice) with the four 100 fF leaf loads as dll_path has them
        (7.07 x 7.07 um MIM) and the feedback feeder (spice/feed.spice) on the far leaf, so the
        fine line's last stage sees the spine root and the far leaf its whole load.
  ck_k  code_reg's fine-node cell on each (cr_node, as code_reg_load has it: token held low, so
        nothing writes); its plate refresh output drives pr_k, which stays low, as in the line
        bench.
  fb*   code_reg's own bank-gate drivers (cr_fout on fb5a, fb5b and fb4, cr_fout07 on fb3,
        cr_fout04 on fb2 .. fb0, fbh and fbq), each driven by a bench flop (XSPICE d_dff through a
        dac bridge) clocked by its node's ck_k: a gate changes only once the edge before has
        passed its node, while the node is low (linebench.fine_token_lines, as the fine line's
        sizing deck and the line bench do), so every edge sees its own code on every node.
The coarse cells (spice/coarse_line.spice, cl_pair), on the same clock: a shaping cell driven by
the clock, four measured cells and a cell after them as load. Every tap carries what a tap of
the line carries: the pitch wire to the next cell's input, the riser (wire_tap) to a tap-tree
leaf NAND2 (0.42/0.84) with its select low (a tap away from the selected one) and that gate's
3 um output wire; the cell after carries the same on its output. The coarse step of cell j is
tap j less tap j - 1 (tap 0: the shaping cell's output), the mean over the measured edges.

Plan (PLAN): one clock period a code at 800 MHz from a start at zero (uic) with the clock held
low for START: a warm edge at fine 63 (not measured); fine 0 alone, with the half-unit bank and
with the quarter-unit bank (fbh, fbq: the calibration's); then fine 1, 2, 4, 7, 8, 15, 16, 31, 32,
47, 48, 63 (the line bench's fine codes: its fit takes the 51 others from them, code 7 its
check); and fine 0 again, after 63 as the first 0 is (the run's repeatability). 17 edges, about
24 ns. The run stops when the last edge has reached the far leaf. Largest step T/200 (6.25 ps;
it reads path delays about 0.15 % long), trap, one thread.

Delays, 50 % to 50 %, on the rising edge at the far leaf, the edge the loop locks on: D(f) from
the root gate's input (the level-5 wire's far end, falling) to leaf3 rising, so that the fine
line's load on the root gate counts in it. Every probed node must carry one edge per launched
edge, the root input's within 20 ps of the same delay after each source edge, and none may cross
mid-supply in the last QUIET of the settle: a missing or extra edge fails the bench.

Figures:
  span_coarse         span_ps / coarse_step_max_ps (row fine_span)
  span_ps             D(63) - D(0)
  lsb_ps              span / 63
  coarse_step_max_ps, coarse_step_min_ps   the largest and smallest of the four coarse steps
  step_15_16_lsb, step_31_32_lsb, step_47_48_lsb   D(k + 1) - D(k) in LSB (1: an even step)
  d0_ps               D(0)
  and for the datasheet and the loop: fine_dnl_lsb (the largest |step / LSB - 1| of the 63
  steps, measured where both codes were, else from linebench.fine_fit), fine_fit_miss_ps (the
  fit's miss at code 7), fine_monotonic (1 when D grows with the code, measured and fitted),
  step_0_1_lsb, half_lsb0 and quarter_lsb0 (the sub-unit banks at fine 0 in fb0's weight there,
  D(1) - D(0), as the line bench gives them), fine_d0_ps (tree_out to the fine line's out at
  fine 0), root_pickup_ps (the root stage, root input to tree_out, at fine 63 less at 0: the fine
  line's load on the tree), d0_repeat_ps (the last edge's D(0) less the first's),
  coarse_scatter_ps (the largest spread of one coarse step over the edges), settled_ns (the last
  mid-supply crossing of a probed node before the clock starts), cpu_s (the ngspice process's
  CPU seconds).

Measured (schematic, the layout key still empty: `signoff sim signoff/fine_line.toml fine
--corner C`, development runs on the tree of commit 6d13ead with this bench added, one corner at
a time; 503 MOSFETs, 25 ns simulated):
         span    LSB    coarse step    span/    steps (LSB)             D(0)     CPU
         (ps)    (ps)   max/min (ps)   coarse   15->16 31->32 47->48    (ps)     (s)
  tt     188.2   2.988  61.90 / 61.88  3.041    0.956  1.028  1.137      799.2   28.4
  ss     286.7   4.551  82.23 / 82.19  3.486    0.954  1.006  1.134     1110.7   28.3
  ff     108.0   1.714  48.01 / 47.89  2.249    0.916  1.057  1.049      586.3   31.7
  half / quarter bank at fine 0: 0.47 / 0.25, 0.48 / 0.23, 0.45 / 0.25 of fb0; fine_d0 323 / 425 /
  233 ps; the repeated code 0 within 0.06 ps of the first. The four cells' largest step reads
  0.10 / 0.07 / 0.19 ps below the largest of the line's 63 free steps in the fine line's sizing
  deck (62.0 / 82.3 / 48.2 ps, the fine line's header), so span_coarse here reads up to 0.4 %
  above a ratio over the whole line; the line bench gave 3.04 / 3.48 / 2.25 on the same fine line
  (the fine line's header, with the plate refresh devices). At ff the four steps alternate by 0.1
  ps and one step spreads 0.15 ps over the edges: T/200's scatter there.
Measured (extracted layout, layout/fine_line.py as committed with this text: `signoff sim
signoff/fine_line.toml fine --corner C`, development runs one corner at a time beside other
runs; 190 extracted capacitors in the fine line):
         span    LSB    span/    steps (LSB)             D(0)     CPU
         (ps)    (ps)   coarse   15->16 31->32 47->48    (ps)     (s)
  tt     214.6   3.41   3.47     1.100  1.137  1.217      855.5   34
  ss     344.6   5.47   4.19     1.094  1.119  1.240     1185.7   83
  ff     130.9   2.08   2.73     1.132  1.181  1.187      651.7   92
  The extracted line is slower (D(0) +56 / +75 / +65 ps) and its span wider: each unit's plate
  island under the node's met4 comb adds about 0.43 fF in parallel with the plate. The steps at
  the bit boundaries read 0.1 to 0.24 LSB long (the failure note "Fine line layout: a bank's
  plate wiring set the bit-boundary steps").
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import linebench  # noqa: E402
import measure  # noqa: E402
import netlist  # noqa: E402
import spicerun  # noqa: E402

FREQ = 800e6
PERIOD = 1 / FREQ
STEP_DIV = 200        # largest step T/STEP_DIV (design document, Benches)
START = 3e-9          # first rising clock edge; the circuit settles from zero before it
QUIET = 1e-9          # no probed node may cross mid-supply in the last QUIET before START
RELEASE = START - 1e-9  # the bench flops leave their preset here
RUN_AFTER = 4e-9      # the run ends this long after the last launch at the latest
NCELLS = 4            # coarse cells measured
# (name, fine code, sub code) in run order: 'warm' is not measured; code 0 alone, with the
# half-unit bank, with the quarter-unit bank; the fine fit's codes (linebench.fine_fit; 7 its
# check); '0r' repeats code 0 after 63, as the first 0 follows the warm edge at 63
H, Q = linebench.SUB_HALF, linebench.SUB_QUARTER
PLAN = (("warm", 63, 0), ("0", 0, 0), ("0h", 0, H), ("0q", 0, Q),
        *((str(f), f, 0) for f in (1, 2, 4, 7, 8, 15, 16, 31, 32, 47, 48, 63)), ("0r", 0, 0))
FIT = linebench.TABLE_FINE    # codes measured alone, for the fit
# the fine line's ports, and the deck's node on each (the others keep their names)
PORTS = (["in", "out"] + linebench.FINE_GATES + ["ck1", "ck2", "ck3", "ck4",
                                                  "pr1", "pr2", "pr3", "pr4", "vdd", "vss"])
NODE_OF = {"in": "tree_out", "out": "fine_out", "vdd": "vpwr"}
INCLUDES = ["spice/wires.spice", "spice/tap_tree.spice", "spice/coarse_line.spice",
            "spice/spine.spice", "spice/feed.spice", "spice/code_reg.spice"]
# code_reg_load's bank-gate drivers (spice/code_reg.spice)
DRIVER = {"fb5a": "cr_fout", "fb5b": "cr_fout", "fb4": "cr_fout", "fb3": "cr_fout07",
          "fb2": "cr_fout04", "fb1": "cr_fout04", "fb0": "cr_fout04", "fbh": "cr_fout04",
          "fbq": "cr_fout04"}
TAPS = ["ta"] + [f"tap{j}" for j in range(1, NCELLS + 1)]
# probes, in the wrdata file's order: the clock, the root gate's input (falls on the edge),
# the fine line's in and out, the far leaf, the coarse taps
PROBES = ["clk", "root_in", "tree_out", "fine_out", "leaf3"] + TAPS
SAVED = {"clk": "clk", "root_in": "b5aw", "tree_out": "tree_out", "fine_out": "fine_out",
         "leaf3": "leaf3", **{t: t for t in TAPS}}


def subckt_ports(text, name):
    """The port list of .subckt `name` in a netlist's text (continuation lines joined, params
    dropped), lower case; fails if the netlist has none."""
    for _, line in netlist.logical_lines(text):
        w = line.split()
        if w[0].lower() == ".subckt" and len(w) > 1 and w[1].lower() == name:
            out = []
            for x in w[2:]:
                if "=" in x or x.lower() == "params:":
                    break
                out.append(x.lower())
            return out
    raise measure.MeasureError(f"no .subckt {name} in the netlist")


def instance(ports):
    """The fine line's instance line for its netlist's port order; fails unless its ports are
    the schematic's (PORTS), whatever their order."""
    if sorted(ports) != sorted(PORTS) or len(set(ports)) != len(ports):
        missing = sorted(set(PORTS) - set(ports))
        extra = sorted(set(ports) - set(PORTS))
        raise measure.MeasureError(f"fine_line's ports differ from the schematic's: missing "
                                   f"{missing}, unknown {extra}")
    return "Xfl " + " ".join(NODE_OF.get(p, p) for p in ports) + " fine_line"


def edges():
    """Source edge times, one a period from START, one for each entry of PLAN."""
    return [linebench.Edge(START + j * PERIOD, PERIOD, 0, f, name, sub)
            for j, (name, f, sub) in enumerate(PLAN)]


def coarse_lines():
    """The coarse cells: a shaping cell on the clock, NCELLS measured cells, a cell after as
    load; every output with a tap's load (pitch wire to the next input, riser to a leaf gate
    whose select is low, the gate's 3 um output wire)."""
    out = ["* coarse cells: shaping cell, four measured cells, one after as load",
           "Xca clk ta vpwr vss cl_pair"]
    nodes = TAPS + ["tz"]
    for j, tap in enumerate(nodes):
        out.append(f"Xcw{j} {tap} c{j + 1} wire_tap")
        if j < len(nodes) - 1:
            out.append(f"Xc{j + 1} c{j + 1} {nodes[j + 1]} vpwr vss cl_pair")
        out.append(f"Xcr{j} {tap} cr{j} wire_tap")
        out.append(f"Xcg{j} cr{j} vss cg{j} vpwr vss tt_snand2 wn=0.42 wp=0.84")
        out.append(f"Xcgw{j} cg{j} cgw{j} wire_m1 len=3")
    return out


def drive_lines():
    """The tap tree's root stage as it drives tree_out, from the clock (docstring)."""
    return ["* the tap tree's last levels on the selected path (tap_tree: X4i0 .. X6n0)",
            "Xi4 clk b4a vpwr vss tt_inv wn=0.84 wp=1.68",
            "Xw4 b4a b4aw wire_m1 len=48",
            "Xi4h vss b4b vpwr vss tt_inv wn=0.84 wp=1.68",
            "Xw4h b4b b4bw wire_m1 len=48",
            "Xl5n b4aw b4bw h5 vpwr vss tt_snand2 wn=0.5 wp=1.2",
            "Xi5 h5 b5a vpwr vss tt_inv wn=1.26 wp=2.52",
            "Xw5 b5a b5aw wire_m1 len=96",
            "Xi5h vss b5b vpwr vss tt_inv wn=1.26 wp=2.52",
            "Xw5h b5b b5bw wire_m1 len=96",
            "Xroot b5aw b5bw tree_out vpwr vss tt_snand2 wn=1.26 wp=2.52"]


def load_lines():
    """The spine with dll_path's leaf loads and feeder, and code_reg's loads and drivers."""
    out = ["* out: the spine, its four 100 fF leaf loads and the feedback feeder (dll_path)",
           "Xsp fine_out leaf0 leaf1 leaf2 leaf3 vpwr vss spine"]
    out += [f"Xleaf{i} leaf{i} vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07" for i in range(4)]
    out.append("Xffb leaf3 fb_pd vpwr vss feed")
    out.append("* code_reg's fine-node cells on ck1..ck4 (token low) and its bank-gate drivers")
    out += [f"Xn{k} ck{k} vss wc{k} pr{k} vpwr vss cr_node" for k in range(1, 5)]
    out += [f"Xd{g} {g}_d {g} vpwr vss {DRIVER[g]}" for g in linebench.FINE_GATES]
    return out


def deck(ports, vdd, step_div=STEP_DIV):
    """Deck text of the run: `ports` the netlist's fine_line port order, vdd the supply."""
    if step_div < STEP_DIV:
        raise ValueError(f"largest step T/{step_div}: never longer than T/{STEP_DIV}")
    ed = edges()
    step = PERIOD / step_div
    t_end = ed[-1].t + RUN_AFTER
    levels = [tuple(linebench.fine_gate_levels(e.f, e.sub)) for e in ed]
    out = [spicerun.preamble("bench fine: the fine line alone, as driven and loaded in the line",
                             INCLUDES),
           ".option method=trap klu bypass=1",
           "Vdd vpwr 0 {vdd}\nVss vss 0 0",
           f"Vclk clk 0 PWL({linebench.clock_pwl(ed, vdd, t_end)})"]
    out += drive_lines()
    out.append(instance(ports))
    out += load_lines()
    out += coarse_lines()
    out += linebench.bench_models(vdd)
    out.append(f"Vrel rel 0 PWL(0 {vdd:g} {RELEASE:.6e} {vdd:g} {RELEASE + 30e-12:.6e} 0)")
    out.append("aadc [tree_out leaf3 ck1 ck2 ck3 ck4 vss rel] "
               "[dtree dleaf dck1 dck2 dck3 dck4 dzero dhold] adcb")
    out += linebench.fine_token_lines(levels)
    saved = " ".join(f"v({SAVED[p]})" for p in PROBES)
    out += linebench.stopped_run_lines("fine", step, t_end, saved, vdd)
    return "\n".join(out)


def measure_run(path, vdd):
    """Per edge of PLAN from the run's wrdata file: root input (fall), tree_out, fine_out, leaf3
    and the taps (rise). Fails unless every probe carries one edge per launched edge after a
    quiet settle and the root input follows each source edge by one delay."""
    n = len(PLAN)
    d = measure.read_wrdata(path, PROBES)
    t = d["time"]
    settled = 0.0

    def quiet(name):
        nonlocal settled
        x = np.concatenate([measure.crossings(t, d[name], vdd / 2, "rise"),
                            measure.crossings(t, d[name], vdd / 2, "fall")])
        if np.any((x > START - QUIET) & (x < START)):
            raise measure.MeasureError(f"{name} still moves at the end of the settling time")
        if np.any(x < START):
            settled = max(settled, float(x[x < START].max()))

    ev = {}
    for p in PROBES[1:]:
        quiet(p)
        x = measure.crossings(t, d[p], vdd / 2, "fall" if p == "root_in" else "rise")
        x = x[x >= START]
        if x.size != n:
            raise measure.MeasureError(f"{path}: {p} has {x.size} edges, the run launched {n}")
        ev[p] = x
    src = np.array([e.t for e in edges()])
    lag = ev["root_in"] - src
    if np.any(lag <= 0) or np.any(lag > PERIOD / 2) or np.ptp(lag) > 20e-12:
        raise measure.MeasureError(f"{path}: the root input's edges do not follow the clock's "
                                   f"({lag.min() * 1e12:.0f}..{lag.max() * 1e12:.0f} ps)")
    dly = ev["leaf3"] - ev["root_in"]
    root = ev["tree_out"] - ev["root_in"]
    fine = ev["fine_out"] - ev["tree_out"]
    taps = np.stack([ev[p] for p in TAPS], axis=1)
    steps = np.diff(taps, axis=1)
    if np.any(root <= 0) or np.any(fine <= 0) or np.any(ev["leaf3"] <= ev["fine_out"]) \
            or np.any(steps <= 0) or np.any(taps[:, 0] <= src):
        raise measure.MeasureError(f"{path}: edges out of order")
    names = [x[0] for x in PLAN]
    return {"d": dict(zip(names, dly)), "root": dict(zip(names, root)),
            "fine": dict(zip(names, fine)), "steps": dict(zip(names, steps)),
            "settled": settled}


def figures(res):
    """The figures (module docstring) from measure_run's result, delays in seconds; and the four
    coarse steps."""
    d = res["d"]
    span = d["63"] - d["0"]
    if span == 0:
        raise measure.MeasureError("the fine span is zero")
    lsb = span / 63
    st = np.array([v for k, v in res["steps"].items() if k != "warm"])
    coarse = st.mean(axis=0)
    out = {"span_coarse": span / coarse.max(), "span_ps": span * 1e12, "lsb_ps": lsb * 1e12,
           "coarse_step_max_ps": coarse.max() * 1e12, "coarse_step_min_ps": coarse.min() * 1e12}
    for k in (15, 31, 47):
        out[f"step_{k}_{k + 1}_lsb"] = (d[str(k + 1)] - d[str(k)]) / lsb
    out["d0_ps"] = d["0"] * 1e12
    # the other 60 steps: measured where both codes were, else from the line bench's fine fit
    meas = {f: d[str(f)] for f in FIT}
    fit, miss = linebench.fine_fit([meas[f] for f in FIT], FIT, linebench.CHECKS,
                                   require_growth=False)
    dnl, _ = linebench.bit_boundary_dnl(linebench.fine_steps(fit, meas))
    out["fine_dnl_lsb"] = float(np.max(np.abs(dnl)))
    out["fine_fit_miss_ps"] = miss * 1e12
    out["fine_monotonic"] = float(np.all(np.diff(fit) > 0)
                                  and np.all(np.diff([meas[f] for f in FIT]) > 0))
    out["step_0_1_lsb"] = (d["1"] - d["0"]) / lsb
    lsb0 = d["1"] - d["0"]
    if lsb0 <= 0:
        raise measure.MeasureError("fb0 weighs nothing at code 0: no unit for the sub-unit banks")
    out["half_lsb0"] = (d["0h"] - d["0"]) / lsb0
    out["quarter_lsb0"] = (d["0q"] - d["0"]) / lsb0
    out["fine_d0_ps"] = res["fine"]["0"] * 1e12
    out["root_pickup_ps"] = (res["root"]["63"] - res["root"]["0"]) * 1e12
    out["d0_repeat_ps"] = (d["0r"] - d["0"]) * 1e12
    out["coarse_scatter_ps"] = float(np.ptp(st, axis=0).max()) * 1e12
    out["settled_ns"] = res["settled"] * 1e9
    return out, coarse


def run():
    """One run at the signoff corner; returns the printed lines' (name, value) pairs."""
    e = spicerun.env()
    with open(e["SIGNOFF_NETLIST"]) as fh:
        ports = subckt_ports(fh.read(), "fine_line")
    log, cpu = spicerun.run(deck(ports, e["vdd"]), "fine")
    measure.parse_figures(log, ["run_done"])
    res = measure_run(os.path.join(e["SIGNOFF_DIR"], "fine.dat"), e["vdd"])
    out, coarse = figures(res)
    print(f"# 800 MHz, largest step T/{STEP_DIV}; D from the root gate's input (falling) to the "
          "far leaf (rising)")
    print("# D per edge (ps): " + ", ".join(f"{k} {v * 1e12:.2f}" for k, v in res["d"].items()))
    print("# coarse steps, cells 1..4 (ps): " + " ".join(f"{x * 1e12:.2f}" for x in coarse))
    out["cpu_s"] = cpu
    for k, v in out.items():
        print(f"{k} = {round(v, 4) + 0.0:.4f}")
    return out


def main():
    try:
        run()
    except (spicerun.BenchError, measure.MeasureError, ValueError, OSError) as exc:
        print(f"bench fine failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
