"""Bench `ripple` (rows ripple_jitter at tt and ripple_jitter_slow at ss, a stretch row):
deterministic jitter at the far leaf under 30 mV peak to peak of 20 MHz ripple on the core's
supply, codes frozen at the 600 MHz lock codes of the corner.

The circuit: dll_path (receiver, coarse line, tap tree, the fine line as extracted from its
layout, spine with its four 100 fF core loads, both feeders and the divider on rx_out, as in
dll_core) and code_reg holding the lock codes, all on one supply node, vpwr. The bench drives
code_reg's inputs as the logic does, through the kit buf_2 that dll_core puts on every line from
the logic, from static levels: the lock codes, upd low throughout (no update: the codes are
frozen) and rstn low until RESET_END periods after the first reference edge, so that code_reg
takes the codes and the fine plates are refreshed while the reference runs, then high. The
detector, the retimer and the logic bear on no edge of the path and are left out; the divider
stays, as a load on rx_out inside dll_path. code_reg's idle pairs and select cells and the tap
tree's idle part are tied off (benches/tieoff.py, dll_path_idle: only the lock code's pair
holds a select; its checked cases are given in the datasheet's section on the carry bench).

The reference: 600 MHz from an ideal pulse source through 50 ohm with 60 ps edges (as the line
bench), on a clean supply of its own: the source is not on vpwr.

The supply: the rail source Vrail (the corner's vdd, and from T_RIPPLE on a 20 MHz sine) through
R_RAIL into vpwr, with C_DEC from vpwr to vss:
  R_RAIL = 1 ohm   the rail's resistance from the package's supply pins through the bond wires
                   and the top-metal rail to the block (an estimate: the kit has no package);
                   the block's mean current drops a few mV across it (supply_mean_v)
  C_DEC  = 200 pF  the block's decoupling, kit MIM (cap_mim_m3_1), 111 plates of 30 x 30 um
                   (0.1 mm2, about the line and spine's own area), bottom plate on vss: with
                   R_RAIL a corner of 0.8 GHz (RC = 0.2 ns), so the 20 MHz ripple reaches the
                   block whole while the edges' current comes from the decoupling (the block
                   draws a few pC a period: tens of mV on a tenth of the capacitance)
The sine's amplitude is 15 mV times |1 + j w R C| (0.03 % more), so that the ripple at vpwr is
the row's 30 mV peak to peak; the bench measures it there (supply_ripple_pp_mv: twice the 20
MHz Fourier amplitude of v(vpwr) over the measured ripple period) and fails outside 27..33 mV.

The lock codes: benches/ripple_lock.txt, written by `python3 benches/ripple.py lock MODEL_DIR
LABEL` from a model bench run's lock_time case (coarse, fine, f_cal, n_periods; bench model
locks from reset at 600 MHz) and its line table (the coarse step at the lock code and the skew
that the table gives those codes). Bench model's own table takes six minutes a corner; the file
keeps the ripple bench to its ten. A stale file is caught in the run: the far leaf's mean skew to
the received reference (rx_out, the detector's reference) less n_periods periods must lie within
one coarse step of zero (lock), in the quiet window and the ripple window alike, else the bench
fails: a code a coarse step or more off, or a lock of another period count, does not pass.

The run, one transient, largest step T/200 (8.33 ps) throughout, trap, one thread, from zero
(uic) with the clock still and low for START (5 ns; no saved node may cross mid-supply in the
last QUIET, 1.5 ns, before the first edge):
  pad edges 0 .. K_QUIET - 1     the edge train settles
  K_QUIET .. + N_QUIET - 1       the quiet window, 20 cycles: ripple source at 0
                                 (dj_pp_quiet_ps, the residual that is not ripple); its last
                                 far-leaf edge lands before the ripple starts
  T_RIPPLE                       the sine starts at phase 0, T/2 after that far-leaf edge is due
                                 (the lock file's table delay); RC_SETTLE (1 ns, five RC) later
  the next 30 pad edges          the ripple window: one ripple period (50 ns, 30 cycles)
and the run ends T/2 after the last of their far-leaf edges is due.
Far-leaf and reference edges pair by index from the first (both start still).

Figures (ps unless named):
  dj_pp_ps           far-leaf rising edge (50 %) less its reference edge at the pad (the clean
                     reference as the core receives it), peak to peak over the ripple window
  dj_pp_quiet_ps     the same over the quiet window (N_QUIET cycles, ripple source at 0)
  dj_rx_pp_ps        the receiver's share: rx_out less the pad, peak to peak, ripple window
  skew_mean_ps       far leaf less rx_out less n_periods T, mean over the ripple window
  skew_mean_quiet_ps the same over the quiet window
  table_skew_ps      the skew the model's table gives the lock codes (the lock file)
  path_delay_ns      pad to far leaf, mean over the ripple window
  sens_dd_per_dv     the path's supply sensitivity (dD/D)/(dV/V): the slope of each edge's
                     delay on vpwr's mean over that edge's flight, times V/D (negative: the
                     delay grows as the supply falls)
  supply_ripple_pp_mv  the 20 MHz ripple reaching vpwr (above)
  supply_raw_pp_mv   v(vpwr) peak to peak over the ripple window, the block's own edges included
  supply_quiet_pp_mv v(vpwr) peak to peak over the quiet window (the block's own edges alone)
  supply_mean_v      v(vpwr)'s mean over the ripple window
  coarse, fine, f_cal, n_periods   the codes used
  cpu_s              ngspice's CPU seconds (spicerun.cpu_children)
Run: signoff sim signoff/deskew.toml ripple --corner tt (`make ripple-tt`).
`python3 benches/ripple.py reread RUN_DIR CORNER VDD` prints a finished run's figures again.
"""
import json
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import linebench as lb  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
import tieoff  # noqa: E402
from tieoff import written_cells  # noqa: E402

