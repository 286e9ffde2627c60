"""Bench `loop_long` (development, outside CI): the whole closed loop on transistors, from the
preset through lock and past the lock flag (a whole closed-loop run on transistors to two dither
periods is a make target whose results are recorded, failures too: design document, Benches and
the loop in two runs; design review E4, F1, F2).

Run: `python3 benches/loop.py long` under `signoff sim` with a configuration that holds bench
loop_long (`python3 benches/loop.py long config` prints one; the Makefile's loop-long-ss target
writes it to build/longloop.toml and runs it at ss). `python3 benches/loop.py long analyse
RUN_DIR` reads a finished run's folder again and prints the long run's figures (analyse_main). Benches share no results, so this one
measures what it needs itself, every ngspice process after the one before (one at a time):
1. The line's table at 800 MHz and the detector's offset delta and hysteresis (as bench loop's
   step 1), the lock point and the preset two fine steps short of it (settle.lock_point).
2. The settling run (benches/settle.py: the line with code_reg behavioural, the rest on
   transistors, the RTL in d_cosim) from the preset, as bench loop runs it: its lock count
   (lock_cycles), its dither and its first slot.
3. The model on the run's own table (model/run.py case lock_time: from reset through lock, then
   K = 4): the gear's settling after the flag and its dither period (model_gear_* figures).
4. The long transistor run (benches/trun.py's deck: the whole core with the RTL in d_cosim, from
   the logic's reset at the preset, K = 1 until the logic's lock flag, K = 1 << KSEL = 4 after
   it), its length fixed by count (run_length): the earliest flag (LOCK_SLOTS slots from the
   run's first slot), the model's settling and GEAR_PERIODS + MARGIN_PERIODS of its periods at
   K = 4; never shorter than the settling run's lock cycle plus (2 + MARGIN_PERIODS) of its
   dither periods at K = 1. One ngspice thread, trap,
   largest step T/200. The logic writes its VCD (tb/dll_cosim.sv's +vcd), from which the cycle
   where dll_ctrl's lock flag rises is read (dll_cosim brings the flag to no port).

What it prints for the long run (long_figures), beside the settling run's own figures
(settle.print_run, prefix settle_, and lock_cycles as bench loop prints it):
  long_lock_cycles     reference cycles from the preset's arrival at the far leaf until the skew
                       stays in lock for the rest of the run: the definition of lock_cycles
                       (measure.dither_lock over the far-leaf edges with the fine code each
                       carried, band +-(L + 1) fine steps, two whole dither periods after it);
                       the run's length plus one when it does not lock
  long_lock_flag_cycles  reference cycles from the preset's arrival to the clk_log edge where
                       the logic's lock flag rises (none printed when it does not rise in the run)
  dither set           the fine codes the far leaf carried from lock to the end of the run, with
                       the cycles and visits of each (dither_set)
  long_skew_ps         the static skew where the decision first flips from 1 to 0 (trun.flip_skew:
                       bench loop's skew_ps), and every flip of the run both ways (flips)
  long_short_phases    far-leaf phases shorter than trun.SHORT_PHASE T from the first launched
                       edge (expected 0)
  long_gear_*          the dither once the gear has engaged, from the flag's edge on
                       (model/loop.py gear_dither over the far-leaf edges and their fine codes):
                       long_gear_dither_pp_ps, _codes (and _code_lo, _code_hi), _period_updates,
                       long_gear_settle_cycles, long_gear_dither_periods; the K = 1 figures
                       (dither set, long_dither_pp_ps, its period, latency, flips) are read up
                       to the flag
  cpu_s                every ngspice run and compilation of the bench, and its parts
The bench fails after printing what it measured when a check fails: a correction of the wrong
sign or size, the preset not read within 0.7 step of the table, a far-leaf edge lost, no latency
that fits the decisions or another than the one bench loop uses, no lock, a short phase.
"""
import math
import os
import sys

import numpy as np

import delta as delta_bench
import linebench as lb
import logic_power
import measure
import settle
import spicerun
import trun

