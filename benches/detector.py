#!/usr/bin/env python3
"""Bench `detector`: the detector's offset under mismatch, pd with both feeders (row
detector_offset; design document, Blocks (feed, pd) and Budgets; design review R1).

Mismatch. signoff runs the bench once per corner and mismatch sample (30 a corner). The corner's
header of a sampled run sets MC_MM_SWITCH=1 and `.option seed=` to the sample's seed
(SIGNOFF_SEED), which draws the kit's per-device threshold mismatch (AGAUSS in every kit
transistor, the standard cells' too, and the MIMs' area term). The bench fails unless the header
carries SIGNOFF_SEED and the switch, and unless two nominally equal device pairs (pd's decision
pair XN3a / XN4a, and the two feeders' input NMOS XN1) read different delvto: the draws
reached the devices. Without a seed (`signoff sim ... --samples 0`: SIGNOFF_SEED empty, the
header's switch off) the circuit is nominal and the same pairs must read equal. Two seeds give two offsets: the sign-off's seeds 1..30 gave 30
different offsets at each corner (COST).

The circuit, all transistors, the blocks from the signoff netlist (136 MOSFETs):
  reference  the clock through 50 ohm with 60 ps edges into the receiver (the rx block whole:
             its two input inverters, its last stage the kit clkbuf_16, the 125 um stub and the
             replica MIM), as the line benches drive it. In dll_path rx_out also drives coarse
             line cell 0 and the divider's input; here they are one capacitor, RX_OUT_LOADS
             (3.2 + 1.9 fF, the figures in rx's load arithmetic: cell 0 measured as charge / vdd
             over a full edge at tt, the divider's input inverter scaled from it).
             rx_out -> feed -> pd.ref.
  far leaf   the spine's leaf buffer cell (spine's Xleaf3, a kit clkbuf_16), its stub (spine's
             Xs3, wire_stub) and the core load dll_path hangs on leaf3 (Xcl3, cap_mim_m3_1
             7.07 x 7.07 um), all read from the blocks; leaf3 -> feed -> pd.fb. The buffer's
             input is an ideal source with linear ramps of the 20-80 % rise and fall times that
             the spine's branch node er shows in dll_path (LEAF_IN_EDGE, from the checked case).
Simplifications against dll_path, and why:
  1. The leaf buffer is fed by an ideal ramp, not by the spine's root and branch buffers (with
     3 below, 240 MOSFETs and 750 um of wire fewer). Its output edge is set by its output stage
     and load, and the skews are measured at leaf3, so the ramp's shape reaches the offset only
     through leaf3's edge.
  2. Coarse line cell 0 and the divider on rx_out are 5.1 fF (45 MOSFETs fewer).
  3. leaf0..leaf2, their loads and dummy feeder inputs are left out: with the leaf buffer's input
     ideal they load nothing that this bench sees.
  4. The mismatch of the blocks left out (the spine's other buffers, cell 0, the divider) is not
     drawn: it moves the loop's path delay, which the bench does not judge (the skew is read at
     rx_out and leaf3), and the edge into the leaf buffer, which 1 covers.
  5. pd's output drives nothing: the retimer's input sits after pd's output latch and does not
     reach the decision nodes.
At a crossing (a corner of another name, or a sign-off corner moved by --at) the leaf source
takes its process's LEAF_IN_EDGE (corner_edge).
The checked case, bench detector_check (`detector.py check`): this circuit and dll_path's circuit
around the detector (benches/delta.py's: rx from 50 ohm with cell 0, cell 1 and the divider; the
spine from a 60 ps ramp with its four 100 fF leaves and dummies), both nominal, the same sweep at
CHECK_STEP a cycle over +-CHECK_HALF_WINDOW about the feeders' centre (pd_centre 0). Development
runs, `signoff sim build/detector.toml detector_check --corner C`, schematic, on the tree of
commit cfe75c3 with this module:
  tt, CHECK_STEP set to 0.1 ps for the run: offset -0.188 ps here against -0.074 ps in dll_path's
      circuit (turns +0.065 / -0.441 against +0.178 / -0.326, hysteresis 0.505 both): this
      circuit reads the offset 0.11 ps lower. 20-80 % rise of rx_out / leaf3 87.32 / 87.22 ps
      against 87.29 / 87.43, fall 63.60 / 63.44 against 63.52 / 63.54.
  0.25 ps a cycle: -0.158 against -0.073 ps at tt, -0.233 against -0.064 at ss, -0.179 against
      -0.071 at ff (lower by 0.09 / 0.17 / 0.11 ps); edges within 0.3 ps.
  er in dll_path's circuit: 57.37 / 44.60 ps (rise / fall) at tt, 78.73 / 70.67 ss, 46.15 /
      33.09 ff (LEAF_IN_EDGE).
  With the feeder of sized devices (and the spine's dummies its first two stages), the same at
      0.25 ps a cycle on commit dbad1d6: -0.185 against -0.163 ps at tt, -0.286 against +0.049 at
      ss, -0.218 against -0.204 at ff (lower by 0.02 / 0.34 / 0.01 ps); er 57.37 / 44.61, 78.73 /
      70.67, 46.17 / 33.09 ps (LEAF_IN_EDGE unchanged).
  At 0.1 ps a cycle the measured skews run backwards at ff where pd's output switches: a path's
  simulated delay moves by up to 0.13 ps with the phase of the time grid at its edge (at
  T/200 a skew moves by less than 0.2 ps so). So the check steps 0.25 ps, and the bench's 1 ps
  steps carry about 0.1 ps of that noise.

The sweep, in one transient. Skew = leaf3's rising edge - rx_out's rising edge of the same cycle,
50 % to 50 %, positive: the leaf late (the loop's sign; design document, Signal path). The leaf's
source steps SWEEP_STEP a cycle against the clock: after WARM cycle(s) at the window's low end,
up across the window and back down; the top cycle belongs to both sweeps. The detector has
hysteresis (benches/delta.py: pd's input loads follow its state), so the turn met going up (pd in
state 1, the leaf early) and the one met going down (state 0) are two figures:
  decision  pd_out when the next reference edge reaches pd (ref_pd rising), 1 = the leaf early;
            a level within RESOLVED of neither rail fails
  turn      between the last 1 and the first 0 ordered by skew, at the mean of their skews
            (measure.decision_flip: at most two stray changes within 3 ps; at least MIN_SIDE
            decision of each sign inside the window, else the turn is outside it: the run fails)
  offset    (turn_up + turn_down) / 2, the skew where the decision turns: the static skew the
            detector leaves the loop at (positive: the loop holds the leaf late). The model's
            delta (model/loop.py) is its negative.
  hyst      turn_up - turn_down, on the 1 ps grid 0 or 1 ps; below -SWEEP_STEP (the turns
            crossed) fails.
Each sweep fails unless its measured skews span the window to within PLACE_TOL at both ends and
move SWEEP_STEP a cycle within STEP_TOL, and unless every edge pairs with its source's edge.
Largest step T/200, trap, one thread; each transient starts from the operating point with both
sources low, and no edge node may cross mid-supply in the QUIET before the sources start.

Placing and the window. The feeders' delay mismatch sets most of the offset: a placing transient
(the sources' first edges only, PLACE_RUN) reads the first edges at rx_out, leaf3, ref_pd and
fb_pd; the window's centre is PD_CENTRE less the feeders' difference (fb_pd - leaf3) - (ref_pd -
rx_out), and the control block moves the clock (alter) so that leaf3 - rx_out runs the plan's
skews about that centre. The window then holds what is left, the detector's own share, offset +
feeder difference (pd_share_ps). With the kit-cell feeders (clkbuf_8 and clkbuf_2) the feeders'
difference spread with sigma 15.0 / 24.4 / 9.6 ps at tt / ss / ff over the seeds 1..30; with the
feeder of sized devices (spice/feed.spice) 1.37 / 1.94 ps at tt / ss, and pd's share over the
same seeds -2.06..+1.48 ps at tt (sigma 1.01, mean -0.08) and -3.53..+2.97 ps at ss (1.66,
-0.07) (development runs `signoff sim signoff/deskew.toml detector --corner C --samples 30 -j 3`,
schematic, on the tree of commit 8992ea3 with that feeder, HALF_WINDOW 7, PD_CENTRE -1.5). With
PD_CENTRE -0.25 ps and HALF_WINDOW 5 ps a turn is read from -5.25 to +4.75 ps about the feeders'
centre. pd's share in the runs with this window (COST): -2.31..+1.72 / -3.78..+2.72 / -1.77..+1.30
ps at tt / ss / ff, and at the crossings -2.34..+2.22 (ss, -40 C), -2.79..+1.70 (ff, 125 C, 1.71 V),
-3.80..+2.73 (ss, res and cap low), -1.35..+1.19 ps (ff, res and cap high): the window reaches
1.45 ps beyond the widest.

Prints, each run: offset_ps (row detector_offset: mean +- 3 sigma over the 30 samples),
feeder_diff_ps and pd_share_ps (above), turn_up_ps, turn_down_ps, hyst_ps, seed, mismatch,
rise_rx_ps and rise_leaf_ps (20-80 %, mean over the used cycles), slew_diff_ps (leaf - rx;
design review R1: within 15 ps), fall_rx_ps, fall_leaf_ps, cycles, mosfets, cpu_ngspice_s and
cpu_s (ngspice's and this script's CPU seconds).

Cost (the bench's budget: 3 CPU-minutes a corner, about 6 s a sample). A one-off deck of
nearly this circuit (rx's last stage from a ramp), ngspice with spicerun's .spiceinit (hsa, one
thread) on an idle machine: set-up 0.6 s and 0.165 s a simulated ns (20 and 40 ns runs). With the
kit-cell feeders (172 MOSFETs) and a 7 ps window (31 cycles) a corner took 201-215 CPU s in the
.ci/run of commit 2131f4b. With the feeder of sized devices (136 MOSFETs) and the 5 ps window
(23 cycles, about 5400 time points a sample), 4.0 to 8.1 s a sample, 129-186 s a corner (COST).

Run: signoff sim with a configuration that holds this bench (`python3 benches/detector.py
config` prints one).
"""
import concurrent.futures
import os
import re
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import delta  # noqa: E402
import measure  # noqa: E402
import netlist  # noqa: E402
import spicerun  # noqa: E402

