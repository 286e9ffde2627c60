#!/usr/bin/env python3
"""Bench `loop`: the whole deskew loop on transistors, with the RTL acting in the run.

1. Line table at this corner (transistors, 800 MHz): one short sweep with every tap
   probed gives the tap delays tap(c) and, at one coarse code, the tree and fine
   delays at fine codes 0, 32 and 63:  D(c, f) = tap(c) + [tree + D2(f)].
2. Lock code: the smallest N whose N*T the line reaches with the fine code nearest
   mid-range; the preset is two fine steps short of it (the leaf early), averaging
   off (K = 1).
3. The whole transistor deck (dll_core: every analog block, the code line buffers)
   with the RTL (rtl/*.sv through tb/dll_cosim.sv) in Icarus under ngspice's
   d_cosim, 800 MHz through 50 ohm with 60 ps edges.
Prints:
  lock_cycles  reference cycles from the preset's arrival until the skew has reached
               its settled point and stays within the lock band for the rest of the run,
               dithering across it (a run that does not lock prints its length plus one)
  skew_ps      mean skew rx_out -> far leaf (50 % to 50 %) over the locked cycles (without
               lock: over the run's last quarter)
  cpu_s        CPU seconds of the transistor run (ngspice and Icarus)
and, for the record: the lock code, N, the fine step, the band, the dither of the settled skew.
"""
import os
import subprocess
import sys

import numpy as np

import linebench as lb
import measure
import spicerun

FREQ = 800e6
T = 1 / FREQ
TABLE_AT = 20          # coarse code of the table sweep
MARGIN_FINE = 8        # lock fine code kept this far from either end (no carry in this run)
PRESET_OFFSET = -2     # fine steps: preset two steps short of the lock code (leaf early)
BAND_STEPS = 3         # lock band +-3 fine steps: a bang-bang loop with one update of latency
                       # (dll_ctrl's header) dithers over about +-2 steps
RUN_CYCLES = 150       # reference cycles simulated after the settling time
RESET_NS = 2.0         # rst_n released 2 ns after the clock starts (reset held through the settling)
STEP_FRAC = 200        # largest time step T/200 (6.25 ps), as in the line sweeps


TABLE_FINE = [0, 8, 15, 16, 24, 31, 32, 40, 47, 48, 56, 63]


def line_table(vdd):
    """Tap delays, tree delay at TABLE_AT and D2 at the TABLE_FINE codes, on the line as it is in
    dll_core (code_reg's loads on the taps and fine nodes included)."""
    sched = [({TABLE_AT}, f) for f in TABLE_FINE]
    cycles = 2
    text, _ = lb.sweep_deck("table", FREQ, sched, cycles, code_reg_load=True)
    spicerun.run(text, "table")
    seg, tapd = lb.measure_sweep(lb.dat("table"), vdd, FREQ, sched, cycles)
    if np.any(np.diff(tapd) <= 0):
        raise measure.MeasureError("tap delays do not grow along the coarse line")
    tree = seg[0][0] - tapd[TABLE_AT]   # selected gate and tree, tap TABLE_AT -> tree_out
    d2 = np.array([x[1] for x in seg])
    if np.any(np.diff(d2) <= 0):
        raise measure.MeasureError("the fine delay does not grow with the code")
    return tapd, tree, d2


def lock_code(tapd, tree, d2):
    """(N, coarse, fine real-valued) with the fine code nearest mid-range."""
    codes = np.array(TABLE_FINE)
    best = None
    for n in range(1, 12):
        for c in range(len(tapd)):
            need = n * T - tapd[c] - tree
            if not d2[0] <= need <= d2[-1]:
                continue
            f = float(np.interp(need, d2, codes))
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
    dig = " ".join(["dupd"] + [f"df{i}" for i in range(5, -1, -1)] + [f"dc{i}" for i in range(63, -1, -1)])
    ana = " ".join(["upd_in"] + [f"fc{i}_in" for i in range(5, -1, -1)] +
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
                 " upd_in dec clk_log rx_out leaf0 leaf1 leaf2 leaf3 vpwr vss dll_core")
    lines.append(".control\nset num_threads=1\noption noinit")
    fc = " ".join(f"v(fc{i}_in)" for i in range(6))
    probes = f"v(rx_out) v(leaf3) v(upd_in) {fc} v(dec) v(clk_log)"
    lines.append(f"save {probes}")  # only what is measured: all nodes would take gigabytes
    lines.append(f"tran {step:.4e} {t_end:.6e} 0 {step:.4e} uic")
    lines.append(f"wrdata loop.dat {probes}")
    lines.append("echo loop_done = 1\n.endc\n.end\n")
    return "\n".join(lines)


