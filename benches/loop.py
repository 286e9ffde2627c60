#!/usr/bin/env python3
"""Benches `loop` and `model` (one script: `loop.py` runs bench loop, `loop.py model` bench model).

Both measure what they need themselves (benches share no results): the line's table on
transistors at their frequency (linebench's one-process table run: one period a code, every tap
probed on each edge, the fine line at its bit-boundary codes fitted to all 64) and the detector's
nominal offset delta and its hysteresis (benches/delta.py: pd and both feeders, a quarter-ps sweep
each way), run side by side; the table, delta and the hysteresis form the model's table document
(model/line.py). The delta run also gives leaf_skew_pp_ps: the largest spread of the spine's four
leaves' rising edges over its sweeps' cycles (the skew budget's leaf-to-leaf part; the spine
there is driven by a ramp, not the fine line).

Bench `model` (600 MHz; at ss also a table at 1.80 V): model/run.py with the RTL in the loop
(cocotb, Icarus): case lock_time prints lock_time_us (from reset, through the search, the
calibration and fine acquisition, until lock rises) and the dither once the gear has engaged
(K = 4 after the flag, GEAR_FIGURES: gear_dither_pp_ps, gear_dither_codes and its period, over
240 updates from the flag), and at ss case supply_step prints
step_skew_min_ps, step_skew_max_ps and step_lock_drops (1.80 -> 1.71 V in a 1 us ramp). The model
runs with the loop latency L of LATENCY, the latency that bench loop's transistor run measures at
that corner (bench loop fails when its run shows another).

Bench `loop` (800 MHz, K = 1; design document, Benches and the loop in two runs; design review
E4, F1..F3):
1. Table and delta at 800 MHz, written as the model's table document. Lock code (settle.lock_point):
   the smallest N whose N*T - delta the line reaches with the fine code nearest mid-range; the
   preset is two fine steps short of it (the leaf early).
2. The settling run (benches/settle.py: the line with code_reg behavioural, fitted to this table;
   rx, spine, feeders, pd, the divider and the retimer on transistors; the RTL in d_cosim) from
   the preset through lock and two dither periods: lock_cycles (rows lock_tt and lock), named as
   this run's ("settling run, behavioural line, divider on transistors"), with the band +-(L + 1)
   fine steps of the L that LATENCY gives (the run fails when its decisions show another).
3. The transistor run (benches/trun.py: the whole core with the RTL from reset at the preset;
   at ss and ff its idle part tied off, TIE_OFF_CORNERS; `loop.py tied` ties it off at tt too,
   for the check `make trun-check`),
   side by side with the settling run: L, N, the decisions and the corrections' signs, and
   skew_ps where the decision flips (row static_skew).
4. Agreement (row model_agreement): the model from the transistor run's reset state with this
   table, delta, the hysteresis and L (model/run.py case agreement); the largest gap per update up to the first
   zero crossing, as a share of the preset's two-step offset: model_error_pct. Then the model's
   lock_time case on the same table (from reset, K = 4 after lock): the dither once the gear has
   engaged at this frequency (GEAR_FIGURES, as bench model prints them at 600 MHz).
5. At tt, power (row power): the core's supply over the transistor run (spine and leaves
   included) plus the logic's power from OpenSTA on the logic routed by the OpenROAD flow with
   the run's parameters (benches/flow.py: its clock tree, clock gates and extracted wires), at
   the run's activity (benches/logic_power.py, routed_power; the flow runs beside the two runs,
   with the parameters the run's logic is compiled with): power_mw, with power_core_mw,
   power_logic_mw and its clock tree's part, power_logic_clock_mw.
Prints cpu_s (every ngspice run and simulation of the bench) and its parts.
Both runs give the logic's outputs the logic's own delay at the corner (logic_delay: its clock
tree and upd's clock-to-output delay, benches/logic_timing.py), so that L is the silicon's
(design review G1).

Bench `loop600` (`loop.py 600`; make loop-band, outside CI): the same two runs and comparison at
600 MHz, the band's other end, where the lock point may take another N (N = 1 included) and the
request meets the pair capture at another phase: it measures L at 600 MHz, which the model bench
uses (LATENCY[600]). Its figures are recorded, not judged.
"""
import concurrent.futures
import json
import os
import subprocess
import sys

