#!/usr/bin/env python3
"""The loop's settling run: behavioural line (design document, Benches and the loop in two
runs; design review E4, F1, F3).

What is behavioural. The line (coarse line, tap tree, fine line) with code_reg, in Verilog
(tb/dll_settle.sv) with the logic (rtl/, top dll_ctrl) in Icarus under ngspice's d_cosim; rx, the
spine with its four 100 fF leaf loads, both feeders, the detector, the divider and the retimer are
the project's transistor blocks (CELLS), connected as dll_core connects them. The line delays
each reference edge by D(c, f, s) of the table document (model/line.py) at this corner, for the
code that code_reg holds when the edge passes the fine line's last node, and drives the spine's
input (fine_out) through a dac_bridge with the fine line's output edge; rx_out keeps the line's
input load as a capacitor (RX_LOAD). Why div8 stays on transistors (37 MOSFETs, 7 % of the deck):
a behavioural divider put clk_log onto the retimer through a second dac_bridge, whose time-step
breakpoints 20-30 ps from the line's own moved the spine's simulated delay by 0.27 ps on one
edge in four at ff (`settle.py run` at ff, development runs on the tree of commit 9925fab: far
leaf minus fine_out 307.11 against 307.38 ps, the line's output exact to 0.001 ps; with the
transistor divider 307.386-307.389 ps on every edge); the transistor divider also gives clk_log's
phase and duty at every corner with no constant, and the logic sees clk_log through an adc_bridge
as in the transistor loop.

Where the line takes its edges from. Not from rx_out through an adc_bridge: that reports each
crossing at the first time point after it, up to a time step late (6.25 ps at T/200, more than a
fine step; every run prints what it was). The source is periodic and rx a fixed circuit, so the
n-th rising crossing of rx_out is r(n) = R0 + n T; a short run with the preset held (calibrate,
CAL_CYCLES) measures R0 and OUT (from a Verilog output change to the far leaf's crossing: d_cosim's
delay, the dac ramp and the spine's delay as seen from that ramp), and the Verilog schedules edge
n's output change at r(n) + D - OUT. d_cosim hands back each output change with its Icarus time
and puts it out that time plus its delay later (ngspice's d_cosim code model: the time step is cut
back to it when needed), so the edge lands to the femtosecond; the check against fixed delays
shows it (below).
Every run checks itself (check_errors): the line's output (fine_out) against its schedule within
BRIDGE_TOL, every rx_out edge against r(n) within LINE_TOL, and every far-leaf edge against r(n) + D
of the code it carried within LEAF_STEPS fine steps: the transistor spine's simulated delay moves
with the phase of the time grid at its edge, by up to 0.33 ps at ff (`settle.py run` at ff on the
tree of commit 9925fab with the transistor divider, development run: 0.03-0.05 ps at most codes,
0.28-0.33 at the preset's, the line's output within 0.001 ps), so a gate of 0.2 ps holds only the
check against fixed delays at tt.

code_reg's timing (its header): upd reaches code_reg, whose request rises; the selected tap pair's
capture takes it on the first rise of the pair's level-1 tree node (h1) after that, so the edge
after that one is the first with the whole new code. The constants of that chain and the fine
line's output edge (CODE_REG) were measured on the whole core on transistors, one update on bench
sources (timing_deck, `settle.py timing`, once per corner; the runs are named at CODE_REG). Every
settling run prints the margins of its captures, and reads the loop latency L from its own
decisions (latency_of); it fails (LatencyError) unless that is the transistor loop's L that the
caller passes.

The run (settling_run). From the preset (the logic's reset codes, held by code_reg from the first
edge; CTRL out of reset EN | TRACK_ONLY with KSEL = 0: fine tracking at K = 1 from the first slot,
no register writes; the reset released once the detector has decided on a far-leaf edge,
reset_release), for run_cycles(L) reference cycles: the logic's first slot, the crossing, and
two dither periods. A bang-bang loop with L updates of latency runs 2 L + 1 updates each way, so
its dither period at K = 1 is 2 (2 L + 1) updates (10 at L = 2, 14 at L = 3; the logic bench's
track case shows the same 2 L + 1 same-sign runs), and two periods after the crossing take 160
cycles at L = 2 and 224 at L = 3. One ngspice thread, trap, largest step T/200, no random source.
The lock figures (lock_figures, measure.dither_lock), as the design document defines them: from
the preset's arrival at the far leaf (its first edge), until the skew has crossed zero and stays
within +-(L + 1) fine steps of the lock point for the rest of the run, with two whole dither periods
after that point; the skew must first read the preset's offset from the table within 0.7 step and
the fine code must move both ways. A run that does not lock gives lock_cycles as its length plus one
and no dither.

Use: settling_run(table_path, n, c, f0, latency, title) under a signoff run (SIGNOFF_HEADER,
SIGNOFF_NETLIST with CELLS, SIGNOFF_DIR); on its own, `python3 benches/settle.py run [TABLE [L]]`
(the lock point and the preset from the table), `check [TABLE]` (the check against fixed delays:
the preset, fine 0, 63, 31, 32, the calibration banks and coarse c +- 1, CHECK_EDGES edges each,
every far-leaf edge against the table) and `timing` (the whole core: CODE_REG's figures).
"""
import json
import os
import subprocess
import sys

import numpy as np

import cellbench
import linebench as lb
import measure
import spicerun

sys.path.insert(0, spicerun.ROOT)
from model import line as mline  # noqa: E402

FREQ = 800e6
STEP_FRAC = 200            # largest time step T/200 (design document, Benches)
COSIM_DELAY = 20e-12       # d_cosim's output delay here: more than one time step, as d_cosim needs
LEAD = 300e-12             # an edge's code is read this long before its pair's h1 rises
CLK_AT = 1.0e-9            # the source's first edge starts here, after the operating point
CAL_CYCLES = 10            # the short run that measures R0 and OUT
CAL_FROM = 3               # edges before this one are not used (they follow a long low phase)
LINE_TOL = 0.2e-12         # rx_out within this of r(n); the far leaf within this of the table in the
                           # check against fixed delays
BRIDGE_TOL = 0.01e-12      # the line's output within this of its schedule, every edge of a run
LEAF_STEPS = 0.25          # the far leaf within this many mean fine steps of the table, every edge
                           # of a run (the time grid's phase at the edge moves the transistor spine's
                           # simulated delay by up to 0.33 ps at ff: module docstring)
MARGIN_UPDATES = 2         # updates run past the second dither period's end
CHECK_EDGES = 6            # edges at each code of the check against fixed delays

# code_reg's update timing and the fine line's output edge, per corner, s: schematic, the whole
# core on transistors at 800 MHz, `signoff sim build/settle.toml settle_timing --corner X` (make
# settle-timing) on the blocks of commit 3c535c0 with the sized feeder (commit c92db77; code_reg as
# it stands, its request through NOR3 and clkbuf_16; 341 / 336 / 345 CPU s at tt / ss / ff beside
# eleven other runs): the rule of tb/dll_settle.sv put the first far-leaf edge with the new code
# 2.7 / 1250.2 / 2.0 ps from where it came: at ss the request rose 95 ps before an h1 rise, which
# did not take it, and the next one did (the capture needs more set-up than that at ss: pending
# code_reg_capture_aperture; the loop's latency has more than a period of margin, so the rule's
# edge moves the settling run's landing, not its L). 50 % crossings; each the mean over the run's
# updates, or the median over its edges:
#   upd       kit buffer on code_reg's upd line (upd_in -> upd)
#   req       upd -> code_reg's request line (its inverter, NOR3 and clkbuf_16)
#   h1        the selected pair's capture clock h (xcr.xp10.h) -> far leaf, the same edge
#   edge      the fine line's output edge, fine_out 20-80 %
CODE_REG = {
    "tt": {"upd": 58.43e-12, "req": 350.71e-12, "h1": 1211.4e-12, "edge": 34.31e-12},
    "ss": {"upd": 81.98e-12, "req": 467.60e-12, "h1": 1692.4e-12, "edge": 47.07e-12},
    "ff": {"upd": 44.88e-12, "req": 271.56e-12, "h1": 891.33e-12, "edge": 24.85e-12},
}