def main():
    e = spicerun.env()
    vdd = e["vdd"]
    tapd, tree, d2 = line_table(vdd)
    fstep = (d2[-1] - d2[0]) / 63
    n, c, f = lock_code(tapd, tree, d2)
    f_lock = int(round(f))
    f0 = f_lock + PRESET_OFFSET
    print(f"# table: tap step {np.diff(tapd).mean() * 1e12:.1f} ps, tree {tree * 1e9:.3f} ns, "
          f"fine span {(d2[-1] - d2[0]) * 1e12:.1f} ps; lock N={n} coarse {c} fine {f:.1f}; preset fine {f0}")
    vvp = compile_rtl(c, f0, e["SIGNOFF_DIR"])
    log, cpu = spicerun.run(loop_deck(vvp, vdd), "loop", timeout_s=3 * 3600)
    measure.parse_figures(log, ["loop_done"])
    names = ["rx", "leaf", "upd"] + [f"fc{i}" for i in range(6)] + ["dec", "clk_log"]
    d = measure.read_wrdata(os.path.join(e["SIGNOFF_DIR"], "loop.dat"), names)
    t = d["time"]
    upd = measure.crossings(t, d["upd"], vdd / 2)
    if upd.size < 3:
        raise measure.MeasureError("the logic sent fewer than three code updates")
    t_preset = upd[0]                                   # the preset's codes reach code_reg
    rx = measure.crossings(t, d["rx"], vdd / 2)
    leaf = measure.crossings(t, d["leaf"], vdd / 2)
    lt, skew = measure.wrap_skew(rx, leaf, T)
    keep = lt > t_preset + 4 * T                        # edges launched after the preset applied
    lt, skew = lt[keep], skew[keep]
    band = BAND_STEPS * fstep
    try:
        cyc, settled = measure.lock_cycle(skew, band)
        lock_cycles = int(round((lt[cyc] - t_preset) / T))
        locked = skew[cyc:]
    except measure.MeasureError as exc:
        # not locked within the run: the figure is the run's length after the preset plus one
        # (the lock takes longer than that), and the skew is the mean of the run's last quarter
        print(f"# not locked: {exc}")
        lock_cycles = int(round((lt[-1] - t_preset) / T)) + 1
        locked = skew[-(skew.size // 4):]
    # fine code history (for the record)
    codes = sum(((d[f"fc{i}"] > vdd / 2).astype(int) << i) for i in range(6))
    print(f"# fine code: preset {f0}, final {int(codes[-1])}, range after preset "
          f"{int(codes[t > t_preset].min())}..{int(codes[t > t_preset].max())}")
    print(f"# settled skew dither {np.ptp(locked) * 1e12:.1f} ps p-p over {locked.size} cycles; band "
          f"+-{band * 1e12:.1f} ps")
    np.savetxt(os.path.join(e["SIGNOFF_DIR"], "skew.csv"),
               np.column_stack([(lt - t_preset) / T, skew * 1e12]), delimiter=",",
               header="cycles_after_preset,skew_ps", comments="")
    print(f"lock_n = {n}")
    print(f"lock_coarse = {c}")
    print(f"lock_fine = {f_lock}")
    print(f"fine_step_ps = {fstep * 1e12:.3f}")
    print(f"lock_cycles = {lock_cycles}")
    print(f"skew_ps = {locked.mean() * 1e12:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.BenchError, measure.MeasureError, ValueError, OSError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