FREQ = 800e6
STEP_FRAC = 200          # largest time step T/200 (design document, Benches)
SWEEP_STEP = 1e-12       # the leaf's move a cycle
HALF_WINDOW = 5e-12      # the window: its centre +- HALF_WINDOW (module docstring: the spread)
WARM = 1                 # cycles at the window's low end before it, not used (pd's state 1)
MIN_SIDE = 1             # decisions of each sign a turn needs inside the window
PLACE_TOL = 0.5e-12      # the measured sweep must reach each end of the window this close
STEP_TOL = 0.25e-12      # each cycle's move within this of SWEEP_STEP
RESOLVED = 0.1           # pd_out within this share of vdd of a rail when read
RISE = 60e-12            # the clock source's ramps through 50 ohm (0-100 %), as the line benches
T_FIRST = 0.6e-9         # the leaf source's first edge (50 %); the clock's is placed from it
PD_CENTRE = -0.25e-12    # the window's centre less the skew that cancels the feeders' difference
                         # (module docstring: the detector's own share, 30 samples a corner)
MAX_CENTRE = 150e-12     # a centre beyond this (about T/8) is a misplaced measurement
QUIET = 0.2e-9           # no probed edge node may cross mid-supply this long before the first
                         # source ramp starts (the operating point's settling ends before)
