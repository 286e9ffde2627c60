#!/usr/bin/env python3
"""The detector's nominal offset delta and its hysteresis: pd with both feeders, from a sweep of
the skew early to late and one late to early, a quarter ps a cycle (design document, Model).

The circuit, all transistors as in dll_path (spice/dll_core.spice):
  reference  the clock through 50 ohm with 60 ps edges into the receiver, as the line bench drives
             it; rx_out carries the receiver's own replica load and the inputs that it drives in
             dll_path: coarse line cell 0 (with cell 1 on its tap), the divider and the reference
             feeder. rx_out -> feed -> pd.ref.
  far leaf   the spine with its four 100 fF core loads and the dummy feeder inputs, its input driven
             by a source with a fine-line-like edge (60 ps ramp, 36 ps 20-80 %; the fine line's
             output gives 23 ps 20-80 % at tt, the settling bench's timing deck: the source's
             edge moves the spine's delay, not the far leaf's edge, below). leaf3 -> feed
             -> pd.fb.
The far leaf's edge is made by the spine's leaf buffer from its branch wire, three buffer stages
after the spine's input, so the source's edge moves the spine's delay, which the bench reads in
each cycle's skew, and not the far leaf's edge. A second receiver through 50 ohm in the source's
place (a one-off development run, `signoff sim` at tt, 800 MHz, schematic, on the tree of commit
4366931 with this module) read the same decisions at the same skews within 0.02 ps, the flip at
0.50 against 0.49 ps and leaf3's 20-80 % rise time at 87.5 against 87.4 ps, with 44 MOSFETs more.
pd's output drives nothing here: the retimer's input sits after pd's output latch and does not
reach the decision nodes.

The sweeps. The detector holds a memory of its last decision: pd's input load follows its state
(the feeders' difference below differs by 0.44 ps after a 1 and after a 0), so the skew where the
decision turns depends on the side it comes from. A 1 ps sweep one way at tt, 800 MHz
(development runs, schematic, on commit 7b03795) read the turn between -0.02 and +0.99 ps going
early to late and between -1.02 and -0.02 ps going late to early: a skew of -0.02 ps read early
after early decisions and late after late ones. So the bench sweeps both ways, each in its own
transient after one placing transient (one ngspice process, one set-up): in the up sweep the
spine's source runs at T + SWEEP_STEP against the clock's T, so the far leaf moves SWEEP_STEP later
against rx_out each cycle, from HALF_WINDOW early to HALF_WINDOW late; in the down sweep at
T - SWEEP_STEP from HALF_WINDOW late to HALF_WINDOW early; WARM cycles before each window are not
used. The spine's delay moves with the corner (317 ps at ff to 606 ps at ss in the spine's
header), so the sweeps are placed by a short first transient: with both sources in phase it
reads rx_out's and leaf3's edges after the clock's edge PLACE_EDGE, and the control block moves
the spine's source (alter) so that each sweep's first used cycle lands at its window's end. A
sweep fails if its skews do not span the window to within PLACE_TOL or do not step by SWEEP_STEP
(within half a step).
Per used cycle k:
  skew      leaf3's rising edge - rx_out's rising edge of the same cycle, 50 % to 50 % (the
            loop's skew: positive, the leaf late)
  decision  pd_out when the next reference edge reaches pd (ref_pd rising): the state pd took on
            edge k, held until the next decision changes it (clock-to-out at least 108 ps, pd's
            header); 1 = the leaf early. A level within RESOLVED of neither rail fails.
Each sweep's turn is taken between its last 1 and first 0 (measure.decision_flip: at most two
decision changes beyond the turn, within 3 ps; the turn at least 3 cycles inside the window):
flip_up, met with the detector in state 1, and flip_down, in state 0. The detector reads the leaf
early (1) while the skew stays below flip_up after a 1, and below flip_down after a 0; between the
two it keeps its last decision. In the model's sign (model/loop.py):
  delta = -(flip_up + flip_down) / 2     the centre of the two turns
  hyst  = flip_up - flip_down            the hysteresis, at least 0
so that with e = D - N*T + delta the decision is [e < +hyst/2] after a 1 and [e < -hyst/2] after
a 0. A hysteresis below -SWEEP_STEP (the turns crossed by more than the sweep's resolution) fails.
Largest step T/200, trap, one thread; the circuit settles from zero (uic) with both sources low
for START.
The bench also prints, for the record, the feeders' difference ((fb_pd - leaf3) - (ref_pd -
rx_out); mean over both sweeps' used cycles after a decision 1 and after a 0, as pd's input load
follows its state) and the 20-80 % rise times of rx_out and leaf3 (design review R1: the two feeders'
input edges must match).

Run under signoff (spicerun.env): `python3 benches/delta.py 800` at 800 MHz (600 for 600 MHz).
"""
import os
import sys