import numpy as np

import delta as delta_bench
import flow
import linebench as lb
import logic_power
import logic_timing
import measure
import settle
import spicerun
import tieoff
import trun

FREQ = 800e6
BAND_FREQ = 600e6      # the band's other end: bench loop600 (make loop-band, outside CI)
MARGIN_FINE = 8        # lock fine code kept this far from either end (no carry in the runs)
PRESET_OFFSET = -2     # fine steps: preset two steps short of the lock code (leaf early)

# bench `model`
MODEL_FREQ = 600e6     # lock from reset is judged at 600 MHz (specification)
STEP_CORNER = "ss"     # the supply step is judged at the slow corner ...
STEP_FROM = 1.80       # ... from 1.80 V down to the corner's 1.71 V
MODEL_TIMEOUT_S = 900
# Loop latency L in updates at each frequency (MHz) and corner, as the loop bench's transistor
# run measures it with the logic's delay (benches/logic_timing.py) on the code lines: bench loop at
# 800 MHz, bench loop600 (make loop-band) at 600 MHz. Each fails when its run shows another; the
# model bench runs the model at 600 MHz with LATENCY[600]. L = 2 in every transistor run, schematic:
# at 800 MHz the .ci/run on commit 32dec8b, at 600 MHz development runs of bench loop600 on the tree
# of commit 85f1319; the settling runs' decisions fitted L = 2 alone but at ff 600 MHz (L = 2 and 3
# alike, a code inside the detector's hysteresis: failure note "Loop at 600 MHz, ff: a code inside
# the detector's hysteresis widened the dither past the lock band"). With the fine line extracted
# from its layout, bench loop600 (development runs, make loop-band) read L = 2 at every corner,
# in the transistor runs and the settling runs alike. With the routed, clock-gated logic's delay
# (3.17 ns at ss, 606 ps more than the estimate before it) bench loop600 at ss and bench loop at
# ss (development runs) read L = 2 again, latency margins 4,782 and 2,491 ps; loop600 at tt and
# ff, whose delays moved less (309 and 188 ps), was not run again.
LATENCY = {800: {"tt": 2, "ss": 2, "ff": 2},
           600: {"tt": 2, "ss": 2, "ff": 2}}


def logic_delay(corner):
    """The logic's delay from the clk_log edge to its outputs at code_reg's code-line buffers at
    the corner (s): upd's delay on the routed logic, its clock tree and clock gates included, by
    the flow bench's OpenSTA (benches/logic_timing.py, LOGIC_DELAY)."""
    if corner not in logic_timing.LOGIC_DELAY:
        raise spicerun.BenchError(f"no logic delay for corner {corner} (benches/logic_timing.py)")
    return logic_timing.LOGIC_DELAY[corner]


def compile_rtl(c0, f0, run_dir, name="dll.vvp", ksel=0):
    """tb/dll_cosim.sv with the RTL, reset codes (c0, f0), K = 1 until lock and K = 1 << ksel
    after it (ksel 0: K = 1 throughout, the loop bench's runs)."""
    vvp = os.path.join(run_dir, name)
    src = [os.path.join(spicerun.ROOT, "tb/dll_cosim.sv")] + sorted(
        os.path.join(spicerun.ROOT, "rtl", f) for f in os.listdir(os.path.join(spicerun.ROOT, "rtl"))
        if f.endswith(".sv"))
    cmd = ["iverilog", "-g2012", "-o", vvp, "-s", "dll_cosim",
           f"-Pdll_cosim.C0={c0}", f"-Pdll_cosim.F0={f0}", f"-Pdll_cosim.KSEL={ksel}"] + src
    proc = subprocess.run(cmd, capture_output=True, text=True)
    if proc.returncode != 0:
        raise spicerun.BenchError("iverilog failed: " + proc.stderr[-2000:])
    return vvp