PLACE_RUN = {"bench": 1.6e-9, "full": 2.0e-9}
                         # the placing transient's length: the first edges reach ref_pd and fb_pd
                         # (ref_pd's by 1.36 ns at ss in 30 samples; fb_pd's through the whole
                         # spine at 1.67 ns at ss in the checked case's full circuit)
STOP_AFTER = 0.15e-9     # the sweep's transient ends this long after the last edge reaches ref_pd
LEAD = 0.1e-9            # the leaf source's ramp starts at most this long before its 50 %
# coarse line cell 0's and the divider's inputs on rx_out (rx's header, load arithmetic)
RX_OUT_LOADS = 3.2e-15 + 1.9e-15
# 20-80 % rise and fall times (s) at the spine's branch node er (the leaf buffers' input) in
# dll_path's circuit: the checked case's full circuit, nominal, at each corner (CHECKED_CASE)
LEAF_IN_EDGE = {"tt": (57.4e-12, 44.6e-12), "ss": (78.7e-12, 70.7e-12), "ff": (46.2e-12, 33.1e-12)}
PROBES = ["rx_out", "leaf3", "ref_pd", "fb_pd", "pd_out"]
PLACE = ["rx", "leaf", "ref", "fb"]   # the placing transient's first edges (place_<name>)
COLUMNS = ["rx", "leaf", "ref", "fb", "out"]
# nominally equal device pairs whose delvto must differ under mismatch and agree without it
MM_PAIRS = [("m.xpd.xn3a.msky130_fd_pr__nfet_01v8", "m.xpd.xn4a.msky130_fd_pr__nfet_01v8"),
            ("m.xfref.xn1.msky130_fd_pr__nfet_01v8", "m.xffb.xn1.msky130_fd_pr__nfet_01v8")]
MM_EQUAL = 1e-9          # V: delvto of a pair counts as equal below this difference

# COST: the 30-sample runs, `signoff sim signoff/deskew.toml detector --corner C --samples 30 -j 3`,
# schematic, on commit 6ef418e (this window and feeder), two to five other workers' ngspice runs
# beside them (load average 4.5 to 13 on 8 cores): cpu_s 144 / 151 / 186 s a corner at tt / ss /
# ff (4.4-5.4, 4.3-5.9, 5.3-8.1 s a sample); ff again at a load average of 7 to 13: 145 s
# (4.5-6.1). The crossings: ss at -40 C 155 s, ff at 125 C and 1.71 V 129 s, ss with res and cap
# low 124 s, ff with res and cap high 128 s. Every sample gave a value; 30 different offsets at
# each corner.


class Plan:
    """The sweep's timing at clock frequency `freq`: edge k = 0 .. n_edges - 1 of both sources,
    planned skew skews[k]; cycles WARM .. n_edges - 2 are used (the last edge reads the last
    decision). The leaf source's edge k (50 %) at T_FIRST + k*T + skews[k]; the clock's edge k
    (50 % at the source) at tc0 + k*T, tc0 from the placing transient (clock_td)."""

    def __init__(self, freq=FREQ, half_window=HALF_WINDOW, step=SWEEP_STEP, warm=WARM,
                 pd_centre=PD_CENTRE):
        if not 100e6 <= freq <= 2e9:
            raise ValueError(f"clock frequency {freq:g} Hz out of range")
        n_half = half_window / step
        if step <= 0 or abs(n_half - round(n_half)) > 1e-6 or round(n_half) < 1:
            raise ValueError("the half window must be a whole, positive number of sweep steps")
        n_half = int(round(n_half))
        self.freq, self.period, self.half, self.step = freq, 1 / freq, half_window, step
        self.pd_centre = pd_centre
        self.tstep = self.period / STEP_FRAC
        up = -half_window + step * np.arange(2 * n_half + 1)
        down = half_window - step * np.arange(1, 2 * n_half + 1)
        self.used = np.concatenate([up, down])
        self.warm = warm
        self.skews = np.concatenate([np.full(warm, -half_window), self.used, [-half_window]])
        self.n_edges = self.skews.size
        self.first_used = warm
        self.top = warm + 2 * n_half            # the cycle at +half_window: in both sweeps
        self.last_used = self.n_edges - 2
        self.leaf_t = T_FIRST + self.period * np.arange(self.n_edges) + self.skews
        self.td_place = T_FIRST - RISE / 2          # placing: the clock's first edge at T_FIRST
        self.td_base = T_FIRST - RISE / 2 - self.skews[0]

    def centre(self, place):
        """The window's centre (s) from the placing transient's first edges (place: rx, leaf,
        ref, fb): pd_centre less the feeders' difference, (fb_pd - leaf3) - (ref_pd - rx_out)."""
        return self.pd_centre - ((place["fb"] - place["leaf"]) - (place["ref"] - place["rx"]))

    def clock_td(self, place):
        """The clock's PULSE delay (start of its first ramp) that puts leaf3 - rx_out at the
        window's centre plus the planned skews, from the placing transient's first edges (the
        clock's first edge at T_FIRST there, the leaf source's at T_FIRST + skews[0]): with the
        path delays d_rx = rx - T_FIRST and d_leaf = leaf - T_FIRST - skews[0], the clock's edge
        k (50 %) goes to T_FIRST + k*T + d_leaf - d_rx - centre."""
        return self.td_base + (place["leaf"] - place["rx"]) - self.centre(place)

    def t_end(self, td, place_ref):
        """The sweep transient's end: STOP_AFTER after the last clock edge reaches ref_pd (where
        the last decision is read), that edge's delay from the placing transient."""
        return (td + RISE / 2 + (self.n_edges - 1) * self.period + (place_ref - T_FIRST)
                + STOP_AFTER)

    def sweeps(self):
        """Index ranges (into the used cycles) of the up and down sweeps."""
        n_up = self.top - self.first_used + 1
        return {"up": np.arange(0, n_up), "down": np.arange(n_up - 1, self.used.size)}