FREQ = 600e6
STEP_FRAC = 200
RIPPLE_FREQ = 20e6
RIPPLE_PP = 30e-3            # at vpwr (row ripple_jitter)
RIPPLE_TOL = 3e-3            # the bench fails if the ripple reaching vpwr is further off
R_RAIL = 1.0                 # ohm (module docstring)
DEC_W = DEC_L = 30.0         # um, one MIM plate
DEC_M = 111                  # plates: 199.8 pF at 2.0 fF/um2 (typical)
DEC_F_PER_UM2 = 2.0e-15
RC_SETTLE = 1e-9             # five R_RAIL * C_DEC
RESET_END = 2.0              # periods after the first reference edge: rstn low until then
K_QUIET = 6                  # pad edges before the quiet window: the edge train settles
N_QUIET = 20                 # cycles in the quiet window (30 took the run past its 10 CPU-minutes)
START = 5e-9                 # the first reference edge at START + T/4: one ns more than the line
                             # bench's, since at ss the far leaf's power-up pulse through the rail's
                             # RC ended 2.57 ns after t = 0 (development run)
QUIET = 1.5e-9
RUN = "ripple"
PROBES = ["pad", "rx_out", "leaf3", "vpwr"]
LOCK_FILE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "ripple_lock.txt")
LOCK_FIELDS = [("corner", str), ("coarse", int), ("fine", int), ("f_cal", int), ("n_periods", int),
               ("coarse_step_ps", float), ("table_skew_ps", float)]


def n_ripple():
    """Reference cycles in one ripple period (30)."""
    n = FREQ / RIPPLE_FREQ
    if abs(n - round(n)) > 1e-9:
        raise ValueError("the ripple period is not a whole number of reference periods")
    return int(round(n))


# ---- the lock codes ----