FREQ = 800e6
T = 1 / FREQ
MARGIN_PERIODS = 1      # dither periods of the settling run past its lock and two periods: a
                        # transistor loop that locks a period later than the settling run, or
                        # whose period is up to half as long again, still shows two whole periods;
                        # at ss (the settling run of the `.ci/run` on commit 8b6d4d3: lock 41,
                        # first slot 17.9, period 10 updates) it also takes the run past the
                        # earliest slot at which the logic's lock flag can rise (LOCK_SLOTS)
LOCK_SLOTS = 32         # dll_lock's N_LOCK: the flag rises at the earliest at the 32nd slot
KSEL = 2                # the logic's K after lock, 1 << KSEL = 4 (the register's value out of reset)
GEAR_PERIODS = 2        # whole dither periods at K = 4 read past the lock flag (model/loop.py
                        # gear_dither, as the model's lock_time case reads them)
LOGIC_SCOPE = "dll_cosim/u_dll"
RATE_CPU_S_NS = (11.0, 20.0)   # CPU s a simulated ns on the whole core, one thread: bench loop's
                               # transistor run alone (977 s for 89.5 ns at ss, development run on
                               # the tree of commit 8b6d4d3) and with neighbours (about 20)
SETUP_CPU_S = 150.0     # the whole core's set-up in hsa mode (about)
TIMEOUT_S = 10 * 3600   # a guard on the ngspice process; the run's length is set by count
GEAR_MODEL_FIGURES = ["gear_settle_updates", "gear_dither_period_updates", "gear_dither_pp_ps",
                      "gear_dither_codes"]   # the model's lock_time case on the run's own table


# ---- analysis (no ngspice: tests/test_longloop.py) -------------------------------------------

def run_length(lock_cycles, first_slot, period_updates, margin_periods=MARGIN_PERIODS,
               first_slot_run=trun.FIRST_SLOT, gear=None, lock_slots=LOCK_SLOTS):
    """Reference cycles of the long transistor run from the clock's start (trun.deck's `cycles`),
    from the settling run's result: its lock cycle and first slot (both counted from the preset's
    arrival at the far leaf) and its dither period in updates (8 reference cycles each). The lock
    and the two periods after it, counted from the settling run's first slot, are placed after the
    transistor run's first slot (first_slot_run cycles from the clock's start, trun.FIRST_SLOT),
    and margin_periods more periods follow.
    gear: (settle, period), the model's updates from the lock flag until the gear's dither is
    steady and that dither's period in updates (the model's lock_time case on the bench's own
    table, gear_settle_updates and gear_dither_period_updates): the run then lasts at least to
    the earliest flag (lock_slots updates from the run's first slot, a window that starts there),
    then the settling and GEAR_PERIODS + margin_periods of those periods, so that the dither at
    K = 1 << KSEL shows whole periods past the flag."""
    if not (lock_cycles >= 0 and first_slot >= 0 and period_updates > 0 and margin_periods >= 0):
        raise measure.MeasureError("run_length: a lock cycle, a first slot and a positive dither "
                                   "period are needed")
    period = 8 * period_updates
    k1 = int(first_slot_run + math.ceil(lock_cycles - first_slot + (2 + margin_periods) * period))
    if gear is None:
        return k1
    settle_g, period_g = gear
    if not (settle_g >= 0 and period_g > 0):
        raise measure.MeasureError("run_length: the gear's settling and a positive period are "
                                   "needed")
    k4 = int(first_slot_run + 8 * lock_slots +
             math.ceil(8 * (settle_g + (GEAR_PERIODS + margin_periods) * period_g)))
    return max(k1, k4)