def pwl_clock(times, rise, fall, width, vdd):
    """PWL text of rising edges (50 %) at `times` with linear ramps of `rise` and `fall` (0-100 %)
    and a high time `width` from 50 % to 50 %."""
    pts = [(0.0, 0.0)]
    for t in times:
        pts += [(t - rise / 2, 0.0), (t + rise / 2, vdd), (t + width - fall / 2, vdd),
                (t + width + fall / 2, 0.0)]
    if pts[1][0] <= 0 or any(b[0] <= a[0] for a, b in zip(pts, pts[1:])):
        raise ValueError("the leaf source's edges overlap or start before time zero")
    return " ".join(f"{t:.6e} {v:g}" for t, v in pts)


def ramp_0_100(t2080):
    """A linear ramp's 0-100 % time for a 20-80 % time."""
    return t2080 / 0.6


def read_cells(netlist_text, core_text):
    """The far leaf's parts as dll_path has them: spine's Xleaf3 cell and Xs3 wire, and dll_path's
    Xcl3 core load (model, w, l). Fails when one is missing or of another kind."""
    sub = netlist.subckts(netlist_text)
    if "spine" not in sub:
        raise netlist.NetlistError("the netlist holds no spine: list it in the bench's cells")
    found = {}
    for _, line in sub["spine"]:
        tok = line.split()
        pos = [x for x in tok[1:] if "=" not in x]
        if tok[0].lower() == "xleaf3":
            if len(pos) != 7:
                raise netlist.NetlistError("spine's Xleaf3 is not a kit cell with pins "
                                           "A VGND VNB VPB VPWR X")
            found["buffer"] = pos[-1]
        elif tok[0].lower() == "xs3":
            found["stub"] = pos[-1]
    core = netlist.subckts(core_text)
    for _, line in core.get("dll_path", []):
        tok = line.split()
        if tok[0].lower() == "xcl3":
            par = dict(x.lower().split("=", 1) for x in tok[1:] if "=" in x)
            pos = [x for x in tok[1:] if "=" not in x]
            found["load"] = (pos[-1], float(par["w"]), float(par["l"]))
    missing = {"buffer", "stub", "load"} - set(found)
    if missing:
        raise netlist.NetlistError("the far leaf's " + ", ".join(sorted(missing)) + " not found "
                                   "(spine's Xleaf3 / Xs3, dll_path's Xcl3)")
    if not netlist.KIT_CELL.match(found["buffer"]):
        raise netlist.NetlistError(f"spine's leaf buffer {found['buffer']} is not a kit cell")
    if not netlist.KIT_PASSIVE.match(found["load"][0]):
        raise netlist.NetlistError(f"dll_path's leaf load {found['load'][0]} is not a kit MIM")
    return found


def circuit_lines(kind, vdd, plan, leaf_in_edge, cells):
    """Instance lines of the bench's circuit (kind 'bench') or dll_path's around the detector
    (kind 'full', the checked case). The leaf source is Vleaf in both; the clock Vclk."""
    T = plan.period
    lines = ["Vdd vpwr 0 {vdd}", "Vss vss 0 0",
             "* reference: the clock through 50 ohm with 60 ps edges into the receiver (whole)",
             f"Vclk src 0 PULSE(0 {vdd:g} {plan.td_place:.6e} {RISE:.4e} {RISE:.4e} "
             f"{T / 2 - RISE:.6e} {T:.6e})",
             "Rsrc src pad 50", "Xrx pad rx_out vpwr vss rx"]
    if kind == "bench":
        rise, fall = (ramp_0_100(x) for x in leaf_in_edge)
        buf, stub = cells["buffer"], cells["stub"]
        mim, w, l = cells["load"]
        lines += ["* coarse line cell 0 and the divider on rx_out, lumped (rx's header)",
                  f"Crxl rx_out vss {RX_OUT_LOADS:.4e}",
                  "* far leaf: the spine's leaf buffer from an ideal ramp of the edge at the "
                  "spine's er, its stub and the 100 fF core load",
                  f"Vleaf er 0 PWL({pwl_clock(plan.leaf_t, rise, fall, T / 2, vdd)})",
                  f"Xlb er vss vss vpwr vpwr lb {buf}",
                  f"Xls lb leaf3 {stub}",
                  f"Xll leaf3 vss {mim} w={w:g} l={l:g}"]
    elif kind == "full":
        lines += ["* rx_out's loads as in dll_path: coarse line cell 0 (cell 1 on its tap), the "
                  "divider",
                  "Xc0 rx_out tap0 vpwr vss cl_pair", "Xw0 tap0 c1 wire_tap",
                  "Xc1 c1 tap1 vpwr vss cl_pair", "Xdiv rx_out clk_log vpwr vss div8",
                  "* far leaf: the spine from a fine-line-like 60 ps ramp, four 100 fF leaves",
                  f"Vleaf fine_out 0 PWL({pwl_clock(plan.leaf_t, RISE, RISE, T / 2, vdd)})",
                  "Xsp fine_out leaf0 leaf1 leaf2 leaf3 vpwr vss spine"]
        mim, w, l = cells["load"]
        lines += [f"Xcl{i} leaf{i} vss {mim} w={w:g} l={l:g}" for i in range(4)]
    else:
        raise ValueError(f"unknown circuit {kind!r}")
    lines += ["Xfref rx_out ref_pd vpwr vss feed", "Xffb leaf3 fb_pd vpwr vss feed",
              "Xpd ref_pd fb_pd pd_out vpwr vss pd"]
    return lines