# ---- the behavioural line (tb/dll_settle.sv) -------------------------------------------------

def fs(x):
    """Seconds to whole femtoseconds (the Verilog's time unit)."""
    return int(round(x * 1e15))


def write_table(table, path):
    """The table document's rows at its supply, in fs, as dll_settle reads them: coarse[0..63],
    fine[0..63], sub[half, quarter]."""
    if len(table.vdds) != 1:
        raise ValueError("the settling run takes a table at one supply")
    rows = list(table.coarse()) + list(table.fine()) + list(table.sub())
    words = [int(round(x * 1e3)) for x in rows]            # ps -> fs
    if min(words) < 0 or max(words) >= 1 << 32:
        raise ValueError("a table entry does not fit 32 bits of fs")
    with open(path, "w") as fh:
        fh.write("".join(f"{w:08x}\n" for w in words))


def write_schedule(entries, path):
    """Frozen codes for MODE 1: [(first edge, c, f, s), ...], 1 to 63 of them, edges rising;
    the rest of dll_settle's 64 words all ones (the end of the list)."""
    if not 1 <= len(entries) <= 63 or any(a[0] >= b[0] for a, b in zip(entries, entries[1:])):
        raise ValueError("a schedule holds 1 to 63 codes in the order of their edges")
    words = []
    for n, c, f, s in entries:
        if not (0 <= n < 0xffff and 0 <= c < 64 and 0 <= f < 64 and 0 <= s < 4):
            raise ValueError(f"schedule entry {(n, c, f, s)} out of range")
        words.append((n << 16) | (s << 12) | (c << 6) | f)
    words += [0xffffffff] * (64 - len(words))
    with open(path, "w") as fh:
        fh.write("".join(f"{w:08x}\n" for w in words))


def line_params(period, r0, out, timing, n):
    """dll_settle's timing parameters (tb/dll_settle.sv), fs; n: N, the periods from rx_out to
    the far leaf, which sets the logic's reset release (reset_release); timing: corner_timing's,
    whose "logic" is the time from the clk_log edge that the logic sees to its outputs' 50 %
    crossing at code_reg's code-line buffers (its clock tree and clock-to-output delay at the
    corner, benches/logic_timing.py), as the transistor run gives it (benches/trun.py)."""
    upd = timing["logic"] + timing["upd"]
    return {"T_REF": fs(period), "R0": fs(r0), "RST": fs(reset_release(r0, n, period)),
            "OUT": fs(out), "LEAD": fs(LEAD), "UPD": fs(upd), "REQ": fs(timing["req"]),
            "H1": fs(timing["h1"])}


def reset_release(r0, n, period):
    """The logic leaves reset a period after reference edge N, where the far leaf's first edge
    meets it at the detector: the first clk_log edge after that finds the detector's decision on
    a far-leaf edge in the retimer's first flop, and the logic's first slot (the third clk_log edge
    after the release) takes that decision or a later one."""
    return r0 + (n + 1) * period


def compile_line(run_dir, name, c0, f0, mode, params):
    """Compile dll_settle with the logic for one run; its table, schedule and log files are
    NAME_table.hex, NAME_schedule.hex and NAME_line.log in run_dir (the ngspice run's folder)."""
    vvp = os.path.join(run_dir, f"{name}.vvp")
    rtl = sorted(os.path.join(spicerun.ROOT, "rtl", f)
                 for f in os.listdir(os.path.join(spicerun.ROOT, "rtl")) if f.endswith(".sv"))
    cmd = ["iverilog", "-g2012", "-o", vvp, "-s", "dll_settle",
           f"-Pdll_settle.C0={c0}", f"-Pdll_settle.F0={f0}", f"-Pdll_settle.MODE={mode}"]
    cmd += [f"-Pdll_settle.{k}={v}" for k, v in params.items()]
    cmd += [f'-Pdll_settle.{k}="{name}_{v}"' for k, v in
            (("TABLE", "table.hex"), ("SCHEDULE", "schedule.hex"), ("LOG", "line.log"))]
    cmd += [os.path.join(spicerun.ROOT, "tb", "dll_settle.sv")] + rtl
    proc = subprocess.run(cmd, capture_output=True, text=True)
    if proc.returncode != 0:
        raise spicerun.BenchError("iverilog failed: " + proc.stderr[-2000:])
    return vvp


def read_line_log(path):
    """dll_settle's log: edges [n, r, c, f, s, leaf], updates [t, c, f, s, first, ahead, behind],
    decisions [t, dec], sensed rx edges [t]; times in s. Fails on a missing file, a line
    of another form, or no edge."""
    want = {"E": 6, "U": 7, "D": 2, "R": 1}
    rows = {k: [] for k in want}
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as exc:
        raise measure.MeasureError(f"cannot read {path}: {exc}") from exc
    for num, line in enumerate(lines, 1):
        f = line.split()
        if not f:
            continue
        if f[0] not in want or len(f) != want[f[0]] + 1:
            raise measure.MeasureError(f"{path}:{num}: not a line of the log: {line[:60]}")
        try:
            rows[f[0]].append([int(x) for x in f[1:]])
        except ValueError as exc:
            raise measure.MeasureError(f"{path}:{num}: not a number: {line[:60]}") from exc
    if not rows["E"]:
        raise measure.MeasureError(f"{path}: no edge logged")
    log = {k: np.array(rows[k], dtype=float).reshape(-1, want[k]) for k in want}
    for k, cols in (("E", (1, 5)), ("U", (0, 5, 6)), ("D", (0,)), ("R", (0,))):
        for col in cols:
            log[k][:, col] *= 1e-15
    return {"edges": log["E"], "updates": log["U"], "decisions": log["D"],
            "sensed": log["R"][:, 0]}


# ---- the deck ---------------------------------------------------------------------------------

# the blocks on transistors; the bench lists them as its cells
CELLS = ["rx", "spine", "feed", "pd", "div8", "retimer"]
# rx_out's load from the behavioural line's input: the coarse line's first cell, 3.2 fF (rx's
# header: measured as charge / vdd over a full edge at tt)
RX_LOAD = 3.2e-15