def edge_codes(leaf_t, skews, arrivals, codes, medians):
    """The fine code each far-leaf edge carried: era k (from arrivals[k] to arrivals[k + 1]; era -1
    before arrivals[0]) carries codes[k + 1] (codes[0] the preset). The first edge of an era may
    still carry the code before it: it takes the earlier era's code when its skew lies nearer that
    era's median skew (medians[k + 1], medians[0] the preset's era, trun.era_skews) than its own
    era's. Returns an int array, one code an edge."""
    lt = np.asarray(leaf_t, dtype=float)
    s = np.asarray(skews, dtype=float)
    med = np.asarray(medians, dtype=float)
    if len(codes) != len(arrivals) + 1 or med.size != len(codes):
        raise measure.MeasureError("edge_codes: one code and one median an era, the preset's first")
    era = np.searchsorted(np.asarray(arrivals, dtype=float), lt, side="right")   # 0: the preset's
    out = np.array([codes[k] for k in era], dtype=int)
    for k in range(1, len(codes)):
        sel = np.nonzero(era == k)[0]
        if sel.size == 0:
            continue
        i = sel[0]
        if np.isfinite(med[k - 1]) and np.isfinite(med[k]) and \
                abs(s[i] - med[k - 1]) < abs(s[i] - med[k]):
            out[i] = codes[k - 1]
    return out


def lock_count(skews, codes, band, periods=2):
    """Lock of the run by the definition of lock_cycles (settle.lock_figures on measure.dither_lock):
    skews and codes one a far-leaf edge, edge 0 the preset's arrival, band the lock band (s).
    Returns dither_lock's dict with "lock_cycles" (the edge from which it is locked, or the run's
    length plus one when it does not lock) and, when locked, "dither_pp" and "settled_mean" (s)."""
    s = np.asarray(skews, dtype=float)
    lk = measure.dither_lock(s, codes, band, periods)
    out = dict(lk)
    if lk["index"] is None:
        out["lock_cycles"] = int(s.size) + 1
        return out
    i = lk["index"]
    out.update({"lock_cycles": int(i), "dither_pp": float(np.ptp(s[i:])),
                "settled_mean": float(s[i:].mean())})
    return out


def dither_set(codes, start):
    """The fine codes visited from edge `start` to the end and how often: [(code, edges, visits)]
    in code order; a visit is a run of consecutive edges with that code. Fails when no edge is
    left."""
    c = np.asarray(codes)[int(start):]
    if c.size == 0:
        raise measure.MeasureError("dither_set: no edge from the start given")
    if np.any(c != np.round(c)):
        raise measure.MeasureError("dither_set: a code is not whole")
    c = c.astype(int)
    firsts = np.concatenate([[0], np.nonzero(np.diff(c))[0] + 1])
    out = []
    for code in sorted(set(c.tolist())):
        out.append((code, int(np.count_nonzero(c == code)), int(np.count_nonzero(c[firsts] == code))))
    return out


def flips(decisions, codes, eras, lat):
    """Every flip of the decision in a run: (slot k, direction, skew, code before, code after) for
    each k where d_k differs from d_(k-1); d_k answers era index m = k - lat (eras[0] the preset's,
    codes[0] the preset), and the flip lies between eras m - 1 and m: direction +1 (1 then 0)
    where the code stepped up into era m, -1 (0 then 1) where it stepped down. The skew is the mean
    of the two eras' skews (design document, Benches and the loop in two runs). Flips whose eras are outside the run, have no
    edge or are not one code apart in the flip's direction are left out."""
    d = np.asarray(decisions, dtype=int)
    e = np.asarray(eras, dtype=float)
    f = np.asarray(codes, dtype=int)
    out = []
    for k in range(1, d.size):
        if d[k] == d[k - 1]:
            continue
        m = k - lat
        if m < 1 or m >= e.size or m >= f.size:
            continue
        direction = 1 if d[k - 1] == 1 else -1
        if f[m] - f[m - 1] != direction or not (np.isfinite(e[m]) and np.isfinite(e[m - 1])):
            continue
        out.append((k, direction, float((e[m - 1] + e[m]) / 2), int(f[m - 1]), int(f[m])))
    return out


def lock_flag_rise(changes, scale):
    """The time (s) of the first rise of a one-bit flag from its VCD changes [(time, value)]
    (logic_power.read_vcd), or None when it never rises."""
    prev = None
    for t, v in changes:
        if v == "1" and prev != "1":
            return t * scale
        prev = v
    return None