import numpy as np

import linebench as lb
import measure
import netlist
import spicerun

START = 1.5e-9        # both sources low while the circuit settles from zero (the probed nodes
                      # last crossed mid-supply 0.16 ns in: development runs, `signoff sim`
                      # at ss and ff, 800 MHz, schematic, on the tree of commit 4366931 with
                      # this module and a settling time of 3 ns)
QUIET = 1e-9          # ... and no probed node may cross mid-supply in the last QUIET of it
RISE = lb.RISE        # both sources' ramps (0-100 %)
PLACE_EDGE = 1        # the placing transient reads the paths' delays after this clock edge
HALF_WINDOW = 4e-12   # each sweep: from -HALF_WINDOW to +HALF_WINDOW and back ...
SWEEP_STEP = 0.25e-12 # ... at this much a cycle (each turn to +-0.125 ps)
WARM = 2              # cycles of the spine's source before the window, not used
PLACE_TOL = 1e-12     # the window's ends must land this close to +-HALF_WINDOW
RESOLVED = 0.1        # pd_out must lie within this share of vdd of a rail when it is read
STEP_FRAC = 200       # largest time step T/200
PROBES = ["rx_out", "leaf3", "ref_pd", "fb_pd", "pd_out", "leaf0", "leaf1", "leaf2"]
COLUMNS = ["rx", "leaf", "ref", "fb", "out", "l0", "l1", "l2"]   # their names in the wrdata file
OTHER_LEAVES = ("l0", "l1", "l2")    # the spine's other three leaves, for the leaf-to-leaf skew


class Plan:
    """Times of one sweep at clock frequency `freq` (s), `direction` +1 (up: early to late) or -1
    (down: late to early).

    Clock edge k (50 % at the source) at START + k*T, k = 0 .. n_ref - 1. The spine's source
    pulse j at fb0 + j*(T + direction*SWEEP_STEP), j = 0 ..; pulse j meets clock edge j + 1, and
    the used cycles are j = WARM .. WARM + n_sweep - 1 (the last clock edge only reads the last
    decision). fb0 = START + T + skew0 - (leaf - rx), leaf and rx the placing transient's edges
    after clock edge PLACE_EDGE (the spine path's and the receiver's delays have the same origin
    there), so pulse j lands at skew skew0 + j*direction*SWEEP_STEP.
    """

    def __init__(self, freq, direction=1):
        if not 100e6 <= freq <= 2e9:
            raise ValueError(f"clock frequency {freq:g} Hz out of range")
        if direction not in (1, -1):
            raise ValueError(f"sweep direction {direction!r} is not +1 or -1")
        self.freq = freq
        self.direction = direction
        self.period = 1.0 / freq
        self.step = self.period / STEP_FRAC
        self.move = direction * SWEEP_STEP                  # the leaf's move a cycle
        self.n_sweep = int(round(2 * HALF_WINDOW / SWEEP_STEP)) + 1
        self.n_ref = 1 + WARM + self.n_sweep + 1
        self.skew0 = -direction * HALF_WINDOW - WARM * self.move
        self.fb_period = self.period + self.move
        self.width = self.period / 2 - RISE           # high time at full level
        self.t_place_from = START + PLACE_EDGE * self.period
        self.t_place = self.t_place_from + self.period
        self.t_end = START + self.n_ref * self.period
        self.fb0_base = START + self.period + self.skew0

    def fb_td(self, place_rx, place_leaf):
        """The spine's source's PULSE delay (start of its first ramp) for the sweep, from the
        placing transient's edges (the control block computes the same)."""
        return self.fb0_base - RISE / 2 - (place_leaf - place_rx)

    def expected_skews(self):
        """The skews the sweep is planned to show at its used cycles (s)."""
        return -self.direction * HALF_WINDOW + self.move * np.arange(self.n_sweep)