def table_and_delta(freq, supplies, run_dir):
    """The line's tables at `freq` (one run per supply) and delta at the corner's supply, side by
    side (one ngspice process each). Returns ([(vdd, Table), ...], delta dict, CPU s)."""
    vdd = spicerun.env()["vdd"]
    tag = f"{freq / 1e6:.0f}"
    t0 = spicerun.cpu_children()
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(supplies) + 1) as ex:
        futs = []
        for v in supplies:
            header = None if v == vdd else spicerun.header_at(v, run_dir)
            title = f"table{tag}_{v:.2f}".replace(".", "v")
            futs.append(ex.submit(lb.measure_table, lb.table_plan(freq), title, header))
        fd = ex.submit(delta_bench.measure_delta, freq, f"delta{tag}")
        tabs = [(v, f.result()[0][int(round(freq))]) for v, f in zip(supplies, futs)]
        dl = fd.result()
    for v, t in tabs:
        if t.d1 is None or t.d2_fit is None:
            raise measure.MeasureError(f"the table at {v:.2f} V lacks D1 at every code or the "
                                       "fitted fine line")
        if not t.grows:
            raise measure.MeasureError(f"the fine delay at {v:.2f} V does not grow with the code")
    return tabs, dl, spicerun.cpu_children() - t0


def run_model(args, name, run_dir, want):
    """model/run.py with `args`; its figures `want` (plus cpu_s and kind_violations, each must be
    printed as a number). Fails when the logic made an update of a wrong kind (design document,
    Code changes)."""
    out = os.path.join(run_dir, name)
    cmd = [sys.executable, os.path.join(spicerun.ROOT, "model", "run.py"), "--out", out] + args
    proc = subprocess.run(cmd, capture_output=True, text=True, timeout=MODEL_TIMEOUT_S)
    with open(os.path.join(run_dir, f"{name}.log"), "w") as fh:
        fh.write(proc.stdout + "\n" + proc.stderr)
    if proc.returncode != 0:
        raise spicerun.BenchError(f"model case {name} failed (exit {proc.returncode}): "
                                  + (proc.stderr or proc.stdout)[-1500:])
    figs = measure.parse_figures(proc.stdout, ["cpu_s", "kind_violations"] + list(want))
    if figs["kind_violations"] != 0:
        raise spicerun.BenchError(f"model case {name}: {figs['kind_violations']:.0f} updates of a "
                                  "wrong kind")
    return figs, out


# the dither once the gear has engaged (K = 4 after the lock flag), from the model's lock_time case
# (tb/cocotb/model_cases.py: over GEAR_UPDATES updates from the flag, model/loop.py gear_dither)
GEAR_FIGURES = ["gear_dither_pp_ps", "gear_dither_codes", "gear_dither_code_lo",
                "gear_dither_code_hi", "gear_dither_period_updates", "gear_settle_updates",
                "gear_dither_periods", "gear_lock_falls"]


def print_gear(figs, freq):
    """The gear's dither figures of a lock_time run (GEAR_FIGURES), as figures of this bench."""
    print(f"# model, lock from reset at {freq / 1e6:.0f} MHz, then K = 4: the far leaf's dither "
          f"over fine {figs['gear_dither_code_lo']:.0f} to {figs['gear_dither_code_hi']:.0f}, a "
          f"period of {figs['gear_dither_period_updates']:.1f} updates, steady "
          f"{figs['gear_settle_updates']:.0f} updates after the flag")
    for k in GEAR_FIGURES:
        v = figs[k]
        print(f"{k} = {v:.3f}" if k in ("gear_dither_pp_ps", "gear_dither_period_updates")
              else f"{k} = {v:.0f}")


def write_table_doc(tabs, freq, corner, delta_ps, run_dir, name, hyst_ps=0.0, bench=None):
    bench = bench or ("loop" if freq == FREQ else "model")
    source = (f"bench {bench} at {corner}: line and spine on "
              f"transistors (schematic, code_reg's input stage on the line), "
              f"{freq / 1e6:.0f} MHz, delta from pd and both feeders, this run")
    doc = lb.model_table(tabs, freq, corner, source, offset_ps=round(float(delta_ps), 3),
                         hyst_ps=round(float(hyst_ps), 3))
    path = os.path.join(run_dir, name)
    with open(path, "w") as fh:
        json.dump(doc, fh, indent=1)
    return path