def long_figures(sig, period, delta, expect, step, band, hyst, d_min, lat_model, t_flag=None):
    """The long transistor run's figures from trun.read's signals (module docstring); `band` the
    lock band (s), the other arguments as trun.analyse's. t_flag: the time (s) at which the
    logic's lock flag rose (lock_flag_rise), after which the gear runs at K = 1 << KSEL: the
    slots up to the flag's (K = 1) carry the checks of every decision's correction, the latency
    and the flips; after it a correction is at most 2 codes, and the edges from the flag on give
    the gear's dither (model/loop.py gear_dither: "gear" in the figures, or a failed check when
    it finds fewer than GEAR_PERIODS whole periods). The dither at K = 1 is read from lock to
    the flag. Returns (figures dict, [failed checks]): a check that fails is listed, and the
    figures it does not bear on are still measured."""
    from model import loop as mloop
    fails = []
    t, rx = sig["t"], sig["rx"]
    leaf = sig["leaf"][sig["leaf"] > rx[0] + d_min]
    n = trun.count_n(rx, leaf, period)
    i0 = trun.first_slot_index(sig["clk"], trun.release_time(period))
    rec = trun.slot_record(t, sig["clk"], sig["upd"], sig["dec"], sig["codes"], i0)
    preset = int(sig["codes"][np.searchsorted(t, sig["clk"][i0]) - 1])
    codes = [preset] + [f for _, _, f in rec]
    dec = [d for _, d, _ in rec]
    corr = [codes[k + 1] - codes[k] for k in range(len(rec))]
    # slots at K = 1: up to the one where the flag rose (dll_track sees the flag from the next
    # slot on; the flag's time from the logic's VCD lies within a few ps of its slot's edge)
    ks = len(rec) if t_flag is None else sum(1 for tk, _, _ in rec if tk <= t_flag + period)
    wrong = [k for k in range(ks) if corr[k] != (1 if dec[k] else -1)]
    if wrong:
        fails.append(f"corrections of the wrong sign or size at slots {wrong}")
    big = [k for k in range(ks, len(rec)) if abs(corr[k]) > 2]
    if big:
        fails.append(f"corrections of more than 2 codes after the lock flag at slots {big}")
    upd_after = [sig["upd"][sig["upd"] > tk][0] for tk, _, _ in rec]
    arrivals = [u + (n + 0.5) * period for u in upd_after]
    lt, sk = measure.wrap_skew(rx, leaf, period)
    cyc = np.round((lt - lt[0]) / period).astype(int)
    if np.any(np.diff(cyc) != 1):
        raise measure.MeasureError("the far leaf's edges are not one a cycle (an edge lost or added)")
    eras, every = trun.era_skews(lt, sk, arrivals)
    try:
        preset_read = measure.preset_reading(lt, sk, lt[3], arrivals[0], expect, step)
    except measure.MeasureError as exc:
        preset_read = None
        fails.append(str(exc))
    dec1, codes1, eras1 = dec[:ks], codes[:ks + 1], eras[:ks + 1]
    try:
        lat, disturbed = trun.latency(dec1, eras1, delta, edges=every[:ks + 1], outlier=2 * step,
                                      hyst=hyst)
    except measure.MeasureError as exc:
        lat, disturbed = None, []
        fails.append(str(exc))
    if lat is not None and lat != lat_model:
        fails.append(f"the run shows a latency of {lat} updates; its lock band uses {lat_model}")
    use_lat = lat if lat is not None else lat_model
    try:
        first_flip = trun.flip_skew(dec1, codes1, eras1, use_lat)
    except measure.MeasureError as exc:
        first_flip = None
        fails.append(str(exc))
    all_flips = flips(dec1, codes1, eras1, use_lat)
    fine = edge_codes(lt, sk, arrivals, codes, eras)
    lk = lock_count(sk, fine, band)
    if lk["index"] is None:
        fails.append("the run does not lock (no two whole dither periods inside the band after a "
                     "crossing)")
    i_flag = lt.size if t_flag is None else int(np.searchsorted(lt, t_flag))
    gear = None
    if lk["index"] is not None and t_flag is not None:
        i = lk["index"]
        if i_flag <= i:
            fails.append("the lock flag rose before the run's lock: no dither at K = 1 before it")
        else:
            # the dither at K = 1: from lock to the flag
            cr = [x for x in lk["crossings"] if i <= x < i_flag]
            lk["dither_pp"] = float(np.ptp(sk[i:i_flag]))
            lk["periods"] = len(cr) - 1 if cr else 0
            lk["period_cycles"] = float(np.mean(np.diff(cr))) if len(cr) > 1 else None
    if t_flag is not None:
        try:
            g = mloop.gear_dither(sk[i_flag:] * 1e12, fine[i_flag:], GEAR_PERIODS)
            gear = {"pp": g["pp_ps"] * 1e-12, "code_lo": g["code_lo"], "code_hi": g["code_hi"],
                    "period_updates": g["period"] / 8, "settle_cycles": g["settle"],
                    "periods": g["whole"], "cycles": int(lt.size - i_flag)}
        except ValueError as exc:
            fails.append(f"no dither at K = {1 << KSEL} after the lock flag: {exc}")
    dset = dither_set(fine[:i_flag], lk["index"]) if lk["index"] is not None and \
        lk["index"] < i_flag else []
    ph = measure.phases(leaf, sig["leaf_fall"], leaf[0])
    short = int(np.count_nonzero(ph < trun.SHORT_PHASE * period))
    if short:
        fails.append(f"{short} far-leaf phases shorter than {trun.SHORT_PHASE:.2f} T")
    fig = {"n": n, "latency": lat, "disturbed": disturbed, "slots": len(rec), "codes": codes,
           "decisions": dec, "eras": eras, "preset_skew": preset_read, "first_flip": first_flip,
           "flips": all_flips, "lock": lk, "dither_set": dset, "edge_codes": fine, "gear": gear,
           "k1_slots": ks,
           "cycles": cyc, "skews": sk, "leaf_t": lt, "edges": int(lt.size),
           "first_slot_cycles": float((sig["clk"][i0] - lt[0]) / period),
           "slot_times": [tk for tk, _, _ in rec],
           "phase_min_t": float(ph.min() / period), "short_phases": short}
    return fig, fails