def read_lock(path=LOCK_FILE):
    """{corner: {field: value}} from the lock file (spicerun.read_written_rows); fails on a value
    out of range too."""
    out = spicerun.read_written_rows(path, "python3 benches/ripple.py lock", LOCK_FIELDS, "ripple")
    for corner, row in out.items():
        if not (0 <= row["coarse"] <= 63 and 0 <= row["fine"] <= 63 and row["n_periods"] >= 1
                and row["coarse_step_ps"] > 0):
            raise spicerun.BenchError(f"ripple: {path}, corner {corner}: a value out of range")
    return out


def lock_rows(model_dir):
    """Lock rows from a model bench run's folder (signoff's spec/model, with CORNER/lock_time/
    result.json and CORNER/table600.json): [(corner, row)], every corner the folder holds."""
    rows = []
    for corner in sorted(os.listdir(model_dir)):
        res = os.path.join(model_dir, corner, "lock_time", "result.json")
        tab = os.path.join(model_dir, corner, "table600.json")
        if not os.path.exists(res):
            continue
        try:
            with open(res) as fh:
                fig = json.load(fh)["figures"]
            with open(tab) as fh:
                doc = json.load(fh)
            vdd = float(fig["vdd"])
            table = [t for t in doc["tables"] if abs(float(t["vdd"]) - vdd) < 1e-6]
            if len(table) != 1 or abs(float(doc["freq_mhz"]) * 1e6 - FREQ) > 1:
                raise spicerun.BenchError(f"ripple lock: {tab} has no 600 MHz table at {vdd} V")
            c, f, n = int(fig["coarse"]), int(fig["fine"]), int(fig["n_periods"])
            cps, fps = table[0]["coarse_ps"], table[0]["fine_ps"]
            step = cps[c + 1] - cps[c] if c + 1 < len(cps) else cps[c] - cps[c - 1]
            skew = cps[c] + fps[f] - n * 1e12 / FREQ
        except (OSError, KeyError, ValueError, TypeError, IndexError) as exc:
            raise spicerun.BenchError(f"ripple lock: {corner}: {exc}") from exc
        rows.append((corner, {"coarse": c, "fine": f, "f_cal": int(fig["f_cal"]), "n_periods": n,
                              "coarse_step_ps": step, "table_skew_ps": skew}))
    if not rows:
        raise spicerun.BenchError(f"ripple lock: no CORNER/lock_time/result.json under {model_dir}")
    return rows


def lock_text(model_dir, label):
    """The lock file's text from a model bench run (lock_rows) named `label`."""
    out = [f"# written by `python3 benches/ripple.py lock MODEL_DIR LABEL` from bench model's lock_time "
           f"case and its 600 MHz line table, {label}: write it again that way, not by hand",
           "# " + " ".join(name for name, _ in LOCK_FIELDS)]
    for corner, r in lock_rows(model_dir):
        out.append(f"{corner} {r['coarse']} {r['fine']} {r['f_cal']} {r['n_periods']} "
                   f"{r['coarse_step_ps']:.1f} {r['table_skew_ps']:.1f}")
    return "\n".join(out) + "\n"


# ---- the deck ----


def plan(lock, freq=FREQ):
    """The run's times (s): first (the first reference edge, 50 %), t_ripple, t_end."""
    period = 1 / freq
    first = START + period / 4 + lb.RISE / 2
    d_lock = lock["n_periods"] * period + lock["table_skew_ps"] * 1e-12
    # the quiet window's last far-leaf edge is due at first + (K_QUIET + N_QUIET - 1) T + d_lock
    t_ripple = first + (K_QUIET + N_QUIET - 1) * period + d_lock + period / 2
    k_m = math.ceil((t_ripple + RC_SETTLE - first) / period)
    t_end = first + (k_m + n_ripple() - 1) * period + d_lock + period / 2
    return first, t_ripple, t_end


def ripple_amplitude():
    """The sine's amplitude at the rail source for RIPPLE_PP at vpwr (module docstring)."""
    c = DEC_M * DEC_W * DEC_L * DEC_F_PER_UM2
    return RIPPLE_PP / 2 * abs(1 + 2j * math.pi * RIPPLE_FREQ * R_RAIL * c)


