#!/usr/bin/env python3
"""Benches `loop` and `model` (one script: `loop.py` runs bench loop, `loop.py model` bench model).

Bench `model`: the line table at 600 MHz at this corner as in step 1 below (fine codes
MODEL_FINE, fitted as in step 2, and the sub-unit banks' weights), written as the model's table
document (model/line.py: sub_ps, the delay that the half- and quarter-unit banks each add at fine
code 0, at the table's coarse code and supply), and at
the slow corner a second table at 1.80 V (the corner's header with the supply changed); then
model/run.py with the RTL in the loop (cocotb, Icarus): case lock_time prints lock_time_us (from
reset, through the search, the calibration and fine acquisition, until lock rises), and at the
slow corner case supply_step prints step_skew_min_ps, step_skew_max_ps and step_lock_drops
(1.80 -> 1.71 V in a 1 us ramp). The detector's offset is taken as 0 in the table (its mismatch
bench is not built yet). Prints cpu_table_s, cpu_model_s and cpu_s.

Bench `loop`: the whole deskew loop on transistors, with the RTL acting in the run.

1. Line table at this corner (transistors, 800 MHz, code_reg's loads on the line): one short
   sweep with every tap probed gives the tap delays tap(c) and, at one coarse code, the tree and
   fine delays at TABLE_FINE:  D(c, f) = tap(c) + [tree + D2(f)]. Right after fine code 0 the
   sweep holds fine 0 with the half-unit bank on, then with the quarter-unit bank on (two
   segments, SUB_CODES): their weights D2(0, half) - D2(0) and D2(0, quarter) - D2(0), which
   the fit below never sees.
2. Fine table: the fine line's four nodes take bits 5 (nodes 1 and 2), 4 (node 3) and 0..3
   (node 4). D2 at every code is the measured D2 of its upper bits (codes 0, 16, 32, 48) plus
   node 4's bits from their weights measured at code 0 (codes 1, 2, 4, 8) with a term for each
   pair of bits set (they add up to more together), scaled per upper-bit group so that code
   g + 15 lands on its measured value (15, 31, 47, 63); codes 24 and 40 check the result, and
   the bench prints how far they miss (fine_fit). An edge counts for a code only if it leaves
   the tree 0.8 ns or more after the fine code changed: behind code_reg's bank-gate drivers an
   edge 0.54 ns after 31 -> 32 read 2.6 ps long at tt.
3. Lock code: the smallest N whose N*T the line reaches with the fine code nearest mid-range;
   the preset is two fine steps short of it (the leaf early), averaging off (K = 1).
4. The whole transistor deck (dll_core: every analog block, the code line buffers) with the RTL
   (rtl/*.sv through tb/dll_cosim.sv) in Icarus under ngspice's d_cosim, 800 MHz through 50 ohm
   with 60 ps edges. The logic holds the preset under override until its decisions reflect it,
   then tracks (tb/dll_cosim.sv). Its code outputs, in d_cosim's order: upd, the half- and
   quarter-unit banks (fch, fcq), fcode[5:0], csel[63:0].
Lock figures (architecture, section 7). The preset arrives with the second update pulse (upd),
and counting starts there: code_reg's coarse selects take the codes at the first one, but its
fine cells are clocked by the fine nodes' own edges, and at power-up the line passes no edge until
that first update has cleared the selects, so the fine banks take the preset at the second one
(code_reg's header; a defined code under reset, design review D9, is pending). The bench prints
the first update's time too.
  - The skew must first read the preset's offset, D(c, f0) - N*T from the table, within
    0.7 fine step, and hold still while the preset stands; and the fine code must then move both
    up and down. Else the bench fails: the run cannot show a lock from the preset.
  lock_cycles  reference cycles from the preset's arrival until the skew has crossed zero and
               stays within +-(L + 1) fine steps (L the loop's latency in updates at the corner,
               LATENCY: 2 at tt and ff, 3 at ss, as this bench measured it; the step from the
               table about the lock code) of the lock point (the mean of
               the run's second half) for the rest of the run, at least HOLD_UPDATES updates. A run that does not
               lock prints its length after the preset plus one, and no skew.
  skew_ps      mean skew rx_out -> far leaf (50 % to 50 %) over the locked cycles
  cpu_s        CPU seconds of the bench's two ngspice runs (with Icarus), and of each run
and, for the record: the lock code, N, the fine step, the band, the dither of the settled skew,
and the margin from the end of code_reg's update pulse to the next code change (section 5).
"""
import json
import os
import re
import subprocess
import sys