def deck(title, kind, plan, vdd, leaf_in_edge, cells, extra_probes=()):
    """Deck text: the placing transient, the clock moved, the sweep's transient written to
    `<title>.dat` (PROBES, then extra_probes)."""
    T = plan.period
    vh = vdd / 2
    t_from = min(plan.td_place, plan.leaf_t[0] - LEAD)    # the first source ramp, or before
    probes = " ".join(f"v({n})" for n in list(PROBES) + list(extra_probes))
    lines = [spicerun.preamble(f"detector offset sweep {title} ({kind} circuit), "
                               f"{plan.freq / 1e6:g} MHz")]
    lines.append(".option method=trap klu bypass=1")
    lines += circuit_lines(kind, vdd, plan, leaf_in_edge, cells)
    pulse_tail = f"{RISE:.4e} {RISE:.4e} {T / 2 - RISE:.6e} {T:.6e}"
    lines += [".control", "set num_threads=1", "option noinit", "set numdgt=12",
              "* mismatch reached the devices: delvto of nominally equal pairs (set at parsing)",
              "print " + " ".join(f"@{a}[delvto] @{b}[delvto]" for a, b in MM_PAIRS),
              "* placing transient: the sources' first edges (the clock's at T_FIRST)",
              f"save {probes}",
              f"tran {plan.tstep:.4e} {PLACE_RUN[kind]:.6e} 0 {plan.tstep:.4e}",
              f"meas tran place_rx when v(rx_out)={vh:.4f} rise=1 from={t_from:.6e}",
              f"meas tran place_leaf when v(leaf3)={vh:.4f} rise=1 from={t_from:.6e}",
              f"meas tran place_ref when v(ref_pd)={vh:.4f} rise=1 from={t_from:.6e}",
              f"meas tran place_fb when v(fb_pd)={vh:.4f} rise=1 from={t_from:.6e}",
              "print place_rx place_leaf place_ref place_fb",
              "* the window's centre: the skew that cancels the feeders' difference",
              f"let centre = {plan.pd_centre:.6e} - ((place_fb - place_leaf) - (place_ref - "
              "place_rx))",
              "* the clock moved so that leaf3 - rx_out lands at the planned skews",
              f"let clock_td = {plan.td_base:.6e} + (place_leaf - place_rx) - centre",
              f"let t_stop = clock_td + {RISE / 2 + (plan.n_edges - 1) * T + STOP_AFTER:.6e}"
              f" + (place_ref - {T_FIRST:.6e})",
              "print centre clock_td t_stop",
              "set clocktd = $&clock_td", "set tstop = $&t_stop",
              f"alter @vclk[pulse] = [ 0 {vdd:g} $clocktd {pulse_tail} ]",
              f"tran {plan.tstep:.4e} $tstop 0 {plan.tstep:.4e}",
              f"wrdata {title}.dat {probes}",
              "rusage all", "echo sweep_done = 1", ".endc", ".end", ""]
    return "\n".join(lines)


def edge_times(t, v, vdd, edges, longest, kind="rise"):
    """20-80 % time of each edge of v (kind 'rise' or 'fall') whose 50 % crossing is in `edges`;
    an edge without both crossings within `longest` of it fails."""
    a_lv, b_lv = (0.2, 0.8) if kind == "rise" else (0.8, 0.2)
    a = measure.crossings(t, v, a_lv * vdd, kind)
    b = measure.crossings(t, v, b_lv * vdd, kind)
    out = []
    for x in edges:
        ea, eb = a[(a <= x) & (a > x - longest)], b[(b >= x) & (b < x + longest)]
        if ea.size == 0 or eb.size == 0:
            raise measure.MeasureError(f"edge_times: the {kind} at {x:.4e} s lacks a 20 % or "
                                       "80 % crossing near it")
        out.append(eb[0] - ea[-1])
    return np.array(out)


def cycles(data, vdd, plan, t_quiet):
    """Per used cycle, from the sweep's wrdata columns: skews (s), decisions (0/1), and the
    20-80 % rise and fall times of rx_out and leaf3 (s). The edges are taken from t_quiet + QUIET
    (the first source ramp's start); rx_out, leaf3 and the feeders' outputs may not cross
    mid-supply from t_quiet to then (still settling from the operating point). Fails on a lost
    or extra edge, a sweep that does not step as planned, and a decision not resolved when
    read."""
    t = data["time"]
    T = plan.period
    rise, fall = {}, {}
    for c, n in zip(COLUMNS, PROBES):
        r = measure.crossings(t, data[c], vdd / 2, "rise")
        f = measure.crossings(t, data[c], vdd / 2, "fall")
        moving = np.concatenate([r, f])
        if c != "out" and np.any((moving >= t_quiet) & (moving < t_quiet + QUIET)):
            raise measure.MeasureError(f"{n} is still settling when the sources start")
        rise[c], fall[c] = r[r >= t_quiet + QUIET], f[f >= t_quiet + QUIET]
    n = plan.n_edges
    for c in ("rx", "leaf", "ref", "fb"):
        if rise[c].size != n:
            raise measure.MeasureError(f"{PROBES[COLUMNS.index(c)]} has {rise[c].size} rising "
                                       f"edges, the sources launched {n}")
    rx, leaf, ref, fb = rise["rx"], rise["leaf"], rise["ref"], rise["fb"]
    for a, b, what in ((rx, ref, "reference"), (leaf, fb, "feedback")):
        d = b - a
        if np.any(d <= 0) or np.any(d >= T):
            raise measure.MeasureError(f"the {what} feeder's output edge does not follow its "
                                       "input edge within a period (lost or extra edge)")
    k = np.arange(plan.first_used, plan.last_used + 1)
    skews = leaf[k] - rx[k]
    if np.any(np.abs(skews) >= T / 4):
        raise measure.MeasureError("a far-leaf edge lies a quarter period or more from its "
                                   "reference edge (lost edge or the sweep misplaced)")
    moves = np.diff(skews)
    want = np.diff(plan.used)
    if np.any(np.abs(moves - want) > STEP_TOL):
        i = int(np.argmax(np.abs(moves - want)))
        raise measure.MeasureError(f"the leaf moved {moves[i] * 1e12:+.2f} ps in cycle "
                                   f"{int(k[i + 1])}, planned {want[i] * 1e12:+.2f}")
    level = np.interp(ref[k + 1], t, data["out"])
    high, low = level > (1 - RESOLVED) * vdd, level < RESOLVED * vdd
    if not np.all(high | low):
        bad = int(np.nonzero(~(high | low))[0][0])
        raise measure.MeasureError(f"pd_out reads {level[bad]:.2f} V at skew "
                                   f"{skews[bad] * 1e12:+.2f} ps: not resolved by the next edge")
    fall_rx = fall["rx"][fall["rx"] > rx[k[0]]][:k.size]
    fall_leaf = fall["leaf"][fall["leaf"] > leaf[k[0]]][:k.size]
    return {"skews": skews, "decisions": high.astype(int),
            "rise_rx": edge_times(t, data["rx"], vdd, rx[k], T / 4),
            "rise_leaf": edge_times(t, data["leaf"], vdd, leaf[k], T / 4),
            "fall_rx": edge_times(t, data["rx"], vdd, fall_rx, T / 4, "fall"),
            "fall_leaf": edge_times(t, data["leaf"], vdd, fall_leaf, T / 4, "fall")}