SWEEPS = (("up", 1), ("down", -1))   # each sweep's name (its wrdata file <title>_<name>.dat)


def sweep_deck(title, freq, header=None):
    """Deck text of both sweeps at `freq` and their Plans ({name: Plan}, SWEEPS). `header`: a
    header file in place of the corner's (spicerun.preamble). Writes wrdata files
    `<title>_<name>.dat` with PROBES."""
    e = spicerun.env()
    vdd = spicerun.header_vdd(header or e["SIGNOFF_HEADER"])
    plans = {name: Plan(freq, d) for name, d in SWEEPS}
    p = plans["up"]
    pulse = f"{RISE:.4e} {RISE:.4e} {p.width:.6e}"
    lines = [spicerun.preamble(f"detector offset sweep {title}: pd and both feeders, "
                               f"{freq / 1e6:g} MHz", [], header)]
    lines.append(".option method=trap klu bypass=1")
    lines.append("Vdd vpwr 0 {vdd}\nVss vss 0 0")
    lines.append("* reference: the clock through 50 ohm, 60 ps edges, into the receiver; rx_out carries\n"
                 "* its replica load and what it drives in dll_path: coarse line cell 0 (cell 1 on its\n"
                 "* tap), the divider's input and the reference feeder")
    lines.append(f"Vclk src 0 PULSE(0 {{vdd}} {START - RISE / 2:.6e} {pulse} {p.period:.6e})")
    lines.append("Rsrc src pad 50")
    lines.append("Xrx pad rx_out vpwr vss rx")
    lines.append("Xc0 rx_out tap0 vpwr vss cl_pair\nXw0 tap0 c1 wire_tap\nXc1 c1 tap1 vpwr vss cl_pair")
    lines.append("Xdiv rx_out clk_log vpwr vss div8")
    lines.append("Xfref rx_out ref_pd vpwr vss feed")
    lines.append("* far leaf: the spine with its four 100 fF core loads (dll_path's MIMs), its input\n"
                 "* driven with the fine line's output edge; in phase with the clock for the placing\n"
                 "* transient, then moved and run at T +- SWEEP_STEP for each sweep (control block)")
    lines.append(f"Vfb fine_out 0 PULSE(0 {{vdd}} {START - RISE / 2:.6e} {pulse} {p.period:.6e})")
    lines.append("Xsp fine_out leaf0 leaf1 leaf2 leaf3 vpwr vss spine")
    for i in range(4):
        lines.append(f"Xcl{i} leaf{i} vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07")
    lines.append("Xffb leaf3 fb_pd vpwr vss feed")
    lines.append("Xpd ref_pd fb_pd pd_out vpwr vss pd")
    vh = vdd / 2
    probes = " ".join(f"v({n})" for n in PROBES)
    lines += [".control", "set num_threads=1", "option noinit", f"save {probes}",
              "* placing transient: both sources in phase; the two paths' edges after one clock edge",
              f"tran {p.step:.4e} {p.t_place:.6e} 0 {p.step:.4e} uic",
              f"meas tran place_rx when v(rx_out)={vh:.4f} rise=1 from={p.t_place_from:.6e}",
              f"meas tran place_leaf when v(leaf3)={vh:.4f} rise=1 from={p.t_place_from:.6e}",
              "print place_rx place_leaf",
              "* both sweeps' placing, kept in variables: the measured vectors belong to the",
              "* placing transient's plot, which the next transient replaces"]
    for name, _ in SWEEPS:
        q = plans[name]
        lines += [f"let fb_td_{name} = {q.fb0_base - RISE / 2:.6e} - (place_leaf - place_rx)",
                  f"print fb_td_{name}", f"set fbtd_{name} = $&fb_td_{name}"]
    for name, _ in SWEEPS:
        q = plans[name]
        lines += [f"* the {name} sweep",
                  f"alter @vfb[pulse] = [ 0 {vdd:g} $fbtd_{name} {pulse} {q.fb_period:.6e} ]",
                  f"tran {q.step:.4e} {q.t_end:.6e} 0 {q.step:.4e} uic",
                  f"wrdata {title}_{name}.dat {probes}"]
    lines += ["rusage all", "echo sweep_done = 1", ".endc", ".end", ""]
    return "\n".join(lines), plans