def model_bench():
    """Bench `model` (module docstring)."""
    e = spicerun.env()
    vdd, corner, run_dir = e["vdd"], e["SIGNOFF_CORNER"], e["SIGNOFF_DIR"]
    supplies = [vdd] + ([STEP_FROM] if corner == STEP_CORNER else [])
    tabs, dl, cpu_table = table_and_delta(MODEL_FREQ, supplies, run_dir)
    for v, t in tabs:
        print(f"# table at {v:.2f} V, 600 MHz: D(0, 0) {(t.d1[0] + t.d2_fit[0]) * 1e9:.3f} ns, coarse "
              f"step {np.diff(t.d1).mean() * 1e12:.1f} ps, fine span "
              f"{(t.d2_fit[-1] - t.d2_fit[0]) * 1e12:.1f} ps, half- and quarter-unit banks "
              f"{t.sub[0][0] * 1e12:.2f} / {t.sub[0][1] * 1e12:.2f} ps at fine 0")
    print(f"# detector offset delta {dl['delta_ps']:.2f} ps, hysteresis {dl['hyst_ps']:.2f} ps "
          f"(turns at skews of {dl['flip_up_ps']:+.2f} ps going late and {dl['flip_down_ps']:+.2f} "
          f"ps going early, 600 MHz)")
    path = write_table_doc(tabs, MODEL_FREQ, corner, dl["delta_ps"], run_dir, "table600.json",
                           dl["hyst_ps"])
    latency = LATENCY[round(MODEL_FREQ / 1e6)][corner]
    print(f"# model: loop latency {latency} updates (bench loop600's transistor run at {corner}, "
          f"{MODEL_FREQ / 1e6:.0f} MHz, with the logic's delay)")
    targs = ["--table", path, "--latency", str(latency)]
    figs, _ = run_model(targs + ["--case", "lock_time"], "lock_time", run_dir,
                        ["lock_time_us"] + GEAR_FIGURES)
    cpu_model = figs["cpu_s"]
    print(f"lock_time_us = {figs['lock_time_us']:.4f}")
    print_gear(figs, MODEL_FREQ)
    if corner == STEP_CORNER:
        names = ["step_skew_min_ps", "step_skew_max_ps", "step_lock_drops"]
        step, _ = run_model(targs + ["--case", "supply_step"], "supply_step", run_dir, names)
        cpu_model += step["cpu_s"]
        for k in names:
            print(f"{k} = {step[k]:.4f}" if k != "step_lock_drops" else f"{k} = {step[k]:.0f}")
    print(f"delta_ps = {dl['delta_ps']:.3f}")
    print(f"hyst_ps = {dl['hyst_ps']:.3f}")
    print(f"leaf_skew_pp_ps = {dl['leaf_skew_pp_ps']:.3f}")
    print(f"cpu_table_s = {cpu_table:.1f}")
    print(f"cpu_model_s = {cpu_model:.1f}")
    print(f"cpu_s = {spicerun.cpu_children():.1f}")
    return 0


def agreement(eras, model_rows, preset_offset):
    """model_error_pct (design document, Benches and the loop in two runs): the largest gap
    between the transistor run's era skews (eras[0] the preset, eras[k + 1] the code written at slot k) and the model's skew of
    the code it wrote at slot k, up to the first era whose transistor skew is at or past zero
    (the preset's era included), as a share of the preset's offset. Also returns the gaps (s).
    The model's codes must be the run's own up to there: else the two loops took other
    decisions, and the gap is the skew difference of other codes (it is still counted)."""
    tr = np.asarray(eras, dtype=float)
    if preset_offset >= 0:
        raise measure.MeasureError("agreement: the preset's offset must be negative (leaf early)")
    cross = np.nonzero(tr >= 0)[0]
    if cross.size == 0:
        raise measure.MeasureError("agreement: the transistor run never reaches zero skew")
    last = int(cross[0])
    if last > len(model_rows):
        raise measure.MeasureError("agreement: the model's run is shorter than the comparison")
    model = np.array([preset_offset] + [r["skew_ps"] * 1e-12 for r in model_rows[:last]])
    gaps = np.abs(tr[:last + 1] - model)
    return float(gaps.max() / abs(preset_offset) * 100), gaps