def turn(skews, decisions, half_window, centre=0.0, min_side=MIN_SIDE):
    """The skew where one sweep's decision turns (s), from its cycles' skews and decisions.
    The sweep must span the window (centre - half_window .. centre + half_window, to PLACE_TOL
    at each end) and the turn lie inside it, with min_side decisions of each sign
    (measure.decision_flip); else it fails. Returns decision_flip's dict."""
    s = np.asarray(skews, dtype=float)
    if s.size == 0 or not np.all(np.isfinite(s)):
        raise measure.MeasureError("turn: no skews, or one not finite")
    lo, hi = centre - half_window, centre + half_window
    if s.min() > lo + PLACE_TOL or s.max() < hi - PLACE_TOL:
        raise measure.MeasureError(f"the sweep spans {s.min() * 1e12:+.2f} to {s.max() * 1e12:+.2f}"
                                   f" ps, not the window {lo * 1e12:+.2f} to {hi * 1e12:+.2f} ps")
    try:
        return measure.decision_flip(s, decisions, min_side=min_side)
    except measure.MeasureError as exc:
        raise measure.MeasureError(f"the sweep shows no clean turn inside the window: {exc}") \
            from exc


def combine(up, down, step=SWEEP_STEP):
    """offset and hysteresis from the up sweep's turn (met in state 1) and the down sweep's
    (state 0), s. Fails when the turns cross by more than one sweep step."""
    hyst = up - down
    if hyst < -step:
        raise measure.MeasureError(f"the detector turns at {up * 1e12:+.2f} ps going late and at "
                                   f"{down * 1e12:+.2f} ps going early: the turns cross")
    return {"offset": (up + down) / 2, "hyst": hyst, "turn_up": up, "turn_down": down}


def analyse(path, vdd, plan, clock_td, centre, n_extra=0):
    """Figures of one finished sweep from its wrdata file (PROBES and n_extra more columns,
    x0 ..), the clock moved to clock_td, the window centred at `centre`."""
    data = measure.read_wrdata(path, COLUMNS + [f"x{i}" for i in range(n_extra)])
    c = cycles(data, vdd, plan, min(clock_td, plan.leaf_t[0] - LEAD) - QUIET)
    idx = plan.sweeps()
    flips = {name: turn(c["skews"][i], c["decisions"][i], plan.half, centre)
             for name, i in idx.items()}
    out = combine(flips["up"]["flip"], flips["down"]["flip"], plan.step)
    out.update(flips=flips, skews=c["skews"], decisions=c["decisions"])
    for key in ("rise_rx", "rise_leaf", "fall_rx", "fall_leaf"):
        out[key] = float(np.mean(c[key]))
    return out, data


_SEED = re.compile(r"(?im)^\.option\s+.*\bseed\s*=\s*(\d+)")
_MM = re.compile(r"(?im)^\.param\s+mc_mm_switch\s*=\s*([0-9.]+)\s*$")


def header_mismatch(text):
    """(seed or None, mismatch switch 0/1) that a corner's header sets; fails on a switch set
    twice or to another value."""
    seeds = _SEED.findall(text)
    sw = _MM.findall(text)
    if len(seeds) > 1 or len(sw) > 1:
        raise spicerun.BenchError("the header sets the seed or MC_MM_SWITCH more than once")
    mm = float(sw[0]) if sw else 0.0
    if mm not in (0.0, 1.0):
        raise spicerun.BenchError(f"the header sets MC_MM_SWITCH={sw[0]}")
    return (int(seeds[0]) if seeds else None), int(mm)


def check_mismatch(header_text, seed_env, delvto):
    """The run's mismatch as the row needs it: with SIGNOFF_SEED set, the header carries that
    seed and MC_MM_SWITCH=1, and each pair of MM_PAIRS reads two delvto; without (unset or empty,
    as signoff sets it for --samples 0), the switch is off (signoff's nominal header still sets a
    seed, which draws nothing with the switch off) and each pair reads one. `delvto`: {device: V}.
    Returns (seed or None, 0/1, [pair differences])."""
    seed, mm = header_mismatch(header_text)
    if seed_env is not None and not str(seed_env).strip():
        seed_env = None
    diffs = []
    for a, b in MM_PAIRS:
        if a not in delvto or b not in delvto:
            raise measure.MeasureError(f"delvto of {a} or {b} missing from the log")
        diffs.append(delvto[b] - delvto[a])
    if seed_env is None:
        if mm:
            raise spicerun.BenchError("no SIGNOFF_SEED, yet the header draws mismatch")
        if any(abs(d) > MM_EQUAL for d in diffs):
            raise spicerun.BenchError("nominal run, yet equal devices differ: mismatch is on")
        return None, 0, diffs
    if seed != int(seed_env) or not mm:
        raise spicerun.BenchError(f"SIGNOFF_SEED {seed_env}, the header: seed {seed}, "
                                  f"MC_MM_SWITCH {mm}: the sample draws no mismatch of its own")
    if any(abs(d) <= MM_EQUAL for d in diffs):
        raise spicerun.BenchError("mismatch is on, yet nominally equal devices read the same "
                                  "delvto: the draws did not reach the devices")
    return seed, 1, diffs