def rise_times(t, v, vdd, edges, longest):
    """20-80 % rise time of each rising edge of v whose 50 % crossing is in `edges`; an edge
    without both crossings within `longest` of it fails."""
    lo = measure.crossings(t, v, 0.2 * vdd, "rise")
    hi = measure.crossings(t, v, 0.8 * vdd, "rise")
    out = []
    for x in edges:
        a, b = lo[(lo <= x) & (lo > x - longest)], hi[(hi >= x) & (hi < x + longest)]
        if a.size == 0 or b.size == 0:
            raise measure.MeasureError(f"rise_times: the edge at {x:.4e} s has no 20 % or 80 % "
                                       "crossing near it")
        out.append(b[0] - a[-1])
    return np.array(out)


def sweep_cycles(data, vdd, p):
    """Per used cycle of the sweep (Plan p) from its wrdata columns: skews (s), decisions (0/1),
    the feeders' difference (s), and the rise times of rx_out and leaf3 (s)."""
    t = data["time"]
    T = p.period
    e = {c: lb.rising_from(t, data[c], vdd, n, START, QUIET) for c, n in zip(COLUMNS, PROBES)
         if c != "out"}
    rx, leaf, ref, fb = e["rx"], e["leaf"], e["ref"], e["fb"]
    if rx.size != p.n_ref or ref.size != p.n_ref:
        raise measure.MeasureError(f"rx_out / ref_pd have {rx.size} / {ref.size} rising edges, the "
                                   f"clock launched {p.n_ref}")
    need = WARM + p.n_sweep
    if leaf.size < need or fb.size < need:
        raise measure.MeasureError(f"leaf3 / fb_pd have {leaf.size} / {fb.size} rising edges, the "
                                   f"sweep needs {need}")
    d_ref = ref - rx
    d_fb = fb[:need] - leaf[:need]
    if np.any(d_ref <= 0) or np.any(d_ref >= T) or np.any(d_fb <= 0) or np.any(d_fb >= T):
        raise measure.MeasureError("a feeder's output edge does not follow its input edge within a "
                                   "period (lost or extra edge)")
    j = np.arange(WARM, need)
    k = j + 1
    skews = leaf[j] - rx[k]
    if np.any(np.abs(skews) >= T / 4):
        raise measure.MeasureError("a far-leaf edge lies a quarter period or more from its reference "
                                   "edge (lost or extra edge, or the sweep misplaced)")
    rate = np.diff(skews)
    if np.any(np.abs(rate - p.move) > SWEEP_STEP / 2):
        raise measure.MeasureError(f"the far leaf moves by {rate.min() * 1e12:.2f} to "
                                   f"{rate.max() * 1e12:.2f} ps a cycle, not {p.move * 1e12:g}")
    want = p.expected_skews()
    if abs(skews[0] - want[0]) > PLACE_TOL or abs(skews[-1] - want[-1]) > PLACE_TOL:
        raise measure.MeasureError(f"the sweep spans {skews[0] * 1e12:.1f} to {skews[-1] * 1e12:.1f} "
                                   f"ps, planned {want[0] * 1e12:.0f} to {want[-1] * 1e12:.0f}: "
                                   "the placing transient missed")
    level = np.interp(ref[k + 1], t, data["out"])
    high, low = level > (1 - RESOLVED) * vdd, level < RESOLVED * vdd
    if not np.all(high | low):
        bad = int(np.nonzero(~(high | low))[0][0])
        raise measure.MeasureError(f"pd_out reads {level[bad]:.2f} V at skew "
                                   f"{skews[bad] * 1e12:.1f} ps: not resolved by the next edge")
    return {"skews": skews, "decisions": high.astype(int),
            "feeder": d_fb[j] - d_ref[k], "leaf_spread": leaf_spread(e, leaf[j], T),
            "rise_rx": rise_times(t, data["rx"], vdd, rx[k], T / 4),
            "rise_leaf": rise_times(t, data["leaf"], vdd, leaf[j], T / 4)}