def settle_deck(vvp, vdd, period, t_end, timing, title):
    """rx, the spine with its four 100 fF leaf loads, both feeders, the detector, the divider and
    the retimer on transistors, connected as in dll_core; the line (coarse line, tap tree, fine
    line, code_reg) and the logic in Icarus through d_cosim (tb/dll_settle.sv), onto the spine's
    input (fine_out) through a dac_bridge with the fine line's output edge."""
    step = period / STEP_FRAC
    lines = [spicerun.preamble(f"settling run {title}: behavioural line")]
    lines.append(".option method=trap klu bypass=1")
    lines.append("Vdd vpwr 0 {vdd}\nVss vss 0 0")
    lines.append(f"Vclk src 0 PULSE(0 {{vdd}} {CLK_AT:.6e} {lb.RISE:.3e} {lb.RISE:.3e} "
                 f"{period / 2 - lb.RISE:.6e} {period:.6e})")
    lines.append("Rsrc src pad 50")
    lines.append("Xrx pad rx_out vpwr vss rx")
    lines.append(f"Crx rx_out vss {RX_LOAD:.3e}")
    lines.append("Xfref rx_out ref_pd vpwr vss feed")
    lines.append("Xdiv rx_out clk_log vpwr vss div8")
    lines.append("Xsp fine_out leaf0 leaf1 leaf2 leaf3 vpwr vss spine")
    for i in range(4):
        lines.append(f"Xcl{i} leaf{i} vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07")
    lines.append("Xffb leaf3 fb_pd vpwr vss feed")
    lines.append("Xpd ref_pd fb_pd pd_out vpwr vss pd")
    lines.append("Xrt pd_out clk_log dec vpwr vss retimer")
    # bridges at vdd/2 with no undefined band (Icarus would see an X between the thresholds)
    lines.append("aadc [clk_log dec rx_out] [dclk ddec drx] adcb")
    lines.append(f".model adcb adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} "
                 "rise_delay=1e-15 fall_delay=1e-15)")
    lines.append("aline [dclk ddec drx] [dline] line")
    lines.append(f'.model line d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={COSIM_DELAY:.3e}')
    lines.append("aout [dline] [fine_out] dacl")
    ramp = timing["edge"] / 0.6                  # a linear ramp with the fine line's 20-80 % edge
    lines.append(f".model dacl dac_bridge(out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f} "
                 f"t_rise={ramp:.4e} t_fall={ramp:.4e})")
    probes = "v(rx_out) v(leaf3) v(fine_out) v(clk_log) v(dec) v(pd_out) v(xrt.ckd)"
    lines.append(".control\nset num_threads=1\noption noinit")
    lines.append(f"save {probes}")
    lines.append(f"tran {step:.4e} {t_end:.6e} 0 {step:.4e}")
    lines.append(f"wrdata {title}.dat {probes}")
    lines.append(f"echo {title}_done = 1\n.endc\n.end\n")
    return "\n".join(lines)


PROBES = ["rx", "leaf", "fine_out", "clk_log", "dec", "pd_out", "ckd"]


def retimer_margins(d, vdd, t_from):
    """The retimer's first flop against the detector's output, s: (setup, hold), the shortest
    time from a change of pd_out at or after t_from (the far leaf's first edge: earlier changes
    are the detector's start on no far-leaf edge) to the next rise of the flop's delayed clock
    (ckd), and the shortest time from a rise of ckd after t_from to the next change of pd_out.
    They set whether a decision makes the next slot (latency) and whether the flop takes it
    whole."""
    t = d["time"]
    ck = measure.crossings(t, d["ckd"], vdd / 2)
    ch = np.sort(np.concatenate([measure.crossings(t, d["pd_out"], vdd / 2, k)
                                 for k in ("rise", "fall")]))
    ch = ch[ch >= t_from]
    ck = ck[ck >= t_from]
    setup = [ck[ck > x][0] - x for x in ch if np.any(ck > x)]
    hold = [ch[ch > x][0] - x for x in ck if np.any(ch > x)]
    if not setup or not hold:
        raise measure.MeasureError("the detector's output never changed between retimer samples")
    return float(min(setup)), float(min(hold))


def latency_margin(log, d, vdd):
    """The loop latency's margin, s: for each update, from the first far-leaf edge that carries
    its code (the log's `first`) to the retimer's first-flop sample that must take the decision
    on it for a latency of L = 2 (the last rise of the flop's clock, ckd, before the second
    clk_log edge after the update's slot: the retimer's second flop takes the first flop there and
    the logic acts on it at the slot after); the least over the run's updates whose sample lies
    inside the run. The detector's feeder and its resolution must fit in it: a margin shorter
    than that puts the decision one slot later (L = 3)."""
    t = d["time"]
    ck = measure.crossings(t, d["ckd"], vdd / 2)
    slots = log["decisions"][:, 0]
    edges = log["edges"]
    out = []
    for u in log["updates"]:
        later = slots[slots > u[0]]
        row = edges[edges[:, 0] == u[4]]
        if later.size < 2 or row.size == 0:
            continue
        before = ck[ck < later[1]]
        if before.size == 0:
            continue
        out.append(before[-1] - row[0, 5])
    if not out:
        raise measure.MeasureError("latency_margin: no update whose decision the run samples")
    return float(min(out))


def run_line(name, table, c0, f0, mode, period, r0, out, timing, t_end, n, schedule=None):
    """Compile, write the table (and the schedule), run the deck: (waveforms, log, cpu)."""
    e = spicerun.env()
    run_dir, vdd = e["SIGNOFF_DIR"], e["vdd"]
    write_table(table, os.path.join(run_dir, f"{name}_table.hex"))
    if schedule is not None:
        write_schedule(schedule, os.path.join(run_dir, f"{name}_schedule.hex"))
    vvp = compile_line(run_dir, name, c0, f0, mode, line_params(period, r0, out, timing, n))
    text, cpu = spicerun.run(settle_deck(vvp, vdd, period, t_end, timing, name), name,
                             timeout_s=3 * 3600)
    measure.parse_figures(text, [f"{name}_done"])
    d = measure.read_wrdata(os.path.join(run_dir, f"{name}.dat"), PROBES)
    return d, read_line_log(os.path.join(run_dir, f"{name}_line.log")), cpu


# ---- calibration: R0 and OUT ------------------------------------------------------------------

def _nearest(times, targets, period, what):
    """Index into the sorted `times` of the one nearest each target; fails when a target has none
    within a quarter period (a lost or extra edge)."""
    times = np.asarray(times, dtype=float)
    targets = np.asarray(targets, dtype=float)
    if times.size < 2:
        raise measure.MeasureError(f"fewer than two {what} edges")
    j = np.clip(np.searchsorted(times, targets), 1, times.size - 1)
    k = np.where(np.abs(times[j - 1] - targets) <= np.abs(times[j] - targets), j - 1, j)
    miss = np.abs(times[k] - targets) > period / 4
    if np.any(miss):
        raise measure.MeasureError(f"{np.count_nonzero(miss)} {what} edges missing (none within a "
                                   "quarter period of where they belong)")
    return k


def calibrate(table, c0, f0, period, timing, vdd, n):
    """R0 and OUT in two short runs (calibrate_once): the first from first guesses, the second
    from the first's figures, so that the line's output edges fall where the settling run's do.
    The time steps around those edges move rx_out's simulated crossing a little: at ff, 800 MHz,
    on the extracted fine line (loop bench, .ci/run on commit d8b2161) the first run's R0 lay
    0.109 ps before the settling run's rx_out edges and the settling run failed its rx check
    (0.202 ps against LINE_TOL); the second run's R0 lay within 0.001 ps of them (the same
    decks run again by hand). Returns (r0, out, cpu of both, the second run's deviation)."""
    r0, out, cpu1, _ = calibrate_once(table, c0, f0, period, timing, vdd, n)
    r0, out, cpu2, dev = calibrate_once(table, c0, f0, period, timing, vdd, n, guess=(r0, out))
    return r0, out, cpu1 + cpu2, dev