def parse_delvto(log):
    """{device: delvto} from ngspice's `print @dev[delvto]` lines."""
    out = {}
    for m in re.finditer(r"(?m)^@(\S+)\[delvto\]\s*=\s*(\S+)", log):
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError as exc:
            raise measure.MeasureError(f"delvto of {m.group(1)}: not a number") from exc
    return out


def placement(log, plan):
    """The placing transient's first edges {rx, leaf, ref, fb}, the window's centre and the
    clock's delay as the log prints them, each checked against the plan's arithmetic (the control
    block computes them; a wrong one, a centre beyond MAX_CENTRE, or a sweep that never finished
    fails). Returns (place, centre, clock_td), s."""
    figs = measure.parse_figures(log, [f"place_{k}" for k in PLACE] + ["centre", "clock_td",
                                                                       "t_stop", "sweep_done"])
    place = {k: figs[f"place_{k}"] for k in PLACE}
    centre = plan.centre(place)
    if abs(centre) > MAX_CENTRE or abs(figs["centre"] - centre) > 1e-15:
        raise measure.MeasureError(f"the window's centre reads {figs['centre'] * 1e12:+.2f} ps, "
                                   f"the placing edges give {centre * 1e12:+.2f} ps (at most "
                                   f"{MAX_CENTRE * 1e12:g} ps either way)")
    td = plan.clock_td(place)
    if (abs(figs["clock_td"] - td) > 1e-15
            or abs(figs["t_stop"] - plan.t_end(td, place["ref"])) > 1e-15):
        raise measure.MeasureError(f"the control block moved the clock to {figs['clock_td']:.6e} s "
                                   f"and ends at {figs['t_stop']:.6e} s; the plan gives {td:.6e} s")
    return place, centre, td


def run_sweep(title, kind, plan, leaf_in_edge, cells, extra_probes=()):
    """Run one sweep deck; returns (analyse figures, raw data, log, cpu s, mosfets)."""
    e = spicerun.env()
    vdd = spicerun.header_vdd(e["SIGNOFF_HEADER"])
    text = deck(title, kind, plan, vdd, leaf_in_edge, cells, extra_probes)
    with open(e["SIGNOFF_NETLIST"]) as fh:
        mosfets = delta.mosfet_count(text, fh.read())
    log, cpu = spicerun.run(text, title)
    place, centre, td = placement(log, plan)
    res, data = analyse(os.path.join(e["SIGNOFF_DIR"], f"{title}.dat"), vdd, plan,
                        td, centre, len(extra_probes))
    res["centre"] = centre
    res["feeder_diff"] = plan.pd_centre - centre
    return res, data, log, cpu, mosfets


def corner_edge(corner, process=None):
    """The leaf buffer's input edge (LEAF_IN_EDGE) for a corner: its own, or for a crossing (a
    corner of another name, or a sign-off corner moved by --at) its process's. The leaf buffer's
    output edge is set by its own output stage and load, so the input edge reaches the offset only
    through leaf3's slew, which the bench prints (slew_diff_ps); fails for a process not listed."""
    if corner in LEAF_IN_EDGE:
        return LEAF_IN_EDGE[corner]
    if process in LEAF_IN_EDGE:
        return LEAF_IN_EDGE[process]
    raise spicerun.BenchError(f"no leaf input edge for corner {corner} (process {process})")


def own_cpu():
    r = resource.getrusage(resource.RUSAGE_SELF)
    return r.ru_utime + r.ru_stime