import numpy as np

import linebench as lb
import measure
import spicerun
from linebench import fine_fit

FREQ = 800e6
T = 1 / FREQ
TABLE_AT = 20          # coarse code of the table sweep
MARGIN_FINE = 8        # lock fine code kept this far from either end (no carry in this run)
PRESET_OFFSET = -2     # fine steps: preset two steps short of the lock code (leaf early)
HOLD_UPDATES = 2       # lock must hold for at least this many updates (8 cycles each) to count
PRESET_SETTLED = 8      # cycles from the preset's arrival until the leaf shows it (the update's
                        # window, at most 3.5 periods, then N periods through the line and spine)
RUN_CYCLES = 112       # reference cycles simulated after the settling time
RESET_NS = 2.0         # rst_n released 2 ns after the clock starts (reset held through the settling)
STEP_FRAC = 200        # largest time step T/200 (6.25 ps), as in the line sweeps


TABLE_FINE = [0, 1, 2, 4, 8, 15, 16, 24, 31, 32, 40, 47, 48, 63]
CHECKS = [24, 40]          # measured, not used by the fit
TABLE_CYCLES = 2           # periods each table code is held
# the sub-unit banks, weighed at fine code 0 in the two segments right after it (fine code,
# sub code): the half-unit bank, then the quarter-unit bank
SUB_CODES = [(0, lb.SUB_HALF), (0, lb.SUB_QUARTER)]

# bench `model`
MODEL_FREQ = 600e6     # lock from reset is judged at 600 MHz (specification)
MODEL_FINE = [0, 1, 2, 4, 8, 15, 16, 31, 32, 47, 48, 63]   # what fine_fit needs, no checks
STEP_CORNER = "ss"     # the supply step is judged at the slow corner ...
STEP_FROM = 1.80       # ... from 1.80 V down to the corner's 1.71 V
MODEL_TIMEOUT_S = 900
# loop latency in updates, for the lock band (+-(L + 1) fine steps) and for the model: the
# transistor loop (this bench) measured two at tt and ff and three at ss
# (doc/failures/loop-latency-ss.md)
LATENCY = {"tt": 2, "ss": 3, "ff": 2}


def table_deck(freq=FREQ, fine=TABLE_FINE, title="table", header=None):
    """The table sweep's deck: coarse TABLE_AT, the `fine` codes (the first of them 0) with the
    SUB_CODES right after code 0, at `freq`, on the line as it is in dll_core (code_reg's loads
    on the taps and fine nodes included). `header`: a header file to use in place of the
    corner's (another supply)."""
    sched = table_schedule(fine)
    text, _ = lb.sweep_deck(title, freq, sched, TABLE_CYCLES, code_reg_load=True, header=header)
    return text, sched


def table_schedule(fine):
    """The table sweep's codes: coarse TABLE_AT at fine code 0, the SUB_CODES, then the rest of
    `fine`, whose first code must be 0."""
    if len(fine) == 0 or fine[0] != 0:
        raise ValueError("the table's first fine code must be 0: the sub-unit banks are weighed "
                         "against it")
    return [({TABLE_AT}, f) for f in [fine[0]] + SUB_CODES + list(fine[1:])]