def calibrate_once(table, c0, f0, period, timing, vdd, n, guess=None):
    """The short run with the preset held (MODE 1), from first guesses (or `guess`, (R0, OUT)):
    R0, rx_out's first rising crossing continued back from its settled edges at the source's
    period, and OUT, from an output change of the line to the far leaf's crossing. Returns (r0,
    out, cpu, the largest deviation of either over the edges used)."""
    r0_g, out_g = guess if guess is not None else (CLK_AT + 0.25e-9, 0.5e-9)
    t_end = CLK_AT + (CAL_CYCLES + 1) * period + table.delay(c0, f0) * 1e-12
    d, log, cpu = run_line("cal", table, c0, f0, 1, period, r0_g, out_g, timing, t_end, n,
                           schedule=[(0, c0, f0, 0)])
    t = d["time"]
    rx = measure.crossings(t, d["rx"], vdd / 2)
    leaf = measure.crossings(t, d["leaf"], vdd / 2)
    idx = np.arange(rx.size)
    use = idx >= CAL_FROM
    if np.count_nonzero(use) < 4:
        raise measure.MeasureError(f"calibration: {rx.size} rx_out edges, too few")
    r0 = float(np.mean(rx[use] - idx[use] * period))
    dev_rx = float(np.max(np.abs(rx[use] - idx[use] * period - r0)))
    e = log["edges"]
    e = e[(e[:, 0] >= CAL_FROM) & (e[:, 5] < t[-1] - period / 4)]
    if e.shape[0] < 3:
        raise measure.MeasureError("calibration: fewer than 3 far-leaf edges")
    change = e[:, 5] - out_g                              # the line's output changes
    got = leaf[_nearest(leaf, e[:, 5], period, "far-leaf")] - change
    out = float(got.mean())
    return r0, out, cpu, max(dev_rx, float(np.max(np.abs(got - out))))


def line_errors(d, log, period, vdd, r0, out, ramp):
    """The behavioural line against its schedule and the transistors around it, edges from
    CAL_FROM on: "bridge", the line's output (fine_out's vdd/2 crossing) against its schedule
    (leaf(n) - OUT, plus d_cosim's delay and half the dac_bridge's ramp `ramp`); "leaf", the far
    leaf against the table (leaf(n) = r(n) + D of the edge's code, from the log); "rx", rx_out's
    edges against r(n); "sensed", the adc_bridge's rx edges against r(n). Returns rx_out's and the
    leaf's rising edges and each error's (smallest, largest), s."""
    t = d["time"]
    rx = measure.crossings(t, d["rx"], vdd / 2)
    leaf = measure.crossings(t, d["leaf"], vdd / 2)
    fine_out = measure.crossings(t, d["fine_out"], vdd / 2)
    n = np.arange(rx.size)
    use = n >= CAL_FROM
    rx_err = rx[use] - (r0 + n[use] * period)
    e = log["edges"]
    e = e[(e[:, 0] >= CAL_FROM) & (e[:, 5] < t[-1] - period / 4)]
    leaf_err = leaf[_nearest(leaf, e[:, 5], period, "far-leaf")] - e[:, 5]
    due = e[:, 5] - out + COSIM_DELAY + ramp / 2
    bridge_err = fine_out[_nearest(fine_out, due, period, "fine_out")] - due
    sensed = log["sensed"]
    k = np.round((sensed - r0) / period)
    sense_err = (sensed - (r0 + k * period))[k >= CAL_FROM]
    if sense_err.size == 0 or rx_err.size == 0:
        raise measure.MeasureError("no rx_out edge to compare with r(n)")
    span = lambda x: (float(np.min(x)), float(np.max(x)))   # noqa: E731
    return rx, leaf, {"bridge": span(bridge_err), "leaf": span(leaf_err), "rx": span(rx_err),
                      "sensed": span(sense_err)}


def check_errors(err, leaf_tol):
    """Fails unless the line's output keeps its schedule within BRIDGE_TOL, rx_out its edges r(n)
    within LINE_TOL and the far leaf the table within leaf_tol."""
    for name, tol in (("bridge", BRIDGE_TOL), ("rx", LINE_TOL), ("leaf", leaf_tol)):
        worst = max(abs(x) for x in err[name])
        if worst > tol:
            raise measure.MeasureError(f"the behavioural line's {name} error reaches {worst * 1e12:.3f} "
                                       f"ps (limit {tol * 1e12:.3f})")


# ---- the settling run -------------------------------------------------------------------------

def corner_timing(corner, logic_delay):
    """code_reg's timing and the fine line's edge at the corner (CODE_REG), with the logic's
    delay to its outputs (s) as "logic"; fails at a corner without."""
    if corner not in CODE_REG:
        raise spicerun.BenchError(f"no code_reg timing for corner {corner} (settle.py timing)")
    if not 0 < logic_delay < 5e-9:
        raise ValueError(f"logic delay {logic_delay} s: not a delay of the logic")
    return dict(CODE_REG[corner], logic=float(logic_delay))


def run_cycles(latency, n):
    """Reference cycles the run lasts: until the code of the logic's first slot reaches the far
    leaf (the reset release at edge N + 1, up to a logic cycle to the next clk_log edge, the
    third clk_log edge after it, then code_reg's update and N periods: within a logic cycle), up
    to three updates to the first crossing, two dither periods of 2 (2 L + 1) updates (a bang-bang
    loop with L updates of latency runs 2 L + 1 updates each way), and MARGIN_UPDATES more."""
    return n + 1 + 8 * (1 + 2 + 1 + 3 + 2 * 2 * (2 * latency + 1) + MARGIN_UPDATES)


def latency_of(log, cycles, skews, codes, step, first_edge, from_slot, offset=0.0, band=0.3e-12,
               hyst=0.0):
    """The loop's latency as the run shows it: the L in 0..6 for which every decision that the
    logic took at slot k is the detector's answer (measure.detector_answer: the model's
    d[k] = p[k - L], with the detector's hysteresis) to the skew plus the detector's offset (the
    table's delta, `offset`, and hysteresis `hyst`) of the code written at slot k - L - 1, over
    the codes whose e lies at least `band` from either turn (the line's own error in the run is
    under a tenth of a ps: settling_run checks it); between the turns the answer is the state
    that the decision at slot k - 1 read. From the logged clk_log edge `from_slot` on (the logic's
    first slot: before it the retimer's flops may still hold their power-up state or a decision
    on no far-leaf edge). Returns (L or None when no one L fits every decision alone,
    {L: (agreeing, compared)}); `step` is kept for the callers' signature."""
    dec = log["decisions"]
    upd = log["updates"]
    if dec.shape[0] < 4 or upd.shape[0] < 2:
        raise measure.MeasureError("too few decisions or updates to read the latency")
    # the skew of each code in force: per logged update, the mean over its edges at the leaf
    by_code = {}
    starts = [int(u[4]) for u in upd]
    for a, b in zip(starts, starts[1:] + [10 ** 9]):
        sel = (first_edge + cycles >= a) & (first_edge + cycles < b)
        if np.any(sel):
            by_code[a] = float(np.mean(skews[sel]))
    written = []                                   # per slot: the first edge of the code written
    for t_slot in dec[:, 0]:
        later = upd[upd[:, 0] > t_slot]
        written.append(int(later[0, 4]) if later.size else None)
    pre = float(np.mean(skews[codes == codes[0]][:8]))
    res = {}
    for lat in range(7):
        agree = total = 0
        for k in range(from_slot, dec.shape[0]):
            src = k - lat - 1
            if src < 0:
                sk = pre
            elif written[src] is None or written[src] not in by_code:
                continue
            else:
                sk = by_code[written[src]]
            state = int(dec[k - 1, 1]) if k - 1 >= from_slot else None
            want = measure.detector_answer(sk + offset, hyst, band, state)
            if want is None:
                continue
            total += 1
            agree += int(dec[k, 1] == want)
        res[lat] = (agree, total)
    good = [lat for lat, (a, n) in res.items() if n >= 8 and a == n]
    return (good[0] if len(good) == 1 else None), res