# corners whose transistor run ties off the core's idle part (benches/tieoff.py). At tt the run
# stays whole: row power stands there, and on the tied-off core the core's power read 0.073 mW
# (0.9 %) low (make trun-check, tt, development runs), the idle pair captures' own nodes on the
# request line among what is left out.
TIE_OFF_CORNERS = ("ss", "ff")


def main(freq=FREQ, whole=None):
    """The loop bench (module docstring). whole: True runs the transistor run on dll_core whole,
    False ties off its idle part, None (the bench) ties off at TIE_OFF_CORNERS only."""
    e = spicerun.env()
    vdd, corner, run_dir = e["vdd"], e["SIGNOFF_CORNER"], e["SIGNOFF_DIR"]
    if whole is None:
        whole = corner not in TIE_OFF_CORNERS
    mhz = round(freq / 1e6)
    T = 1 / freq
    lat_model = LATENCY[mhz][corner]
    t_logic = logic_delay(corner)
    # 1. table and delta
    tabs, dl, cpu_table = table_and_delta(freq, [vdd], run_dir)
    t = tabs[0][1]
    delta = dl["delta_ps"] * 1e-12
    d1, d2 = t.d1, t.d2_fit
    table_path = write_table_doc(tabs, freq, corner, dl["delta_ps"], run_dir, f"table{mhz}.json",
                                 dl["hyst_ps"], BENCH_NAMES.get(str(mhz), "loop"))
    table = settle.mline.load(table_path)
    n, c, f_real = settle.lock_point(table, freq, MARGIN_FINE)
    f_lock = int(round(f_real))
    f0 = f_lock + PRESET_OFFSET
    fstep = settle.band_step(table, c, f_real, lat_model)   # about the lock code
    expect = table.delay(c, f0) * 1e-12 - n * T            # the preset's skew by the table
    print(f"# table: coarse step {np.diff(d1).mean() * 1e12:.1f} ps, D(0, 0) "
          f"{(d1[0] + d2[0]) * 1e9:.3f} ns, fine span {(d2[-1] - d2[0]) * 1e12:.1f} ps, fit misses "
          f"its check codes by {t.fit_miss * 1e12:.2f} ps; delta {dl['delta_ps']:.2f} ps, hysteresis "
          f"{dl['hyst_ps']:.2f} ps; lock N={n} "
          f"coarse {c} fine {f_real:.2f}; preset fine {f0}, {expect * 1e12:.1f} ps by the table")
    print("# table D(c, f) - N*T (ps): " + ", ".join(
        f"{f}: {table.delay(c, f) - n * T * 1e12:.1f}"
        for f in range(max(0, f0 - 2), min(63, f_lock + 5) + 1)))
    # 2, 3. the settling run and the transistor run, side by side
    vvp = compile_rtl(c, f0, run_dir)
    cycles = trun.run_cycles(n, lat_model)
    idle_file = None
    if not whole:
        # coarse code c's pair alone can select in this run: the rest tied off (benches/tieoff.py)
        idle_file = os.path.join(run_dir, "core_idle.spice")
        idle_what = tieoff.write_core_idle(e["SIGNOFF_NETLIST"], [c // 2], idle_file)
        print(f"# transistor run's core, idle part tied off: {idle_what}")
    text, _ = trun.deck(vvp, vdd, T, cycles, c, f0, t_logic, vcd=(corner == "tt"),
                        idle_file=idle_file)
    print(f"# the logic's outputs reach the code-line buffers {t_logic * 1e12:.0f} ps after "
          f"clk_log (benches/logic_timing.py at {corner}: clock tree and upd's clock-to-output)")
    t0 = spicerun.cpu_children()
    routed = None
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as ex:
        f_settle = ex.submit(settle.settling_run, table_path, n, c, f0, lat_model, t_logic,
                             "settle", freq)
        f_trun = ex.submit(spicerun.run, text, "trun", 3 * 3600)
        if corner == "tt":
            # the logic routed with the run's parameters (its reset codes), beside the two runs:
            # row power needs it after the transistor run
            params = logic_power.vvp_params(vvp, "dll_cosim/u_dll",
                                            os.path.join(run_dir, "logic_power"))
            f_flow = ex.submit(logic_power.routed_flow, os.path.join(run_dir, "logic_power"),
                               flow.cores(), params)
        log, cpu_trun = f_trun.result()
        srun = f_settle.result()
        if corner == "tt":
            routed = f_flow.result()
    cpu_runs = spicerun.cpu_children() - t0
    measure.parse_figures(log, ["trun_done"])
    sig = trun.read(os.path.join(run_dir, "trun.dat"), vdd)
    r = trun.analyse(sig, T, delta, expect, fstep, d_min=0.5 * (d1[0] + d2[0]),
                     hyst=dl["hyst_ps"] * 1e-12)
    lat = r["latency"]
    lb.write_table(os.path.join(run_dir, "trun_skew.csv"), "cycles_after_first_leaf_edge,skew_ps",
                   [(float(x), float(y * 1e12)) for x, y in zip(r["cycles"], r["skews"])])
    if r["n"] != n:
        raise measure.MeasureError(f"the transistor run's far leaf counts N = {r['n']}, the table "
                                   f"N = {n}")
    print(f"# transistor run ({cycles} reference cycles, the whole core on transistors"
          f"{' (dll_core whole)' if whole else ' (its idle part tied off)'} with the "
          f"RTL): first slot {r['first_slot_cycles']:.1f} cycles after the first reference edge; "
          f"preset read {r['preset_skew'] * 1e12:.2f} ps (table {expect * 1e12:.2f})")
    for k, tk, d, f, s in r["slots"]:
        era = r["eras"][k + 1]
        print(f"#   slot {k}: decision {d}, fine code written {f} (correction {s:+d}); its skew at "
              f"the far leaf {era * 1e12:+.2f} ps")
    if r["disturbed"]:
        print(f"# decisions at slots {r['disturbed']} answer a far-leaf edge disturbed by a code "
              "change, not their code's settled skew (design review E1)")
    if r["odd_edges"]:
        print("# far-leaf edges at a code change more than a fine step outside the settled skews "
              "on both sides: " + ", ".join(f"{x * 1e12:+.1f} ps" for x in r["odd_edges"]))
    if idle_file:
        fs = [f0] + [f for _, _, _, f, _ in r["slots"]]
        if any(abs(b - a) > 2 for a, b in zip(fs, fs[1:])):
            raise measure.MeasureError(f"the transistor run's fine codes {fs} jump by more than the "
                                       "2-code step: a carry or borrow, which may leave the pair "
                                       "that the tied-off core keeps")
    if lat != lat_model:
        raise measure.MeasureError(f"the transistor run shows a latency of {lat} updates; the "
                                   f"model and the lock band use LATENCY[{mhz}][{corner!r}] = "
                                   f"{lat_model}")
    # 4. agreement
    figs, out = run_model(["--table", table_path, "--latency", str(lat), "--case", "agreement",
                           "--start", f"{c},{f0},{n}"], "agreement", run_dir, ["preset_skew_ps"])
    with open(os.path.join(out, "result.json")) as fh:
        rows = json.load(fh)["figures"]["slots"]
    err, gaps = agreement(r["eras"], rows, expect)
    # the model on the same table from reset through lock, then K = 4: the gear's dither
    gfigs, _ = run_model(["--table", table_path, "--latency", str(lat), "--case", "lock_time"],
                         "gear", run_dir, GEAR_FIGURES)
    print("# agreement, transistor against model skew per update up to the first crossing (ps): " +
          ", ".join(f"{a * 1e12:+.2f}/{b * 1e12:+.2f}" for a, b in zip(r["eras"], [expect] + [
              x["skew_ps"] * 1e-12 for x in rows])))
    # 5. power at tt
    power = None
    if corner == "tt":
        core = trun.mean_power(sig["t"], sig["ivdd"], vdd, sig["rx"], T)
        lp = logic_power.routed_power(os.path.join(run_dir, "dll_logic.vcd"), "dll_cosim/u_dll",
                                      8 * T * 1e9, os.path.join(run_dir, "logic_power"),
                                      flow.cores(), routed=routed)
        power = core * 1e3 + lp["logic_mw"]
    # figures
    print(f"lock_n = {n}")
    print(f"lock_coarse = {c}")
    print(f"lock_fine = {f_lock}")
    print(f"preset_fine = {f0}")
    print(f"delta_ps = {dl['delta_ps']:.3f}")
    print(f"hyst_ps = {dl['hyst_ps']:.3f}")
    print(f"leaf_skew_pp_ps = {dl['leaf_skew_pp_ps']:.3f}")
    print(f"fine_step_ps = {fstep * 1e12:.3f}")
    print(f"fine_fit_miss_ps = {t.fit_miss * 1e12:.2f}")
    print(f"latency = {lat}")
    print(f"logic_delay_ps = {t_logic * 1e12:.0f}")
    print(f"trun_n = {r['n']}")
    print(f"trun_cycles = {cycles}")
    print(f"trun_odd_edges = {len(r['odd_edges'])}")
    print(f"# far-leaf phases from the first launched edge: shortest {r['phase_min_t']:.3f} T; "
          f"shorter than {trun.SHORT_PHASE:.2f} T: {r['short_phases']}")
    print(f"trun_phase_min_t = {r['phase_min_t']:.4f}")
    print(f"trun_short_phases = {r['short_phases']}")
    print(f"trun_disturbed_decisions = {len(r['disturbed'])}")
    print(f"preset_skew_ps = {r['preset_skew'] * 1e12:.2f}")
    if r["flip"] is None:
        print("# the transistor run shows no flip of the decision: no static skew")
    else:
        sk, a, b = r["flip"]
        print(f"# static skew where the decision flips, between fine codes {a} and {b}")
        print(f"skew_ps = {sk * 1e12:.2f}")
    settle.print_run(srun, prefix="settle_")
    print(f"model_error_pct = {err:.2f}")
    print_gear(gfigs, freq)
    if power is not None:
        print(f"power_core_mw = {core * 1e3:.3f}")
        print(f"power_logic_mw = {lp['logic_mw']:.3f}")
        print(f"power_logic_clock_mw = {lp['clock_tree_mw']:.3f}")
        print(f"# the logic routed with the run's parameters: {lp['cells']} cells, {lp['flops']} "
              f"flops, {lp['clock_gates']} clock gates; {lp['compared_bits']} output bits of the "
              "replay equal to the RTL run's")
        print(f"power_mw = {power:.3f}")
    print(f"cpu_table_s = {cpu_table:.1f}")
    print(f"cpu_trun_s = {cpu_trun:.1f}")
    print(f"cpu_runs_s = {cpu_runs:.1f}")
    print(f"cpu_s = {spicerun.cpu_children():.1f}")
    return 0


def compare(dir_tied, dir_whole):
    """The transistor run's check (make trun-check): the far-leaf skew of every edge and the
    figures of the loop bench's run with the core's idle part tied off (dir_tied: bench
    loop_tied) against the same run on dll_core whole (dir_whole: bench loop at tt), the same
    table, preset and logic. Prints the largest and the mean difference of the skews, edge for
    edge from the second (the first is the line's start from zero, printed apart), and both
    runs' figures; fails when the runs do not have the same edges."""
    runs = []
    for d in (dir_tied, dir_whole):
        rows = np.loadtxt(os.path.join(d, "trun_skew.csv"), delimiter=",", skiprows=1, ndmin=2)
        with open(os.path.join(d, "command.log")) as fh:
            figs = dict(ln.split(" = ", 1) for ln in fh.read().splitlines()
                        if " = " in ln and not ln.startswith("#"))
        runs.append((rows, figs))
    (a, fa), (b, fb) = runs
    if a.shape != b.shape or np.max(np.abs(a[:, 0] - b[:, 0])) > 0.01:
        raise measure.MeasureError(f"the runs' far-leaf edges differ in number or place ({a.shape[0]} "
                                   f"and {b.shape[0]})")
    diff = a[:, 1] - b[:, 1]
    print(f"# transistor run, idle part tied off ({dir_tied}) against dll_core whole ({dir_whole}): "
          f"{a.shape[0]} far-leaf edges; the first, the line's start from zero, differs by "
          f"{diff[0]:+.2f} ps")
    print(f"trun_check_skew_diff_max_ps = {np.max(np.abs(diff[1:])):.3f}")
    print(f"trun_check_skew_diff_mean_ps = {np.mean(diff[1:]):.3f}")
    for k in ("lock_cycles", "latency", "skew_ps", "preset_skew_ps", "model_error_pct",
              "power_core_mw", "cpu_trun_s"):
        if k in fa or k in fb:
            print(f"# {k}: tied {fa.get(k, '-')}, whole {fb.get(k, '-')}")
    return 0


# the transistor run's check (make trun-check): bench loop_tied (idle part tied off) and bench
# loop (at tt: dll_core whole), side by side at tt
CHECK_CONFIG = """# written by `python3 benches/loop.py check config`: the sign-off configuration with
# bench loop_tied (bench loop with the core's idle part tied off at every corner; development
# runs, not the sign-off)
include = "signoff/deskew.toml"

[[bench]]
name = "loop_tied"
command = "python3 benches/loop.py tied"
cell = ["rx", "coarse_line", "tap_tree", "fine_line", "code_reg", "code_reg_load", "spine", "feed",
        "pd", "div8", "retimer"]
minutes = 120
"""

BENCH_NAMES = {"model": "model", "long": "loop_long", "600": "loop600", "tied": "loop_tied"}   # by the first
# argument; none: loop

# bench loop600, the loop bench at the band's other end (make loop-band writes this to
# build/band.toml and runs it at tt, ss and ff; outside CI, its results recorded)
BAND_CONFIG = """# written by `python3 benches/loop.py band config`: the sign-off configuration with
# bench loop600 (the loop bench's two runs at 600 MHz; development runs, not the sign-off)
include = "signoff/deskew.toml"

[[bench]]
name = "loop600"
command = "python3 benches/loop.py 600"
cell = ["rx", "coarse_line", "tap_tree", "fine_line", "code_reg", "code_reg_load", "spine", "feed",
        "pd", "div8", "retimer"]
minutes = 120
"""


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["model"]:
            sys.exit(model_bench())
        if sys.argv[1:] == ["band", "config"]:
            print(BAND_CONFIG, end="")
            sys.exit(0)
        if sys.argv[1:] == [f"{BAND_FREQ / 1e6:.0f}"]:
            sys.exit(main(BAND_FREQ))
        if sys.argv[1:] == ["tied"]:
            sys.exit(main(whole=False))
        if sys.argv[1:] == ["check", "config"]:
            print(CHECK_CONFIG, end="")
            sys.exit(0)
        if sys.argv[1:2] == ["compare"] and len(sys.argv) == 4:
            sys.exit(compare(sys.argv[2], sys.argv[3]))
        if sys.argv[1:2] == ["long"] and (sys.argv[2:] in ([], ["config"]) or
                                          (sys.argv[2:3] == ["analyse"] and len(sys.argv) == 4)):
            # bench loop_long, outside CI (benches/longloop.py); `long config` prints its
            # configuration, `long analyse RUN_DIR` reads a finished run again
            import longloop
            if sys.argv[2:] == ["config"]:
                print(longloop.CONFIG, end="")
                sys.exit(0)
            if sys.argv[2:3] == ["analyse"]:
                sys.exit(longloop.analyse_main(sys.argv[3]))
            sys.exit(longloop.main())
        if sys.argv[1:]:
            raise ValueError(f"unknown arguments {sys.argv[1:]}: none for bench loop, 'model' "
                             "for bench model, '600' for bench loop600 ('band config' prints its "
                             "configuration), 'long' for bench loop_long ('long config' prints "
                             "its configuration, 'long analyse RUN_DIR' reads a run again)")
        sys.exit(main())
    except (spicerun.BenchError, measure.MeasureError, ValueError, OSError,
            subprocess.TimeoutExpired, logic_power.PowerError, flow.FlowError) as exc:
        print(f"{BENCH_NAMES.get(sys.argv[1] if sys.argv[1:] else '', 'loop')} bench failed: {exc}",
              file=sys.stderr)
        sys.exit(1)