# ---- the bench (ngspice) -----------------------------------------------------------------------

CONFIG = """# written by `python3 benches/loop.py long config` (the Makefile's loop-long-ss target writes it
# to build/longloop.toml): the sign-off configuration with the long closed-loop run on transistors
# (benches/longloop.py), a development bench outside CI
include = "signoff/deskew.toml"

[[bench]]
name = "loop_long"
command = "python3 benches/loop.py long"
cell = ["rx", "coarse_line", "tap_tree", "fine_line", "code_reg", "code_reg_load", "spine", "feed", "pd",
        "div8", "retimer"]
minutes = 600
"""


def table_and_delta(run_dir):
    """The line's table at 800 MHz and delta, one ngspice process after the other. Returns
    (table document path, Table, delta dict)."""
    import loop
    vdd = spicerun.env()["vdd"]
    t = lb.measure_table(lb.table_plan(FREQ), "table800")[0][int(round(FREQ))]
    if t.d1 is None or t.d2_fit is None:
        raise measure.MeasureError("the table lacks D1 at every code or the fitted fine line")
    if not t.grows:
        raise measure.MeasureError("the fine delay does not grow with the code")
    dl = delta_bench.measure_delta(FREQ, "delta800")
    e = spicerun.env()
    path = loop.write_table_doc([(vdd, t)], FREQ, e["SIGNOFF_CORNER"], dl["delta_ps"], run_dir,
                                "table800.json", dl["hyst_ps"])
    return path, t, dl