def deck(lock, core_file, vdd, freq=FREQ):
    """The transient deck (module docstring); core_file: benches/tieoff.py's file for the lock
    code's pair."""
    period = 1 / freq
    first, t_ripple, t_end = plan(lock, freq)
    step = period / STEP_FRAC
    c, f = lock["coarse"], lock["fine"]
    cells = written_cells([c // 2])
    lines = [spicerun.preamble("ripple bench: 20 MHz on the core's supply, codes frozen at lock"),
             f".include {core_file}",
             ".option method=trap klu bypass=1",
             "* the rail: the corner's vdd, and from t_ripple a 20 MHz sine from phase 0, through the",
             "* rail's resistance; the block's decoupling, kit MIM, bottom plate on vss",
             f"Vrail vrail 0 SIN({{vdd}} {ripple_amplitude():.6e} {RIPPLE_FREQ:.6e} {t_ripple:.6e} 0 0)",
             f"Rrail vrail vpwr {R_RAIL}",
             f"Xdec vpwr vss sky130_fd_pr__cap_mim_m3_1 w={DEC_W} l={DEC_L} m={DEC_M}",
             "Vss vss 0 0",
             "* the reference: a clean source through 50 ohm",
             f"Vclk src 0 PULSE(0 {{vdd}} {START + period / 4:.6e} {lb.RISE:.3e} {lb.RISE:.3e} "
             f"{period / 2 - lb.RISE:.6e} {period:.6e})",
             "Rsrc src pad 50",
             "* the logic's outputs (static: codes frozen, no update) and its buffers (kit buf_2)"]
    lines += tieoff.frozen_code_lines(cells, c, f, vdd, first + RESET_END * period)
    probes = " ".join(f"v({p})" for p in PROBES)
    lines += [".control", "set num_threads=1", "option noinit", f"save {probes}",
              f"tran {step:.4e} {t_end:.6e} 0 {step:.4e} uic",
              f"wrdata {RUN}.dat {probes}",
              f"echo {RUN}_done = 1", ".endc", ".end", ""]
    return "\n".join(lines)


# ---- the measurement ----


def paired(ref, leaf):
    """Leaf edges paired with reference edges by index from the first: (ref, leaf) of equal
    length; fails when a leaf edge precedes its reference edge (an edge lost or extra)."""
    n = min(len(ref), len(leaf))
    if n == 0:
        raise measure.MeasureError("ripple: no edges to pair")
    measure.paired_delays(ref[:n], leaf[:n])
    return np.asarray(ref[:n], dtype=float), np.asarray(leaf[:n], dtype=float)


def dj(ref, leaf, idx, period=1 / FREQ):
    """(peak to peak, mean, delays) of leaf[k] - ref[k] over the indices idx (paired by index);
    fails if an index has no edge pair, a delay is not positive, or the delays span more than
    half a period (an edge lost or extra)."""
    idx = np.asarray(idx, dtype=int)
    if idx.size < 2:
        raise measure.MeasureError("ripple: fewer than two cycles in a window")
    if idx.min() < 0 or idx.max() >= min(len(ref), len(leaf)):
        raise measure.MeasureError("ripple: a window's cycle has no reference or far-leaf edge")
    d = np.asarray(leaf, dtype=float)[idx] - np.asarray(ref, dtype=float)[idx]
    if np.any(d <= 0):
        raise measure.MeasureError("ripple: a far-leaf edge before its reference edge")
    if d.max() - d.min() > period / 2:
        raise measure.MeasureError("ripple: the delays in a window span more than half a period "
                                   "(an edge lost or extra)")
    return float(d.max() - d.min()), float(d.mean()), d


def fourier_pp(t, v, t0, length, freq):
    """Twice the amplitude of v's component at freq over [t0, t0 + length] (a whole number of
    its periods), by trapezoidal integration over the simulator's own time points."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t0 < t[0] or t0 + length > t[-1]:
        raise measure.MeasureError("ripple: the supply's window lies outside the run")
    sel = (t >= t0) & (t <= t0 + length)
    ts = np.concatenate([[t0], t[sel], [t0 + length]])
    vs = np.concatenate([[np.interp(t0, t, v)], v[sel], [np.interp(t0 + length, t, v)]])
    w = 2 * math.pi * freq
    a = np.trapezoid(vs * np.cos(w * ts), ts) * 2 / length
    b = np.trapezoid(vs * np.sin(w * ts), ts) * 2 / length
    return 2 * math.hypot(a, b)


def flight_means(t, v, starts, ends):
    """Mean of v over each [start, end] (time-weighted)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    out = []
    for a, b in zip(starts, ends):
        sel = (t > a) & (t < b)
        ts = np.concatenate([[a], t[sel], [b]])
        vs = np.concatenate([[np.interp(a, t, v)], v[sel], [np.interp(b, t, v)]])
        out.append(np.trapezoid(vs, ts) / (b - a))
    return np.array(out)


def window_span(t, v, a, b):
    sel = (np.asarray(t) >= a) & (np.asarray(t) <= b)
    if not np.any(sel):
        raise measure.MeasureError("ripple: no supply sample in a window")
    x = np.asarray(v)[sel]
    return float(x.max() - x.min()), float(x.mean())


def analyse(d, vdd, lock, freq=FREQ):
    """The figures (module docstring) from the run's waveforms d (PROBES and time)."""
    period = 1 / freq
    first, t_ripple, _ = plan(lock, freq)
    t = d["time"]
    for name in [k for k in d if k not in ("time", "vpwr")]:
        x = np.concatenate([measure.crossings(t, d[name], vdd / 2, e) for e in ("rise", "fall")])
        if np.any((x > START - QUIET) & (x < START + period / 4)):
            raise measure.MeasureError(f"ripple: {name} still moves {QUIET * 1e9:.1f} ns or less before "
                                       "the clock's first edge (not settled)")
    edges = {k: measure.crossings(t, d[k], vdd / 2, "rise") for k in ("pad", "rx_out", "leaf3")}
    edges = {k: v[v > START] for k, v in edges.items()}
    pad, leaf = paired(edges["pad"], edges["leaf3"])
    _, rx = paired(edges["pad"], edges["rx_out"])
    n = n_ripple()
    quiet = np.arange(K_QUIET, K_QUIET + N_QUIET)
    if quiet[-1] >= leaf.size or leaf[quiet[-1]] >= t_ripple:
        raise measure.MeasureError("ripple: the quiet window's far-leaf edges do not all land before "
                                   "the ripple starts")
    k_m = int(np.searchsorted(pad, t_ripple + RC_SETTLE))
    rip = np.arange(k_m, k_m + n)
    if rip[-1] >= leaf.size:
        raise measure.MeasureError(f"ripple: {leaf.size - k_m} far-leaf edges in the ripple window, "
                                   f"not {n}")
    if abs(pad[rip[-1]] - pad[k_m] - (n - 1) * period) > period / 20:
        raise measure.MeasureError("ripple: the reference's edges are not one period apart")
    pp, mean, dly = dj(pad, leaf, rip)
    pp_q, _, _ = dj(pad, leaf, quiet)
    pp_rx, _, _ = dj(pad, rx, rip)
    npt = lock["n_periods"] * period
    _, mean_rx, _ = dj(rx, leaf, rip)
    _, mean_rx_q, _ = dj(rx, leaf, quiet)
    skew, skew_q = mean_rx - npt, mean_rx_q - npt
    step = lock["coarse_step_ps"] * 1e-12
    for name, s in (("ripple", skew), ("quiet", skew_q)):
        if abs(s) >= step:
            raise measure.MeasureError(
                f"ripple: the far leaf's mean skew in the {name} window, {s * 1e12:.1f} ps after "
                f"{lock['n_periods']} periods, is a coarse step ({lock['coarse_step_ps']:.1f} ps) or more "
                "from lock: the lock codes do not hold at this corner")
    t0 = pad[k_m]
    rip_pp = fourier_pp(t, d["vpwr"], t0, n * period, RIPPLE_FREQ)
    raw_pp, v_mean = window_span(t, d["vpwr"], t0, t0 + n * period)
    quiet_pp, _ = window_span(t, d["vpwr"], pad[quiet[0]], pad[quiet[-1]] + period)
    if abs(rip_pp - RIPPLE_PP) > RIPPLE_TOL:
        raise measure.MeasureError(f"ripple: {rip_pp * 1e3:.1f} mV p-p of 20 MHz at vpwr, not "
                                   f"{RIPPLE_PP * 1e3:.0f} mV")
    vf = flight_means(t, d["vpwr"], pad[rip], leaf[rip])
    slope = np.polyfit(vf, dly, 1)[0]
    return {"dj_pp_ps": pp * 1e12, "dj_pp_quiet_ps": pp_q * 1e12, "dj_rx_pp_ps": pp_rx * 1e12,
            "skew_mean_ps": skew * 1e12, "skew_mean_quiet_ps": skew_q * 1e12,
            "table_skew_ps": lock["table_skew_ps"], "path_delay_ns": mean * 1e9,
            "sens_dd_per_dv": float(slope * v_mean / mean),
            "supply_ripple_pp_mv": rip_pp * 1e3, "supply_raw_pp_mv": raw_pp * 1e3,
            "supply_quiet_pp_mv": quiet_pp * 1e3, "supply_mean_v": v_mean,
            "coarse": lock["coarse"], "fine": lock["fine"], "f_cal": lock["f_cal"],
            "n_periods": lock["n_periods"]}


def print_figures(fig):
    for k, v in fig.items():
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")


def main(args):
    if args[:1] == ["lock"]:
        if len(args) != 3:
            raise ValueError("lock MODEL_DIR LABEL")
        print(lock_text(args[1], args[2]), end="")
        return 0
    if args[:1] == ["reread"]:
        if len(args) != 4:
            raise ValueError("reread RUN_DIR CORNER VDD")
        lock = read_lock()[args[2]]
        fig = analyse(measure.read_wrdata(os.path.join(args[1], f"{RUN}.dat"), PROBES), float(args[3]), lock)
        print(f"# ripple bench, {args[2]}, figures read again from {args[1]}")
        print_figures(fig)
        return 0
    if args:
        raise ValueError(f"unknown arguments {args}: none, 'lock MODEL_DIR LABEL' or 'reread RUN_DIR CORNER VDD'")
    e = spicerun.env()
    corner = e["SIGNOFF_CORNER"]
    locks = read_lock()
    if corner not in locks:
        raise spicerun.BenchError(f"ripple: no lock codes for corner {corner} in {LOCK_FILE}")
    lock = locks[corner]
    core = os.path.join(e["SIGNOFF_DIR"], "core_idle.spice")
    print(f"# idle part tied off: {tieoff.write_core_idle(e['SIGNOFF_NETLIST'], [lock['coarse'] // 2], core)}")
    _, cpu = spicerun.run(deck(lock, core, e["vdd"]), RUN, timeout_s=4 * 3600)
    fig = analyse(measure.read_wrdata(os.path.join(e["SIGNOFF_DIR"], f"{RUN}.dat"), PROBES), e["vdd"], lock)
    print(f"# ripple bench, {corner} ({e['vdd']} V), 600 MHz, codes ({lock['coarse']}, {lock['fine']}) frozen, "
          f"30 mV p-p 20 MHz at vpwr through {R_RAIL} ohm with {DEC_M} x {DEC_W:.0f} x {DEC_L:.0f} um MIM; "
          "the idle part of code_reg and the tap tree tied off (fine line extracted, the rest schematic), "
          "largest step T/200, this run")
    print_figures(fig)
    print(f"cpu_s = {spicerun.cpu_children():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spicerun.BenchError, measure.MeasureError, ValueError) as exc:
        print(f"ripple bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