def lock_figures(cycles, skews, codes, table, n, c, f0, latency, freq=FREQ):
    """Lock figures of a run from the preset (design document, Benches and the loop in
    two runs; design review D2, E4).

    cycles: reference cycles after the preset's arrival at the far leaf (0, 1, ...), one a
    far-leaf edge; skews: rx_out to far leaf, s; codes: the fine code each edge carried; table: the
    run's line table (model/line.py); n, c, f0: N, the coarse code and the preset's fine code;
    latency: L, updates. The band is +-(L + 1) fine steps, the step from the table's codes about
    the lock code (the real fine code where D(c, f) = N T - offset). Fails (MeasureError) unless
    the skew first reads the preset's offset D(c, f0) - N T within 0.7 step and holds still, and
    the fine code then moves both up and down. Returns a dict: lock_cycles (cycles from the
    preset's arrival until locked, or the run's length plus one when it does not lock), locked,
    fine_step, band, preset_expect, preset_skew, and when locked the dither: its codes (lowest,
    highest), peak-to-peak skew, period in updates and whole periods, and the mean skew over the
    locked cycles; seconds for times and skews."""
    cyc = np.asarray(cycles, dtype=float)
    s = np.asarray(skews, dtype=float)
    f = np.asarray(codes, dtype=float)
    if not (cyc.shape == s.shape == f.shape) or cyc.ndim != 1 or cyc.size < 8:
        raise measure.MeasureError("lock_figures: cycles, skews and codes differ or are too few")
    if np.any(np.diff(cyc) != 1) or cyc[0] != 0:
        raise measure.MeasureError("lock_figures: the cycles are not 0, 1, 2, ... (a lost edge)")
    period = 1 / freq
    f_lock = table.fine_crossing(c, n * period * 1e12 - table.offset_ps)
    if f_lock is None:
        raise measure.MeasureError(f"lock_figures: N = {n} at coarse {c} lies outside the fine range")
    step = band_step(table, c, f_lock, latency)
    expect = table.delay(c, f0) * 1e-12 - n * period
    if f[0] != f0:
        raise measure.MeasureError(f"lock_figures: the first edge carries fine {int(f[0])}, not the "
                                   f"preset {f0}")
    moved = np.nonzero(f != f0)[0]
    if moved.size == 0:
        raise measure.MeasureError("the fine code never left the preset: the loop did not track")
    first = measure.preset_reading(cyc, s, 0, moved[0], expect, step)
    measure.moves_both_ways(f[moved[0] - 1:])
    band = (latency + 1) * step
    lk = measure.dither_lock(s, f, band, 2)
    out = {"fine_step": step, "band": band, "f_lock": f_lock, "preset_expect": expect,
           "preset_skew": first, "locked": lk["index"] is not None, "point": lk["point"],
           "periods": lk["periods"], "crossings": lk["crossings"],
           "period_updates": None if lk["period_cycles"] is None else lk["period_cycles"] / 8}
    if lk["index"] is None:
        out["lock_cycles"] = int(cyc[-1]) + 2                 # the run's length plus one
        return out
    i = lk["index"]
    out.update({"lock_cycles": int(cyc[i]), "dither_codes": (int(f[i:].min()), int(f[i:].max())),
                "dither_pp": float(np.ptp(s[i:])), "settled_mean": float(s[i:].mean())})
    return out


def settling_run(table_path, n, c, f0, latency, logic_delay, title="settle", freq=FREQ):
    """The settling run at this signoff corner (run 1 of the loop's two): the line and code_reg
    behavioural (tb/dll_settle.sv), fitted to the table document at table_path (model/line.py, at
    this corner and frequency), rx, the spine with its leaf loads, both feeders, the detector, the
    divider and the retimer on transistors, the logic (rtl/) in Icarus through d_cosim. From the
    preset (coarse c, fine f0: the logic's reset codes, which code_reg holds from the start), fine
    tracking at K = 1 from the logic's first slot, for run_cycles(latency, n) reference cycles; one
    ngspice thread, T/200, trap, no random source. Before it, a short run with the preset held
    measures R0 and OUT.

    Returns a dict: the lock figures (lock_figures, times in s), "cycles" (cycles after the preset's
    arrival, one a far-leaf edge), "skew" (s, rx_out to the far leaf, 50 % to 50 %,
    measure.wrap_skew), "code" (the fine code each of those edges carried), "updates" (the fine
    code written at each update, in order), "decisions" (the decision the logic took at each
    slot), "latency_run" (the latency the run shows, latency_of), "errors" (line_errors),
    "margins" (code_reg's captures, smallest), "retimer" (retimer_margins), "first_slot" (cycles
    from arrival to the logic's first slot), cpu_cal_s, cpu_run_s, cpu_s. Fails
    (spicerun.BenchError or measure.MeasureError) when a run fails, the line misses its schedule
    or the table (check_errors), the coarse code moves or the lock figures cannot be read; LatencyError
    (a MeasureError, with the figures in .result) when the run's latency is not `latency`."""
    e = spicerun.env()
    vdd, corner = e["vdd"], e["SIGNOFF_CORNER"]
    table = mline.load(table_path)
    if table.corner != corner:
        raise measure.MeasureError(f"table {table_path} is of corner {table.corner}, the run is at "
                                   f"{corner}")
    if abs(table.freq_mhz * 1e6 - freq) > 1:
        raise measure.MeasureError(f"table {table_path} is at {table.freq_mhz} MHz, the run at "
                                   f"{freq / 1e6:g} MHz")
    timing = corner_timing(corner, logic_delay)
    period = 1 / freq
    r0, out, cpu_cal, cal_dev = calibrate(table, c, f0, period, timing, vdd, n)
    total = run_cycles(latency, n)
    t_end = r0 + total * period + table.delay(c, f0) * 1e-12 + period / 2
    d, log, cpu_run = run_line(title, table, c, f0, 0, period, r0, out, timing, t_end, n)
    rx, leaf, err = line_errors(d, log, period, vdd, r0, out, timing["edge"] / 0.6)
    check_errors(err, LEAF_STEPS * table.fine_step() * 1e-12)
    edges = log["edges"]
    if np.any(edges[:, 2] != c):
        raise measure.MeasureError("the coarse code moved: the settling run emulates fine moves only")
    lt, skew = measure.wrap_skew(rx, leaf, period)
    k = _nearest(edges[:, 5], lt, period, "logged")      # the line's edge of each far-leaf edge
    first_edge = int(k[0])
    cyc = k - first_edge
    fine = edges[k, 3]
    np.savetxt(os.path.join(e["SIGNOFF_DIR"], f"{title}_skew.csv"),
               np.column_stack([cyc, skew * 1e12, fine]), delimiter=",",
               header="cycles_after_preset,skew_ps,fine_code", comments="")
    fig = lock_figures(cyc, skew, fine, table, n, c, f0, latency, freq)
    slots = log["decisions"][:, 0]
    first_slot = int(np.searchsorted(slots, reset_release(r0, n, period))) + 2
    if first_slot >= slots.size:
        raise measure.MeasureError("the logic took no decision after its reset")
    lat, agree = latency_of(log, cyc, skew, fine, fig["fine_step"], first_edge, first_slot,
                            offset=table.offset_ps * 1e-12, hyst=table.hyst_ps * 1e-12)
    upd = log["updates"]
    arrival = lt[0]
    res = dict(fig)
    res.update({
        "title": title, "corner": corner, "n": n, "c": c, "f0": f0, "latency": latency,
        "logic_delay": timing["logic"],
        "latency_run": lat, "latency_votes": agree, "cycles": cyc, "skew": skew, "code": fine,
        "updates": upd[:, 2].astype(int), "decisions": log["decisions"][:, 1].astype(int),
        "errors": err, "cal_dev": cal_dev, "r0": r0, "out": out,
        "margins": {"ahead": float(upd[:, 5].min()), "behind": float(upd[:, 6].min())},
        "retimer": retimer_margins(d, vdd, arrival),
        "latency_margin": latency_margin(log, d, vdd),
        "first_slot": float((slots[first_slot] - arrival) / period),
        "cpu_cal_s": cpu_cal, "cpu_run_s": cpu_run, "cpu_s": cpu_cal + cpu_run})
    if agree[latency][1] < 8 or agree[latency][0] != agree[latency][1]:
        raise LatencyError(f"the settling run shows a latency of {lat} updates, the transistor "
                           f"loop {latency} (agreeing decisions per L: {agree})", res)
    return res