def main():
    import loop
    e = spicerun.env()
    vdd, corner, run_dir = e["vdd"], e["SIGNOFF_CORNER"], e["SIGNOFF_DIR"]
    lat_model = loop.LATENCY[round(FREQ / 1e6)][corner]
    t_logic = loop.logic_delay(corner)
    c0 = spicerun.cpu_children()
    # 1. table and delta
    table_path, _, dl = table_and_delta(run_dir)
    cpu_table = spicerun.cpu_children() - c0
    table = settle.mline.load(table_path)
    n, c, f_real = settle.lock_point(table, FREQ, loop.MARGIN_FINE)
    f_lock = int(round(f_real))
    f0 = f_lock + loop.PRESET_OFFSET
    fstep = settle.band_step(table, c, f_real, lat_model)
    band = (lat_model + 1) * fstep
    expect = table.delay(c, f0) * 1e-12 - n * T
    print(f"# long loop run at {corner}, 800 MHz, K = 1 until the lock flag, then K = {1 << KSEL}; table: lock N={n} coarse {c} fine "
          f"{f_real:.2f}; preset fine {f0}, {expect * 1e12:.2f} ps by the table; delta "
          f"{dl['delta_ps']:.3f} ps, hysteresis {dl['hyst_ps']:.3f} ps; fine step {fstep * 1e12:.3f} "
          f"ps, band +-{band * 1e12:.2f} ps (L = {lat_model})")
    print("# table D(c, f) - N*T (ps): " + ", ".join(
        f"{f}: {table.delay(c, f) - n * T * 1e12:.1f}"
        for f in range(max(0, f0 - 3), min(63, f_lock + 6) + 1)))
    # 2. the settling run
    c1 = spicerun.cpu_children()
    try:
        srun = settle.settling_run(table_path, n, c, f0, lat_model, t_logic, "settle")
    except settle.LatencyError as exc:
        srun = exc.result
        print(f"# the settling run's latency differs from L = {lat_model}: {exc}")
    cpu_settle = spicerun.cpu_children() - c1
    settle.print_run(srun, prefix="settle_")
    if not srun["locked"]:
        raise measure.MeasureError("the settling run does not lock: no length for the long run")
    s_set = dither_set(srun["code"], int(np.searchsorted(srun["cycles"], srun["lock_cycles"])))
    print("# settling run: dither set from lock (code: edges/visits) "
          + ", ".join(f"{a}: {b}/{v}" for a, b, v in s_set))
    # 3. the model on this table (lock_time case, from reset, K = 4 after lock): the gear's
    # settling and dither period after the flag, which size the long run
    gm, _ = loop.run_model(["--table", table_path, "--latency", str(lat_model), "--case",
                            "lock_time"], "gear_model", run_dir, GEAR_MODEL_FIGURES)
    cpu_model = gm["cpu_s"]
    for k in GEAR_MODEL_FIGURES:
        print(f"model_{k} = {gm[k]:.4f}")
    # 4. the long transistor run
    cycles = run_length(srun["lock_cycles"], srun["first_slot"], srun["period_updates"],
                        gear=(gm["gear_settle_updates"], gm["gear_dither_period_updates"]))
    sim_ns = (trun.CLOCK_START + (cycles + 0.5) * T) * 1e9
    lo, hi = (SETUP_CPU_S + r * sim_ns for r in RATE_CPU_S_NS)
    flag_at = trun.FIRST_SLOT + 8 * (LOCK_SLOTS - 1)
    print(f"# long transistor run: {cycles} reference cycles ({sim_ns:.1f} ns): the earliest lock "
          f"flag ({LOCK_SLOTS} slots from the run's first slot, {trun.FIRST_SLOT}), the model's "
          f"{gm['gear_settle_updates']:.0f} updates of the gear's settling and (2 + "
          f"{MARGIN_PERIODS}) x {gm['gear_dither_period_updates']:.0f} updates of its dither at "
          f"K = {1 << KSEL}; at least the settling run's lock {srun['lock_cycles']} - first slot "
          f"{srun['first_slot']:.1f} + (2 + {MARGIN_PERIODS}) x {8 * srun['period_updates']:.0f} "
          f"cycles; expected {lo:.0f} to {hi:.0f} CPU s, 3.3 to 5 GB")
    if cycles < flag_at + 1:
        print(f"# the logic's lock flag cannot rise before cycle {flag_at} (its {LOCK_SLOTS}th "
              "slot): the run ends before it")
    vvp = loop.compile_rtl(c, f0, run_dir, ksel=KSEL)
    text, _ = trun.deck(vvp, vdd, T, cycles, c, f0, t_logic, vcd=True)
    print(f"# the logic's outputs reach the code-line buffers {t_logic * 1e12:.0f} ps after "
          f"clk_log (benches/logic_timing.py at {corner})")
    log, cpu_long = spicerun.run(text, "trun_long", TIMEOUT_S)
    measure.parse_figures(log, ["trun_done"])
    os.replace(os.path.join(run_dir, "dll_logic.vcd"), os.path.join(run_dir, VCD))
    fails = analyse_run(run_dir, vdd, table_path, lat_model, srun["first_slot"])
    print(f"cpu_table_s = {cpu_table:.1f}")
    print(f"cpu_settle_s = {cpu_settle:.1f}")
    print(f"cpu_model_s = {cpu_model:.1f}")
    print(f"cpu_long_s = {cpu_long:.1f}")
    print(f"cpu_s = {spicerun.cpu_children():.1f}")
    if fails:
        raise measure.MeasureError("the long run fails: " + "; ".join(fails))
    return 0