def leaf_spread(edges, far, T):
    """Per far-leaf edge in `far`, the spread (latest less earliest) of the four leaves' rising
    edges: leaf3's and, of each other leaf (edges[OTHER_LEAVES]), its edge nearest it, which must
    lie within T/4 (else an edge is lost)."""
    rows = [far]
    for c in OTHER_LEAVES:
        x = edges[c]
        if x.size == 0:
            raise measure.MeasureError(f"leaf {c}: no rising edge")
        near = x[np.argmin(np.abs(x[None, :] - far[:, None]), axis=1)]
        if np.any(np.abs(near - far) >= T / 4):
            raise measure.MeasureError(f"leaf {c}: an edge lies a quarter period or more from "
                                       "the far leaf's")
        rows.append(near)
    m = np.vstack(rows)
    return m.max(axis=0) - m.min(axis=0)


def analyse(path, vdd, p):
    """Figures of one finished sweep (Plan p) from its wrdata file: its turn and the record."""
    data = measure.read_wrdata(path, COLUMNS)
    c = sweep_cycles(data, vdd, p)
    flip = measure.decision_flip(c["skews"], c["decisions"])
    dec = np.asarray(c["decisions"])
    return {"flip_skew_ps": flip["flip"] * 1e12,
            "decisions": [int(x) for x in dec],
            "skews": [float(x) * 1e12 for x in c["skews"]],
            "changes": flip["changes"],
            "strays": [(s * 1e12, d) for s, d in flip["strays"]],
            # pd's state before each cycle from the second on, and that cycle's feeders' difference
            "state": dec[:-1].copy(), "feeder": np.asarray(c["feeder"])[1:] * 1e12,
            "rise_rx_ps": float(np.mean(c["rise_rx"])) * 1e12,
            "rise_leaf_ps": float(np.mean(c["rise_leaf"])) * 1e12,
            "leaf_spread_ps": float(np.max(c["leaf_spread"])) * 1e12}


def combine(up, down):
    """delta and the hysteresis from the two sweeps' figures (analyse: the up sweep's turn is
    met in state 1, the down sweep's in state 0; module docstring). Fails when the turns cross
    by more than one sweep step. The record: the feeders' difference after a 1 and after a 0 over
    both sweeps, the mean rise times."""
    f_up, f_dn = up["flip_skew_ps"], down["flip_skew_ps"]
    hyst = f_up - f_dn
    if hyst < -SWEEP_STEP * 1e12:
        raise measure.MeasureError(f"the detector turns at {f_up:+.3f} ps going late and at "
                                   f"{f_dn:+.3f} ps going early: the turns cross")
    state = np.concatenate([up["state"], down["state"]])
    feeder = np.concatenate([up["feeder"], down["feeder"]])

    def after(d):
        v = feeder[state == d]
        return float(v.mean()) if v.size else float("nan")
    return {"delta_ps": -(f_up + f_dn) / 2, "hyst_ps": hyst, "flip_up_ps": f_up,
            "flip_down_ps": f_dn, "flip_skew_ps": (f_up + f_dn) / 2,
            "feeder_after1_ps": after(1), "feeder_after0_ps": after(0),
            "rise_rx_ps": (up["rise_rx_ps"] + down["rise_rx_ps"]) / 2,
            "rise_leaf_ps": (up["rise_leaf_ps"] + down["rise_leaf_ps"]) / 2,
            "leaf_skew_pp_ps": max(up["leaf_spread_ps"], down["leaf_spread_ps"])}


def mosfet_count(deck_text, library_text):
    """MOSFETs in a deck: its instances expanded through the subcircuits of `library_text` (the
    signoff run's cells: project blocks and the kit cells they use) down to kit transistors.
    An instance of a subcircuit that is neither there nor a kit device fails."""
    lib = netlist.subckts(library_text)
    memo = {}

    def count(lines, where):
        n = 0
        for _, line in lines:
            tok = line.split()
            kind = tok[0][0].upper()
            if kind == "M":
                n += 1
            if kind != "X":
                continue
            pos = [x for x in tok[1:] if "=" not in x]
            model = pos[-1] if pos else ""
            if netlist.KIT_FET.match(model):
                n += 1
            elif model in lib:
                if model not in memo:
                    memo[model] = count(lib[model], model)
                n += memo[model]
            elif not netlist.KIT_PASSIVE.match(model):
                raise netlist.NetlistError(f"{where}: {tok[0]} instantiates unknown {model!r}")
        return n

    top = []
    for num, line in netlist.logical_lines(deck_text):
        if line.lower().startswith(".control"):
            break
        top.append((num, line))
    return count(top, "deck")