class LatencyError(measure.MeasureError):
    """The settling run's latency is not the transistor loop's; .result holds its figures."""

    def __init__(self, text, result):
        super().__init__(text)
        self.result = result


# ---- code_reg's update timing on transistors (on request: `settle.py timing`) -----------------

TIMING_C = 20          # coarse code of the timing deck (pair 10: its capture clock xcr.xp10.h)
TIMING_F = (30, 31)    # fine code before and after its measured update (bit 0 only: node 4)
TIMING_UPD = [(2.3, 5.3), (6.3, 9.3), (10.3, 15.0)]  # upd_in high, periods from the first edge
TIMING_CODE_AT = 9.8   # the fine code changes here (upd low), periods from the first edge
TIMING_RESET = 1.0     # rstn_in low until here, periods from the first edge (code_reg reset);
                       # the first update comes 1.3 periods after it: code_reg's token line is
                       # held under the reset, and an update that rises before the release has
                       # cleared it sets the done latch and takes no request (at ss, -40 C, an
                       # update 0.3 periods after the release took none: development run of
                       # settle_timing there); the logic's first update comes two logic cycles
                       # after the release (its reset synchroniser)
TIMING_END = 16.5      # periods from the first edge
TIMING_CELLS = ["rx", "coarse_line", "tap_tree", "fine_line", "code_reg", "spine", "feed", "pd",
                "div8", "retimer"]
TIMING_PROBES = ["rx", "leaf", "fine_out", "upd_in", "upd", "req", "h1", "clk_log"]


def timing_deck(freq=FREQ):
    """The whole core (dll_core) with bench sources on its code inputs: from reset at coarse
    TIMING_C, fine TIMING_F[0], three updates, the third taking fine TIMING_F[1], with 30 ps ramps
    on the upd, code and reset lines (cellbench.pwl). Probes what code_reg's update timing and the
    fine line's output edge are made of."""
    e = spicerun.env()
    vdd = e["vdd"]
    period = 1 / freq
    first = cellbench.START + period / 4 + lb.RISE / 2      # the first source edge, 50 %
    t_end = first + TIMING_END * period
    lines = [spicerun.preamble("code_reg update timing, whole core", ["spice/dll_core.spice"])]
    lines.append(".option method=trap klu bypass=1")
    lines.append("Vdd vpwr 0 {vdd}\nVss vss 0 0")
    lines.append(f"Vclk src 0 PULSE(0 {{vdd}} {cellbench.START + period / 4:.6e} {lb.RISE:.3e} "
                 f"{lb.RISE:.3e} {period / 2 - lb.RISE:.6e} {period:.6e})")
    lines.append("Rsrc src pad 50")
    for i in range(64):
        lines.append(f"Vc{i} csel{i}_in 0 {vdd if i == TIMING_C else 0}")
    f0, f1 = TIMING_F
    for b in range(6):
        pts = [(0.0, (f0 >> b) & 1), (first + TIMING_CODE_AT * period, (f1 >> b) & 1)]
        lines.append(f"Vf{b} fc{b}_in 0 PWL({cellbench.pwl(pts, vdd)})")
    lines.append("Vfh fch_in 0 0\nVfq fcq_in 0 0")
    lines += cellbench.core_lines(vdd, [(first + a * period, first + b * period) for a, b in TIMING_UPD],
                                  first + TIMING_RESET * period)
    probes = ("v(rx_out) v(leaf3) v(xcore.fine_out) v(upd_in) v(xcore.upd) v(xcore.xcr.req) "
              f"v(xcore.xcr.xp{TIMING_C // 2}.h) v(clk_log)")
    lines.append(".control\nset num_threads=1\noption noinit")
    lines.append(f"save {probes}")
    lines.append(f"tran {period / STEP_FRAC:.4e} {t_end:.6e} 0 {period / STEP_FRAC:.4e} uic")
    lines.append(f"wrdata timing.dat {probes}")
    lines.append("echo timing_done = 1\n.endc\n.end\n")
    return "\n".join(lines)