def table_measure(vdd, freq, sched, title):
    """Tap delays, tree delay at TABLE_AT, D2 at the schedule's fine codes (the SUB_CODES left
    out), and the sub-unit banks' weights [half, quarter] at fine code 0 (s)."""
    codes = [f for _, f in sched]
    if codes[0] != 0 or any(codes.count(x) != 1 for x in SUB_CODES):
        raise ValueError("the table's schedule must start at fine code 0 and hold each of "
                         "SUB_CODES once")
    seg, tapd = lb.measure_sweep(lb.dat(title), vdd, freq, sched, TABLE_CYCLES,
                                 bank_settle=lb.BANK_SETTLE_CODE_REG)
    if np.any(np.diff(tapd) <= 0):
        raise measure.MeasureError("tap delays do not grow along the coarse line")
    tree = seg[0][0] - tapd[TABLE_AT]   # selected gate and tree, tap TABLE_AT -> tree_out
    d2 = np.array([x[1] for x, f in zip(seg, codes) if f not in SUB_CODES])
    if np.any(np.diff(d2) <= 0):
        raise measure.MeasureError("the fine delay does not grow with the code")
    sub = np.array([seg[codes.index(x)][1] - seg[0][1] for x in SUB_CODES])
    return tapd, tree, d2, sub


def line_table(vdd):
    """The loop bench's table at 800 MHz: tap delays, tree delay, D2 at TABLE_FINE, the sub-unit
    banks' weights, CPU s."""
    text, sched = table_deck()
    _, cpu = spicerun.run(text, "table")
    return (*table_measure(vdd, FREQ, sched, "table"), cpu)


def lock_code(tapd, tree, d2full):
    """(N, coarse, fine real-valued) with the fine code nearest mid-range."""
    codes = np.arange(64)
    best = None
    for n in range(1, 12):
        for c in range(len(tapd)):
            need = n * T - tapd[c] - tree
            if not d2full[0] <= need <= d2full[-1]:
                continue
            f = float(np.interp(need, d2full, codes))
            if MARGIN_FINE <= f <= 63 - MARGIN_FINE:
                if best is None or abs(f - 31.5) < abs(best[2] - 31.5):
                    best = (n, c, f)
        if best is not None:
            return best
    raise measure.MeasureError("no coarse and fine code reaches a whole number of periods")


def compile_rtl(c0, f0, run_dir):
    vvp = os.path.join(run_dir, "dll.vvp")
    src = [os.path.join(spicerun.ROOT, "tb/dll_cosim.sv")] + sorted(
        os.path.join(spicerun.ROOT, "rtl", f) for f in os.listdir(os.path.join(spicerun.ROOT, "rtl"))
        if f.endswith(".sv"))
    cmd = ["iverilog", "-g2012", "-o", vvp, "-s", "dll_cosim",
           f"-Pdll_cosim.C0={c0}", f"-Pdll_cosim.F0={f0}", "-Pdll_cosim.KSEL=0"] + src
    proc = subprocess.run(cmd, capture_output=True, text=True)
    if proc.returncode != 0:
        raise spicerun.BenchError("iverilog failed: " + proc.stderr[-2000:])
    return vvp