def measure_delta(freq, title, header=None):
    """Run both sweeps at `freq` (Hz) as ngspice deck `title` in the signoff run's folder and
    measure them. Returns combine()'s figures ('delta_ps', 'hyst_ps', 'flip_up_ps',
    'flip_down_ps', 'flip_skew_ps' (the centre), 'feeder_after1_ps', 'feeder_after0_ps',
    'rise_rx_ps', 'rise_leaf_ps', 'leaf_skew_pp_ps' (the largest spread of the four leaves'
    edges over both sweeps' used cycles)), each sweep's figures under 'up' and 'down' (analyse), and
    'cpu_s', 'mosfets', 'place_ps' (the spine path's delay less the receiver's in the placing
    transient)."""
    e = spicerun.env()
    text, plans = sweep_deck(title, freq, header)
    mosfets = mosfet_count(text, open(e["SIGNOFF_NETLIST"]).read())
    log, cpu = spicerun.run(text, title)
    names = [name for name, _ in SWEEPS]
    figs = measure.parse_figures(log, ["place_rx", "place_leaf", "sweep_done"]
                                 + [f"fb_td_{n}" for n in names])
    vdd = spicerun.header_vdd(header or e["SIGNOFF_HEADER"])
    res = {}
    for name in names:
        q = plans[name]
        want = q.fb_td(figs["place_rx"], figs["place_leaf"])
        if abs(figs[f"fb_td_{name}"] - want) > 1e-14:
            raise measure.MeasureError(f"the control block placed the {name} sweep at "
                                       f"{figs[f'fb_td_{name}']:.6e} s, the plan gives {want:.6e} s")
        res[name] = analyse(os.path.join(e["SIGNOFF_DIR"], f"{title}_{name}.dat"), vdd, q)
    out = combine(res["up"], res["down"])
    out.update(res, cpu_s=cpu, mosfets=mosfets,
               place_ps=(figs["place_leaf"] - figs["place_rx"]) * 1e12)
    return out


def near_flip(r, span=4):
    """'skew:decision' of one sweep's cycles within `span` of its turn, for the log."""
    s = np.array(r["skews"])
    i = int(np.argmin(np.abs(s - r["flip_skew_ps"])))
    lo, hi = max(0, i - span), min(s.size, i + span + 1)
    return " ".join(f"{s[k]:+.2f}:{r['decisions'][k]}" for k in range(lo, hi))


def main(argv):
    if len(argv) != 1 or not argv[0].isdigit():
        raise ValueError("usage: delta.py MHZ (the clock frequency, e.g. 800)")
    mhz = int(argv[0])
    r = measure_delta(mhz * 1e6, f"delta{mhz}")
    corner = spicerun.env()["SIGNOFF_CORNER"]
    print(f"# detector offset at {corner}, {mhz} MHz: deck of {r['mosfets']} MOSFETs; spine path "
          f"{r['place_ps']:.1f} ps longer than the receiver's (placing transient)")
    for name, _ in SWEEPS:
        print(f"# {name} sweep, skew:decision near its turn (ps): {near_flip(r[name])}; decision "
              f"changes {r[name]['changes']}")
    print(f"# turns at {r['flip_up_ps']:+.3f} ps going late (state 1) and {r['flip_down_ps']:+.3f} "
          f"ps going early (state 0)")
    print(f"# feeders' difference {r['feeder_after1_ps']:+.2f} ps "
          f"after a 1, {r['feeder_after0_ps']:+.2f} ps after a 0; rise time 20-80 % rx_out "
          f"{r['rise_rx_ps']:.1f} ps, leaf3 {r['rise_leaf_ps']:.1f} ps")
    print(f"flip_skew_ps = {r['flip_skew_ps']:.3f}")
    print(f"delta_ps = {r['delta_ps']:.3f}")
    print(f"hyst_ps = {r['hyst_ps']:.3f}")
    print(f"slew_diff_ps = {r['rise_leaf_ps'] - r['rise_rx_ps']:.2f}")
    print(f"leaf_skew_pp_ps = {r['leaf_skew_pp_ps']:.3f}")
    print(f"mosfets = {r['mosfets']}")
    print(f"cpu_s = {r['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spicerun.BenchError, measure.MeasureError, netlist.NetlistError, ValueError,
            OSError) as exc:
        print(f"delta bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