def timing_measure(path, vdd, freq=FREQ):
    """code_reg's and the fine line's timing (CODE_REG's entries) from the timing deck's
    waveforms, each the mean over the updates or the median over the edges after the start-up;
    also the first edge that carried the third update's code against the rule of
    tb/dll_settle.sv. Returns (timing, check)."""
    period = 1 / freq
    d = measure.read_wrdata(path, TIMING_PROBES)
    t = d["time"]
    start = cellbench.START

    def edges(name, kind="rise", level=0.5):
        x = measure.crossings(t, d[name], vdd * level, kind)
        return x[x > start]

    def before(a, x):
        """The latest edge of a before x."""
        p = a[a < x]
        if p.size == 0:
            raise measure.MeasureError("timing deck: an edge has none before it")
        return p[-1]

    rx, leaf, h1 = (edges(k) for k in ("rx", "leaf", "h1"))
    upd_in, upd, req = edges("upd_in"), edges("upd"), edges("req")
    n = len(TIMING_UPD)
    if upd_in.size != n or upd.size != n or req.size != n:
        raise measure.MeasureError(f"timing deck: {upd_in.size} / {upd.size} / {req.size} upd, "
                                   f"buffered upd and request rises, {n} expected")
    rise20 = lambda name: edges(name, "rise", 0.2)   # noqa: E731
    rise80 = lambda name: edges(name, "rise", 0.8)   # noqa: E731

    def edge_2080(name):
        a = rise20(name)
        a = a[a > rx[0]]
        b = np.array([rise80(name)[rise80(name) > x][0] for x in a[:-1]])
        return float(np.mean(b - a[:-1]))

    # h1 and the far leaf paired by index: code_reg holds its select from reset, so the pair's
    # first h1 rise after the first reference edge is that edge's, and so is the first far-leaf
    # rise after it (h1 to the far leaf is about a period: "the latest h1 before" is ambiguous)
    h1s = h1[h1 > rx[0]]
    leafs = leaf[leaf > h1s[0]]
    k = min(h1s.size, leafs.size)
    if k < 6:
        raise measure.MeasureError(f"timing deck: {k} h1 / far-leaf edge pairs, too few")
    timing = {
        "upd": float(np.mean(upd - upd_in)),
        "req": float(np.mean(req - upd)),
        "h1": float(np.median(leafs[2:k] - h1s[2:k])),
        "edge": edge_2080("fine_out")}
    # the rule: the first h1 rise after the request's takes the code; the next edge carries it
    take = h1[h1 > req[-1]][0]
    lt, skew = measure.wrap_skew(rx, leaf, period)
    # the first far-leaf edge from which the skew stays at the run's final code (within 0.3 ps;
    # the edge that carries a write may be disturbed by a few ps: the carrier, carrier_ps)
    off = np.abs(skew - skew[-1]) > 0.3e-12
    i = int(np.nonzero(off)[0][-1]) + 1 if off.any() else 0
    check = {"take_after_req": float(take - req[-1]),
             "previous_before_req": float(req[-1] - before(h1, req[-1])),
             "rule_leaf": float(take + timing["h1"] + period),
             "seen_leaf": float(lt[i]) if 0 < i < lt.size else None,
             "carrier_ps": float((skew[i - 1] - skew[i - 2]) * 1e12) if i >= 2 else None}
    return timing, check


def check_fixed(table_path, n, c, f0, logic_delay, freq=FREQ, codes=None):
    """The behavioural line against fixed delays (MODE 1, codes frozen in turn): the short run at
    the preset measures R0 and OUT, then every far-leaf edge of a run through `codes` (default:
    the preset, fine 0, 63, 31, 32, the calibration banks, coarse c +- 1) lands where the table
    says. Returns line_errors' errors, the codes, edges per code and CPU seconds."""
    e = spicerun.env()
    vdd, corner = e["vdd"], e["SIGNOFF_CORNER"]
    table = mline.load(table_path)
    timing = corner_timing(corner, logic_delay)
    period = 1 / freq
    codes = codes or [(c, f0, 0), (c, 0, 0), (c, 63, 0), (c, 31, 0), (c, 32, 0), (c, f0, 3),
                      (c, f0, 2), (c + 1, f0, 0), (c - 1, f0, 0)]
    r0, out, cpu_cal, cal_dev = calibrate(table, c, f0, period, timing, vdd, n)
    sched = [(CAL_FROM + k * CHECK_EDGES, cc, ff, ss) for k, (cc, ff, ss) in enumerate(codes)]
    sched[0] = (0,) + sched[0][1:]
    total = CAL_FROM + len(codes) * CHECK_EDGES
    t_end = r0 + total * period + max(table.delay(cc, ff, None, ss) for cc, ff, ss in codes) * 1e-12
    d, log, cpu = run_line("check", table, c, f0, 1, period, r0, out, timing, t_end, n,
                           schedule=sched)
    _, _, err = line_errors(d, log, period, vdd, r0, out, timing["edge"] / 0.6)
    seen = {tuple(int(x) for x in row[2:5]) for row in log["edges"]}
    if not all(code in seen for code in codes):
        raise measure.MeasureError("the check run did not reach every code")
    return {"errors": err, "codes": codes, "edges_per_code": CHECK_EDGES, "cal_dev": cal_dev,
            "cpu_s": cpu_cal + cpu}



# ---- the bench's own entry (the loop bench calls settling_run with its own table) -------------

def band_step(table, c, f_lock, latency):
    """The fine step about the lock code, s: the mean step of the table at coarse c over the codes
    that a loop of `latency` updates dithers over, round(f_lock) - L - 1 .. round(f_lock) + L + 1
    (the lock band is +-(L + 1) of it)."""
    fl = int(round(f_lock))
    lo, hi = max(0, fl - latency - 1), min(63, fl + latency + 1)
    return (table.delay(c, hi) - table.delay(c, lo)) / (hi - lo) * 1e-12


FLIP_CLEAR_PS = 0.8   # ps: the lock point's two codes at least this far from the detector's turns


def code_clearance(table, c, f, target_ps):
    """ps from the detector's nearer turn to the nearer of the two codes about the real fine code
    f at coarse c, for the lock target N*T - delta: the codes' skews plus delta lie at
    D(c, code) - target, the turns at -hyst/2 and +hyst/2 (model/loop.py)."""
    lo, hi = int(np.floor(f)), min(63, int(np.floor(f)) + 1)
    h = table.hyst_ps / 2
    return min(abs(table.delay(c, k) - target_ps) - h for k in (lo, hi))


def lock_point(table, freq=FREQ, margin=8):
    """(N, c, real fine code) of the table's lock point: the smallest N for which some coarse code
    reaches N*T - delta (the table's offset) with its fine crossing at least `margin` codes from
    either end (no carry in the loop's runs); of those, the ones whose two codes about the
    crossing lie at least FLIP_CLEAR_PS from either of the detector's turns (code_clearance), and
    of these the one nearest mid-range (none such: the clearest). The loop bench's lock code and
    the settling run's. A code next to a turn leaves its decision to the sub-picosecond
    difference between the table and the transistors: at tt, 800 MHz, on the tree of commit
    2aaf2a4, the transistor run read code 40 0.5 ps later than the table did, and neither run
    could tell L = 2 from L = 3. FLIP_CLEAR_PS is that 0.5 ps and the latency checks' 0.3 ps
    band."""
    t_ps = 1e12 / freq
    for n in range(1, 16):
        target = n * t_ps - table.offset_ps
        found = [(c, table.fine_crossing(c, target)) for c in range(64)]
        found = [(c, f, code_clearance(table, c, f, target)) for c, f in found
                 if f is not None and margin <= f <= 63 - margin]
        if found:
            clear = [x for x in found if x[2] >= FLIP_CLEAR_PS]
            if clear:
                c, f, _ = min(clear, key=lambda x: abs(x[1] - 31.5))
            else:
                c, f, _ = max(found, key=lambda x: x[2])
            return n, c, f
    raise measure.MeasureError("no code of the table reaches a whole number of periods")