def loop_deck(vvp, vdd):
    csel_in = " ".join(f"csel{i}_in" for i in range(64))
    # d_cosim's output order (tb/dll_cosim.sv): upd, half- and quarter-unit banks, fcode[5:0],
    # csel[63:0]
    dig = " ".join(["dupd", "dfh", "dfq"] + [f"df{i}" for i in range(5, -1, -1)] +
                   [f"dc{i}" for i in range(63, -1, -1)])
    ana = " ".join(["upd_in", "fch_in", "fcq_in"] + [f"fc{i}_in" for i in range(5, -1, -1)] +
                   [f"csel{i}_in" for i in range(63, -1, -1)])
    t_end = lb.SETTLE + RUN_CYCLES * T
    step = T / STEP_FRAC
    lines = [spicerun.preamble("deskew loop, transistors with the RTL in d_cosim", ["spice/dll_core.spice"])]
    lines.append(".option method=trap klu bypass=1")
    lines.append("Vdd vpwr 0 {vdd}\nVss vss 0 0")
    # clock held low while the circuit settles from zero (as in the line sweeps), then runs
    lines.append(f"Vclk src 0 PULSE(0 {{vdd}} {lb.SETTLE + T / 4:.6e} {lb.RISE:.3e} {lb.RISE:.3e} "
                 f"{T / 2 - lb.RISE:.6e} {T:.6e})")
    lines.append("Rsrc src pad 50")
    t_rst = lb.SETTLE + RESET_NS * 1e-9
    lines.append(f"Vrst rstn 0 PWL(0 0 {t_rst:.6e} 0 {t_rst + 50e-12:.6e} {{vdd}})")
    # the logic: RTL in Icarus; bridges at vdd/2 with no unknown band (Icarus would see an
    # X between the thresholds as an extra edge)
    lines.append("aadc [clk_log rstn dec] [dclk drst ddec] adcb")
    lines.append(f".model adcb adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} "
                 "rise_delay=1e-12 fall_delay=1e-12)")
    lines.append(f"alogic [dclk drst ddec] [{dig}] rtl")
    lines.append(f'.model rtl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=50e-12')
    lines.append(f"adac [{dig}] [{ana}] dacb")
    lines.append(f".model dacb dac_bridge(out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f} "
                 "t_rise=50e-12 t_fall=50e-12)")
    lines.append(f"Xcore pad {csel_in} " + " ".join(f"fc{i}_in" for i in range(6)) +
                 " fch_in fcq_in upd_in dec clk_log rx_out leaf0 leaf1 leaf2 leaf3 vpwr vss dll_core")
    lines.append(".control\nset num_threads=1\noption noinit")
    fc = " ".join(f"v(fc{i}_in)" for i in range(6))
    # xcore.xcr.updp: code_reg's update pulse, for the margin to the next code change
    probes = f"v(rx_out) v(leaf3) v(upd_in) {fc} v(dec) v(clk_log) v(xcore.xcr.updp)"
    lines.append(f"save {probes}")  # only what is measured: all nodes would take gigabytes
    lines.append(f"tran {step:.4e} {t_end:.6e} 0 {step:.4e} uic")
    lines.append(f"wrdata loop.dat {probes}")
    lines.append("echo loop_done = 1\n.endc\n.end\n")
    return "\n".join(lines)


def table_json(tables, freq, corner, source):
    """The model's table document (model/line.py) from [(vdd, tapd, tree, d2full, sub), ...]:
    coarse_ps[c] = tap(c) + tree + D2(0), fine_ps[f] = D2(f) - D2(0), sub_ps = the half- and
    quarter-unit banks' weights at fine code 0 (table_measure)."""
    entries = []
    for v, tapd, tree, d2full, sub in tables:
        if len(sub) != 2:
            raise ValueError(f"sub-unit weights {list(sub)}: not [half, quarter]")
        entries.append({"vdd": round(float(v), 4),
                        "coarse_ps": [round(float(x), 3) for x in (tapd + tree + d2full[0]) * 1e12],
                        "fine_ps": [round(float(x), 3) for x in (d2full - d2full[0]) * 1e12],
                        "sub_ps": [round(float(x), 3) for x in np.asarray(sub) * 1e12]})
    return {"source": source, "corner": corner, "freq_mhz": freq / 1e6,
            # the detector's static offset: its mismatch bench is not built yet, so none is
            # assumed here (the transistor loop measures the whole static skew itself)
            "offset_ps": 0.0, "tables": entries}