DAT = "trun.dat"              # the waveforms that trun.deck writes
VCD = "trun_long_logic.vcd"   # the logic's VCD of the long run (tb/dll_cosim.sv's +vcd, renamed)


def analyse_run(run_dir, vdd, table_path, lat_model, settle_first_slot=None):
    """The long run's figures from its run folder: the waveforms (DAT), the logic's VCD (VCD) and
    the table document the run was sized on (table_path, with delta and the hysteresis as it
    keeps them, to 0.001 ps); prints
    them (print_long), writes trun_long_skew.csv, and returns the failed checks. The run's length
    is read back from its waveforms."""
    import loop
    table = settle.mline.load(table_path)
    n, c, f_real = settle.lock_point(table, FREQ, loop.MARGIN_FINE)
    f0 = int(round(f_real)) + loop.PRESET_OFFSET
    fstep = settle.band_step(table, c, f_real, lat_model)
    expect = table.delay(c, f0) * 1e-12 - n * T
    sig = trun.read(os.path.join(run_dir, DAT), vdd)
    cycles = int(round((sig["t"][-1] - trun.CLOCK_START) / T - 0.5))
    vcd = logic_power.read_vcd(os.path.join(run_dir, VCD), LOGIC_SCOPE)
    if "lock" not in vcd.vars:
        raise measure.MeasureError(f"no lock flag in scope {LOGIC_SCOPE} of the logic's VCD")
    t_flag = lock_flag_rise(vcd.vars["lock"][1], vcd.scale)
    fig, fails = long_figures(sig, T, table.offset_ps * 1e-12, expect, fstep,
                              (lat_model + 1) * fstep, table.hyst_ps * 1e-12,
                              0.5 * table.delay(0, 0) * 1e-12, lat_model, t_flag)
    if t_flag is None:
        fails.append("the logic's lock flag does not rise in the run: no dither with the gear "
                     "engaged")
    lb.write_table(os.path.join(run_dir, "trun_long_skew.csv"),
                   "cycles_after_preset,skew_ps,fine_code",
                   [(int(a), float(b * 1e12), int(f)) for a, b, f in
                    zip(fig["cycles"], fig["skews"], fig["edge_codes"])])
    print_long(fig, cycles, t_flag, settle_first_slot)
    return fails


def analyse_main(run_dir):
    """`loop.py long analyse RUN_DIR`: the long run's figures again from a finished run folder of
    bench loop_long (its header's supply, its table document table800.json, DAT and VCD), with no
    simulation; the settling run's and the CPU figures stay in that run's command.log."""
    import loop
    vdd = spicerun.header_vdd(os.path.join(run_dir, "header.spice"))
    table_path = os.path.join(run_dir, "table800.json")
    corner = settle.mline.load(table_path).corner
    print(f"# bench loop_long's long run at {corner}, analysed again from {run_dir}")
    fails = analyse_run(run_dir, vdd, table_path, loop.LATENCY[corner])
    if fails:
        raise measure.MeasureError("the long run fails: " + "; ".join(fails))
    return 0