def bench():
    e = spicerun.env()
    with open(e["SIGNOFF_NETLIST"]) as fh:
        cells = read_cells(fh.read(), open(os.path.join(spicerun.ROOT,
                                                        "spice/dll_core.spice")).read())
    plan = Plan()
    res, _, log, cpu, mosfets = run_sweep("detector", "bench", plan,
                                          corner_edge(e["SIGNOFF_CORNER"],
                                                      os.environ.get("SIGNOFF_PROCESS")), cells)
    with open(e["SIGNOFF_HEADER"]) as fh:
        seed, mm, diffs = check_mismatch(fh.read(), os.environ.get("SIGNOFF_SEED"),
                                         parse_delvto(log))
    ps = 1e12
    lo, hi = res["centre"] - plan.half, res["centre"] + plan.half
    edge = corner_edge(e["SIGNOFF_CORNER"], os.environ.get("SIGNOFF_PROCESS"))
    print(f"# detector bench, {e['SIGNOFF_CORNER']} ({os.environ.get('SIGNOFF_PROCESS', '?')}, "
          f"{os.environ.get('SIGNOFF_TEMP', '?')} C, {e['vdd']:g} V), {FREQ / 1e6:g} MHz, "
          f"schematic: pd, both feeders, rx, the leaf buffer from an ideal ramp of "
          f"{edge[0] * ps:.1f} / {edge[1] * ps:.1f} ps (20-80 % rise / fall); {mosfets} MOSFETs; "
          f"sweep {lo * ps:+.2f} .. {hi * ps:+.2f} ps and back at {plan.step * ps:g} ps a cycle")
    print(f"# mismatch: delvto differences of the equal pairs {diffs[0] * 1e3:+.2f} mV (pd "
          f"XN3a/XN4a), {diffs[1] * 1e3:+.2f} mV (feeders' input NMOS XN1)")
    for name in ("up", "down"):
        f = res["flips"][name]
        print(f"# {name} sweep: last 1 at {f['last1'] * ps:+.2f} ps, first 0 at "
              f"{f['first0'] * ps:+.2f} ps, decision changes {f['changes']}")
    print(f"# window centred at {res['centre'] * ps:+.2f} ps: the feeders' difference "
          f"(fb_pd - leaf3) - (ref_pd - rx_out) on the placing transient's first edges "
          f"{res['feeder_diff'] * ps:+.2f} ps")
    print(f"offset_ps = {res['offset'] * ps:.3f}")
    print(f"feeder_diff_ps = {res['feeder_diff'] * ps:.3f}")
    print(f"pd_share_ps = {(res['offset'] + res['feeder_diff']) * ps:.3f}")
    print(f"turn_up_ps = {res['turn_up'] * ps:.3f}")
    print(f"turn_down_ps = {res['turn_down'] * ps:.3f}")
    print(f"hyst_ps = {res['hyst'] * ps:.3f}")
    print(f"seed = {seed if seed is not None else 0}")
    print(f"mismatch = {mm}")
    print(f"rise_rx_ps = {res['rise_rx'] * ps:.2f}")
    print(f"rise_leaf_ps = {res['rise_leaf'] * ps:.2f}")
    print(f"slew_diff_ps = {(res['rise_leaf'] - res['rise_rx']) * ps:.2f}")
    print(f"fall_rx_ps = {res['fall_rx'] * ps:.2f}")
    print(f"fall_leaf_ps = {res['fall_leaf'] * ps:.2f}")
    print(f"cycles = {plan.n_edges}")
    print(f"mosfets = {mosfets}")
    print(f"cpu_ngspice_s = {cpu:.2f}")
    print(f"cpu_s = {cpu + own_cpu():.2f}")
    return 0


# the checked case: both circuits, nominal, a fine sweep
CHECK_STEP = 0.25e-12
CHECK_HALF_WINDOW = 2.0e-12


def check():
    e = spicerun.env()
    if os.environ.get("SIGNOFF_SEED"):
        raise spicerun.BenchError("the checked case is nominal: run it without mismatch samples")
    with open(e["SIGNOFF_NETLIST"]) as fh:
        cells = read_cells(fh.read(), open(os.path.join(spicerun.ROOT,
                                                        "spice/dll_core.spice")).read())
    plan = Plan(FREQ, CHECK_HALF_WINDOW, CHECK_STEP, WARM, pd_centre=0.0)
    edge = corner_edge(e["SIGNOFF_CORNER"])
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as ex:
        fb = ex.submit(run_sweep, "check_bench", "bench", plan, edge, cells)
        ff = ex.submit(run_sweep, "check_full", "full", plan, edge, cells, ["xsp.er"])
        rb, rf = fb.result(), ff.result()
    vdd = spicerun.header_vdd(e["SIGNOFF_HEADER"])
    t = rf[1]["time"]
    er = rf[1]["x0"]
    r = measure.crossings(t, er, vdd / 2, "rise")
    f = measure.crossings(t, er, vdd / 2, "fall")
    r, f = r[r > T_FIRST - plan.period / 2], f[f > T_FIRST - plan.period / 2]
    er_rise = edge_times(t, er, vdd, r[plan.first_used:plan.last_used + 1], plan.period / 4)
    er_fall = edge_times(t, er, vdd, f[plan.first_used:plan.last_used + 1], plan.period / 4,
                         "fall")
    ps = 1e12
    print(f"# detector checked case, {e['SIGNOFF_CORNER']}, nominal, sweep +-{plan.half * ps:g} "
          f"ps about the feeders' centre and back at {plan.step * ps:g} ps a cycle")
    for name, (res, _, _, cpu, mos) in (("bench", rb), ("full", rf)):
        print(f"# {name} circuit: {mos} MOSFETs, {cpu:.1f} CPU s")
        print(f"{name}_offset_ps = {res['offset'] * ps:.3f}")
        print(f"{name}_turn_up_ps = {res['turn_up'] * ps:.3f}")
        print(f"{name}_turn_down_ps = {res['turn_down'] * ps:.3f}")
        print(f"{name}_hyst_ps = {res['hyst'] * ps:.3f}")
        print(f"{name}_rise_rx_ps = {res['rise_rx'] * ps:.2f}")
        print(f"{name}_rise_leaf_ps = {res['rise_leaf'] * ps:.2f}")
        print(f"{name}_fall_rx_ps = {res['fall_rx'] * ps:.2f}")
        print(f"{name}_fall_leaf_ps = {res['fall_leaf'] * ps:.2f}")
        print(f"{name}_cpu_s = {cpu:.2f}")
    print(f"er_rise_ps = {np.mean(er_rise) * ps:.2f}")
    print(f"er_fall_ps = {np.mean(er_fall) * ps:.2f}")
    print(f"offset_diff_ps = {(rb[0]['offset'] - rf[0]['offset']) * ps:.3f}")
    print(f"cpu_s = {rb[3] + rf[3] + own_cpu():.2f}")
    return 0


CONFIG = """# written by `python3 benches/detector.py config`: the sign-off configuration (which holds the
# detector's mismatch bench, row detector_offset) with its checked case (nominal, both circuits)
include = "signoff/deskew.toml"
[[bench]]
name = "detector_check"
command = "python3 benches/detector.py check"
cell = ["rx", "coarse_line", "spine", "feed", "pd", "div8"]
minutes = 30
"""


def main(args):
    if args == ["config"]:
        print(CONFIG, end="")
        return 0
    if args == ["check"]:
        return check()
    if args:
        raise ValueError("usage: detector.py [config | check]")
    return bench()


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spicerun.BenchError, measure.MeasureError, netlist.NetlistError, ValueError,
            OSError) as exc:
        print(f"detector bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