def header_at(vdd_new, run_dir):
    """A copy of the corner's header with the supply parameter set to vdd_new."""
    with open(spicerun.env()["SIGNOFF_HEADER"]) as fh:
        text = fh.read()
    new, n = re.subn(r"(?im)^\.param\s+vdd\s*=.*$", f".param vdd={vdd_new}", text)
    if n != 1:
        raise spicerun.BenchError("the corner's header does not set .param vdd exactly once")
    path = os.path.join(run_dir, f"header_{vdd_new:.2f}.spice")
    with open(path, "w") as fh:
        fh.write(new)
    return path


def run_model(table_path, case, run_dir, latency, want):
    """model/run.py on one case; its figures `want` (plus cpu_s and kind_violations, each must be
    printed as a number) and its CPU seconds. Fails when the logic made an update of a wrong
    kind (architecture, section 3) in the case."""
    out = os.path.join(run_dir, case)
    cmd = [sys.executable, os.path.join(spicerun.ROOT, "model", "run.py"), "--table", table_path,
           "--case", case, "--out", out, "--latency", str(latency)]
    proc = subprocess.run(cmd, capture_output=True, text=True, timeout=MODEL_TIMEOUT_S)
    with open(os.path.join(run_dir, f"{case}.log"), "w") as fh:
        fh.write(proc.stdout + "\n" + proc.stderr)
    if proc.returncode != 0:
        raise spicerun.BenchError(f"model case {case} failed (exit {proc.returncode}): "
                                  + (proc.stderr or proc.stdout)[-1500:])
    figs = measure.parse_figures(proc.stdout, ["cpu_s", "kind_violations"] + list(want))
    if figs["kind_violations"] != 0:
        raise spicerun.BenchError(f"model case {case}: {figs['kind_violations']:.0f} updates of a "
                                  "wrong kind")
    return figs, figs["cpu_s"]


def model_bench():
    """Bench `model`: the line table at 600 MHz at this corner (and at ss also at the supply
    step's 1.80 V), then the model with the RTL: lock from reset, and at ss the supply step."""
    e = spicerun.env()
    vdd, corner, run_dir = e["vdd"], e["SIGNOFF_CORNER"], e["SIGNOFF_DIR"]
    supplies = [vdd] + ([STEP_FROM] if corner == STEP_CORNER else [])
    jobs, scheds = [], {}
    for v in supplies:
        title = f"table600_{v:.2f}".replace(".", "v")
        text, scheds[title] = table_deck(MODEL_FREQ, MODEL_FINE, title,
                                         None if v == vdd else header_at(v, run_dir))
        jobs.append((text, title))
    t0 = spicerun.cpu_children()
    spicerun.run_parallel(jobs, width=len(jobs))
    cpu_table = spicerun.cpu_children() - t0
    tables = []
    for v, (_, title) in zip(supplies, jobs):
        tapd, tree, d2, sub = table_measure(v, MODEL_FREQ, scheds[title], title)
        d2full, _ = fine_fit(d2, MODEL_FINE, [])
        tables.append((v, tapd, tree, d2full, sub))
        print(f"# table at {v:.2f} V, 600 MHz: tap step {np.diff(tapd).mean() * 1e12:.1f} ps, "
              f"D(0, 0) {(tapd[0] + tree + d2full[0]) * 1e9:.3f} ns, fine span "
              f"{(d2full[-1] - d2full[0]) * 1e12:.1f} ps, half- and quarter-unit banks "
              f"{sub[0] * 1e12:.2f} / {sub[1] * 1e12:.2f} ps")
    doc = table_json(tables, MODEL_FREQ, corner,
                     f"bench model at {corner}: line and spine on transistors (schematic, code_reg's "
                     "input stage on the line), 600 MHz, this run")
    path = os.path.join(run_dir, "table600.json")
    with open(path, "w") as fh:
        json.dump(doc, fh, indent=1)
    latency = LATENCY[corner]
    print(f"# model: loop latency {latency} updates")
    figs, cpu_model = run_model(path, "lock_time", run_dir, latency, ["lock_time_us"])
    print(f"lock_time_us = {figs['lock_time_us']:.4f}")
    if corner == STEP_CORNER:
        names = ["step_skew_min_ps", "step_skew_max_ps", "step_lock_drops"]
        step, cpu_step = run_model(path, "supply_step", run_dir, latency, names)
        cpu_model += cpu_step
        for k in names:
            print(f"{k} = {step[k]:.4f}" if k != "step_lock_drops" else f"{k} = {step[k]:.0f}")
    print(f"cpu_table_s = {cpu_table:.1f}")
    print(f"cpu_model_s = {cpu_model:.1f}")
    print(f"cpu_s = {cpu_table + cpu_model:.1f}")
    return 0