def print_long(fig, cycles, t_flag, settle_first_slot=None):
    """The long run's figures (module docstring), times in ps, cycles from the preset's arrival."""
    lk = fig["lock"]
    print(f"# long transistor run, the whole core on transistors with the RTL ({cycles} reference "
          f"cycles, {fig['edges']} far-leaf edges from the preset's arrival, {fig['slots']} slots): "
          f"first slot {fig['first_slot_cycles']:.1f} cycles after the preset's arrival"
          + ("" if settle_first_slot is None else f" (settling run {settle_first_slot:.1f})"))
    print("# fine code per update: " + " ".join(str(x) for x in fig["codes"]))
    print("# decisions per slot: " + "".join(str(x) for x in fig["decisions"]))
    if fig["disturbed"]:
        print(f"# decisions at slots {fig['disturbed']} answer a far-leaf edge disturbed by a code "
              "change (design review E1)")
    print(f"# crossings at cycles {lk['crossings']}; whole dither periods after lock {lk['periods']}")
    print(f"long_n = {fig['n']}")
    if fig["latency"] is not None:
        print(f"long_latency = {fig['latency']}")
    if fig["preset_skew"] is not None:
        print(f"long_preset_skew_ps = {fig['preset_skew'] * 1e12:.2f}")
    print(f"long_cycles = {cycles}")
    print(f"long_lock_cycles = {lk['lock_cycles']}")
    if t_flag is None:
        print("# the logic's lock flag does not rise in the run")
    else:
        k = int(np.argmin(np.abs(np.asarray(fig["slot_times"]) - t_flag)))
        print(f"# the logic's lock flag rises at {t_flag * 1e9:.3f} ns, at slot {k}")
        print(f"long_lock_flag_cycles = {(t_flag - fig['leaf_t'][0]) / T:.1f}")
    if lk["index"] is not None:
        print("# dither set from lock (code: edges/visits) "
              + ", ".join(f"{a}: {b}/{v}" for a, b, v in fig["dither_set"]))
        print(f"long_dither_code_lo = {fig['dither_set'][0][0]}")
        print(f"long_dither_code_hi = {fig['dither_set'][-1][0]}")
        print(f"long_dither_pp_ps = {lk['dither_pp'] * 1e12:.2f}")
        if lk["period_cycles"] is not None:
            print(f"long_dither_period_updates = {lk['period_cycles'] / 8:.2f}")
        print(f"long_settled_mean_ps = {lk['settled_mean'] * 1e12:.2f}")
    g = fig["gear"]
    if g is not None:
        print(f"# after the lock flag, K = {1 << KSEL}: {g['cycles']} far-leaf edges; the dither "
              f"is steady {g['settle_cycles']} cycles after the flag, {g['periods']} whole periods "
              "from there (model/loop.py gear_dither)")
        print(f"long_gear_dither_pp_ps = {g['pp'] * 1e12:.2f}")
        print(f"long_gear_dither_codes = {g['code_hi'] - g['code_lo']}")
        print(f"long_gear_dither_code_lo = {g['code_lo']}")
        print(f"long_gear_dither_code_hi = {g['code_hi']}")
        print(f"long_gear_dither_period_updates = {g['period_updates']:.2f}")
        print(f"long_gear_settle_cycles = {g['settle_cycles']}")
        print(f"long_gear_dither_periods = {g['periods']}")
    for k, direction, s, a, b in fig["flips"]:
        print(f"#   flip at slot {k} ({'1 to 0' if direction > 0 else '0 to 1'}) between fine codes "
              f"{a} and {b}: {s * 1e12:+.2f} ps")
    if fig["flips"]:
        print(f"long_flip_mean_ps = {np.mean([x[2] for x in fig['flips']]) * 1e12:.2f}")
    if fig["first_flip"] is not None:
        sk, a, b = fig["first_flip"]
        print(f"# static skew where the decision first flips, between fine codes {a} and {b}")
        print(f"long_skew_ps = {sk * 1e12:.2f}")
    print(f"# far-leaf phases from the first launched edge: shortest {fig['phase_min_t']:.3f} T")
    print(f"long_phase_min_t = {fig['phase_min_t']:.4f}")
    print(f"long_short_phases = {fig['short_phases']}")