def print_run(res, prefix=""):
    """The settling run's figures, `name = value`, times in ps; every name but lock_cycles gets
    `prefix` (for a bench that prints other runs' figures too)."""
    err = res["errors"]
    print(f"# settling run, behavioural line, divider on transistors ({res['title']}, "
          f"{res['corner']}): N "
          f"{res['n']}, coarse {res['c']}, preset fine {res['f0']}, lock fine {res['f_lock']:.2f}, "
          f"L = {res['latency']}, {res['cycles'][-1] + 1:.0f} cycles from the preset's arrival")
    print(f"# line: its output against its schedule {err['bridge'][0] * 1e12:+.4f}.."
          f"{err['bridge'][1] * 1e12:+.4f} ps, the far leaf against the table "
          f"{err['leaf'][0] * 1e12:+.3f}..{err['leaf'][1] * 1e12:+.3f} ps, rx_out against r(n) "
          f"{err['rx'][0] * 1e12:+.3f}..{err['rx'][1] * 1e12:+.3f} ps; the adc_bridge's sensed rx_out "
          f"{err['sensed'][0] * 1e12:+.2f}..{err['sensed'][1] * 1e12:+.2f} ps")
    spine = res["out"] - COSIM_DELAY - CODE_REG[res["corner"]]["edge"] / 0.6 / 2
    print(f"# short run with the preset held: R0 {res['r0'] * 1e9:.4f} ns, OUT {res['out'] * 1e12:.2f} "
          f"ps (the spine from the bridge's vdd/2 crossing {spine * 1e12:.2f} ps), its edges within "
          f"{res['cal_dev'] * 1e12:.3f} ps of both")
    m = res["margins"]
    print(f"# code_reg captures: h1 after the request >= {m['ahead'] * 1e12:.0f} ps (the one "
          f"before it >= {m['behind'] * 1e12:.0f} ps before)")
    print(f"# retimer's first flop: samples the detector >= {res['retimer'][0] * 1e12:.0f} ps after "
          f"its output changed and >= {res['retimer'][1] * 1e12:.0f} ps before it changes again")
    print(f"# latency: agreeing decisions per L {res['latency_votes']}")
    print(f"# fine code per update: {' '.join(str(x) for x in res['updates'])}")
    print(f"# decisions per slot: {''.join(str(x) for x in res['decisions'])}")
    print(f"# band +-{res['band'] * 1e12:.2f} ps about the lock point; crossings at cycles "
          f"{res['crossings']}; whole dither periods after lock {res['periods']}")
    print(f"{prefix}fine_step_ps = {res['fine_step'] * 1e12:.3f}")
    print(f"{prefix}preset_expect_ps = {res['preset_expect'] * 1e12:.2f}")
    print(f"{prefix}preset_skew_ps = {res['preset_skew'] * 1e12:.2f}")
    print(f"{prefix}latency_run = {res['latency_run']}")
    print(f"{prefix}retimer_setup_ps = {res['retimer'][0] * 1e12:.0f}")
    print(f"{prefix}retimer_hold_ps = {res['retimer'][1] * 1e12:.0f}")
    print(f"{prefix}logic_delay_ps = {res['logic_delay'] * 1e12:.0f}")
    print(f"{prefix}latency_margin_ps = {res['latency_margin'] * 1e12:.0f}")
    print(f"{prefix}first_slot_cycles = {res['first_slot']:.1f}")
    print(f"lock_cycles = {res['lock_cycles']}")
    if res["locked"]:
        print(f"{prefix}dither_code_lo = {res['dither_codes'][0]}")
        print(f"{prefix}dither_code_hi = {res['dither_codes'][1]}")
        print(f"{prefix}dither_pp_ps = {res['dither_pp'] * 1e12:.2f}")
        print(f"{prefix}dither_period_updates = {res['period_updates']:.2f}")
        print(f"{prefix}settled_mean_ps = {res['settled_mean'] * 1e12:.2f}")
    print(f"{prefix}line_error_ps = {max(abs(x) for x in err['leaf']) * 1e12:.3f}")
    print(f"{prefix}cpu_cal_s = {res['cpu_cal_s']:.1f}")
    print(f"{prefix}cpu_run_s = {res['cpu_run_s']:.1f}")
    print(f"{prefix}cpu_s = {res['cpu_s']:.1f}")


def _table_arg(args, corner):
    if not args:
        return os.path.join(spicerun.ROOT, "tests", "cases", "line_tables", f"{corner}.json")
    return args[0]



CONFIG = f"""# written by `python3 benches/settle.py config` (the Makefile's settle targets write it to
# build/settle.toml): the sign-off configuration with the settling benches of benches/settle.py
include = "signoff/deskew.toml"

[[bench]]
name = "settle"
command = "python3 benches/settle.py run"
cell = {json.dumps(CELLS)}
minutes = 30

[[bench]]
name = "settle_check"
command = "python3 benches/settle.py check"
cell = {json.dumps(CELLS)}
minutes = 15

[[bench]]
name = "settle_timing"
command = "python3 benches/settle.py timing"
cell = {json.dumps(TIMING_CELLS)}
minutes = 30"""


def main():
    """settle.py run [TABLE [L]] | check [TABLE] | timing under `signoff sim` (TABLE: the line
    table document, by default the corner's in tests/cases/line_tables; L: the loop latency, by
    default the loop bench's at the corner); settle.py config prints a configuration that holds
    these benches."""
    args = sys.argv[1:]
    if args == ["config"]:
        print(CONFIG)
        return 0
    e = spicerun.env()
    corner, vdd = e["SIGNOFF_CORNER"], e["vdd"]
    if args[:1] == ["timing"] and len(args) == 1:
        log, cpu = spicerun.run(timing_deck(), "timing", timeout_s=4 * 3600)
        measure.parse_figures(log, ["timing_done"])
        timing, check = timing_measure(os.path.join(e["SIGNOFF_DIR"], "timing.dat"), vdd)
        for k, v in timing.items():
            print(f"{k}_ps = {v * 1e12:.2f}")
        print(f"# rule: h1 rises {check['take_after_req'] * 1e12:.0f} ps after the request (the one "
              f"before {check['previous_before_req'] * 1e12:.0f} ps before); first far-leaf edge "
              f"with the new code by the rule {check['rule_leaf'] * 1e9:.4f} ns, seen "
              + ("none" if check["seen_leaf"] is None else f"{check['seen_leaf'] * 1e9:.4f} ns")
              + ("" if check["carrier_ps"] is None else
                 f"; the edge before it {check['carrier_ps']:+.2f} ps off the old code's"))
        print(f"cpu_s = {cpu:.1f}")
        return 0
    if args[:1] == ["check"] and len(args) <= 2:
        import loop
        table = mline.load(_table_arg(args[1:], corner))
        n, c, f = lock_point(table)
        res = check_fixed(_table_arg(args[1:], corner), n, c, int(round(f)) - 2,
                          loop.logic_delay(corner))
        err = res["errors"]
        print(f"# codes {res['codes']}, {res['edges_per_code']} edges each; calibration edges "
              f"within {res['cal_dev'] * 1e12:.3f} ps")
        print(f"# adc_bridge's sensed rx_out against r(n): {err['sensed'][0] * 1e12:+.2f}.."
              f"{err['sensed'][1] * 1e12:+.2f} ps")
        for k in ("leaf", "bridge", "rx"):
            print(f"{k}_error_min_ps = {err[k][0] * 1e12:.3f}")
            print(f"{k}_error_max_ps = {err[k][1] * 1e12:.3f}")
        print(f"cpu_s = {res['cpu_s']:.1f}")
        check_errors(err, LINE_TOL)
        return 0
    if args[:1] == ["run"] and len(args) <= 3:
        import loop
        path = _table_arg(args[1:2], corner)
        latency = int(args[2]) if len(args) == 3 else loop.LATENCY[round(FREQ / 1e6)][corner]
        n, c, f = lock_point(mline.load(path))
        try:
            print_run(settling_run(path, n, c, int(round(f)) - 2, latency,
                                   loop.logic_delay(corner)))
        except LatencyError as exc:
            print_run(exc.result)
            raise
        return 0
    raise ValueError(f"unknown arguments {args}: run [TABLE [L]], check [TABLE] or timing")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.BenchError, measure.MeasureError, mline.TableError, ValueError, OSError,
            subprocess.TimeoutExpired) as exc:
        print(f"settle bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