def main():
    e = spicerun.env()
    vdd = e["vdd"]
    tapd, tree, d2, sub, cpu_table = line_table(vdd)
    d2full, miss = fine_fit(d2, TABLE_FINE, CHECKS)
    n, c, f_real = lock_code(tapd, tree, d2full)
    f_lock = int(round(f_real))
    f0 = f_lock + PRESET_OFFSET
    dline = tapd[c] + tree + d2full                        # D(c, f), f = 0..63
    l_loop = LATENCY[e["SIGNOFF_CORNER"]]
    lo, hi = max(0, f_lock - l_loop - 1), min(63, f_lock + l_loop + 1)
    fstep = (dline[hi] - dline[lo]) / (hi - lo)            # about the lock code
    expect = float(dline[f0] - n * T)                      # the preset's skew by the table
    print(f"# table: tap step {np.diff(tapd).mean() * 1e12:.1f} ps, tree {tree * 1e9:.3f} ns, "
          f"fine span {(d2[-1] - d2[0]) * 1e12:.1f} ps, fine fit misses codes "
          f"{', '.join(map(str, CHECKS))} by at most {miss * 1e12:.2f} ps ({miss / fstep:.2f} step); "
          f"half- and quarter-unit banks {sub[0] * 1e12:.2f} / {sub[1] * 1e12:.2f} ps at fine 0; "
          f"lock N={n} coarse {c} fine {f_real:.2f}; preset fine {f0}, {expect * 1e12:.1f} ps by "
          "the table")
    print("# table D(c, f) - N*T (ps): " + ", ".join(
        f"{f}: {(dline[f] - n * T) * 1e12:.1f}" for f in range(max(0, f0 - 2), min(63, f_lock + 5) + 1)))
    vvp = compile_rtl(c, f0, e["SIGNOFF_DIR"])
    log, cpu_run = spicerun.run(loop_deck(vvp, vdd), "loop", timeout_s=3 * 3600)
    measure.parse_figures(log, ["loop_done"])
    names = ["rx", "leaf", "upd"] + [f"fc{i}" for i in range(6)] + ["dec", "clk_log", "updp"]
    d = measure.read_wrdata(os.path.join(e["SIGNOFF_DIR"], "loop.dat"), names)
    t = d["time"]
    upd = measure.crossings(t, d["upd"], vdd / 2)
    upd_fall = measure.crossings(t, d["upd"], vdd / 2, "fall")
    if upd.size < 3:
        raise measure.MeasureError("the logic sent fewer than three code updates")
    t_first = upd[0]                                    # code_reg's first update
    t_preset = upd[1]                                   # the whole preset stands (docstring)
    codes_t = sum(((d[f"fc{i}"] > vdd / 2).astype(int) << i) for i in range(6))
    after = t > t_preset
    moved = np.nonzero(after & (codes_t != f0))[0]
    if moved.size == 0:
        raise measure.MeasureError("the fine code never left the preset: the loop did not track")
    t_move = t[moved[0]]                                # the first tracked code change
    # the fine code as code_reg takes it, once an update (at each rise of upd)
    per_update = codes_t[np.searchsorted(t, upd[upd > t_move])]
    rx = measure.crossings(t, d["rx"], vdd / 2)
    leaf = measure.crossings(t, d["leaf"], vdd / 2)
    lt, skew = measure.wrap_skew(rx, leaf, T)
    # the preset stands at the leaf from PRESET_SETTLED cycles after its arrival until the first
    # tracked change reaches code_reg, half a logic cycle after t_move
    first = measure.preset_reading(lt, skew, t_preset + PRESET_SETTLED * T, t_move + 4 * T, expect,
                                   fstep)
    measure.moves_both_ways(np.concatenate([[f0], per_update]))
    keep = lt > t_preset + PRESET_SETTLED * T
    lt, skew = lt[keep], skew[keep]
    band = (l_loop + 1) * fstep
    idx, point = measure.lock_index(skew, band, HOLD_UPDATES * 8)
    length = int(round((lt[-1] - t_preset) / T))
    # code_reg's update pulse: its end to the next code change (upd falls there), less the
    # half period a cell's write may last after it (code_reg's header)
    updp_fall = measure.crossings(t, d["updp"], vdd / 2, "fall")
    gaps = [upd_fall[upd_fall > x][0] - x for x in updp_fall if np.any(upd_fall > x)]
    if not gaps:
        raise measure.MeasureError("no update pulse of code_reg ended before a code change")
    margin = min(gaps) - T / 2
    print(f"# preset read {first * 1e12:.1f} ps (table {expect * 1e12:.1f}); fine code after the "
          f"preset {int(per_update.min())}..{int(per_update.max())}, final {int(codes_t[-1])}; "
          f"band +-{band * 1e12:.1f} ps (L = {l_loop}) about the lock point {point * 1e12:.1f} ps")
    print(f"# code_reg: update pulse ends {min(gaps) * 1e12:.0f} ps before the next code change "
          f"(write margin {margin * 1e12:.0f} ps, over {len(gaps)} updates)")
    np.savetxt(os.path.join(e["SIGNOFF_DIR"], "skew.csv"),
               np.column_stack([(lt - t_preset) / T, skew * 1e12]), delimiter=",",
               header="cycles_after_preset,skew_ps", comments="")
    print(f"lock_n = {n}")
    print(f"lock_coarse = {c}")
    print(f"lock_fine = {f_lock}")
    print(f"preset_fine = {f0}")
    print(f"fine_step_ps = {fstep * 1e12:.3f}")
    print(f"fine_fit_miss_ps = {miss * 1e12:.2f}")
    print(f"preset_skew_ps = {first * 1e12:.2f}")
    print(f"first_update_cycles = {(t_preset - t_first) / T:.1f}")
    print(f"update_margin_ps = {margin * 1e12:.0f}")
    if idx is None:
        print(f"# not locked: no zero crossing followed by {HOLD_UPDATES} updates inside the band "
              "to the end of the run")
        print(f"lock_cycles = {length + 1}")
    else:
        locked = skew[idx:]
        print(f"# settled skew dither {np.ptp(locked) * 1e12:.1f} ps p-p over {locked.size} cycles")
        print(f"lock_cycles = {int(round((lt[idx] - t_preset) / T))}")
        print(f"skew_ps = {locked.mean() * 1e12:.2f}")
    print(f"cpu_table_s = {cpu_table:.1f}")
    print(f"cpu_run_s = {cpu_run:.1f}")
    print(f"cpu_s = {cpu_table + cpu_run:.1f}")
    return 0


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["model"]:
            sys.exit(model_bench())
        if sys.argv[1:]:
            raise ValueError(f"unknown arguments {sys.argv[1:]}: none for bench loop, 'model' "
                             "for bench model")
        sys.exit(main())
    except (spicerun.BenchError, measure.MeasureError, ValueError, OSError,
            subprocess.TimeoutExpired) as exc:
        print(f"{'model' if sys.argv[1:] == ['model'] else 'loop'} bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
