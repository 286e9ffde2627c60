#!/usr/bin/env python3
"""Entry point of the deskew loop's model: builds the logic's RTL (rtl/*.sv, top dll_ctrl) in
Icarus and runs one case of the sampled loop around it with cocotb (tb/cocotb/).

  python3 model/run.py --table T.json --case lock_time   [--latency L] [--out DIR]
  python3 model/run.py --table T.json --case supply_step [--latency L] [--out DIR]
  python3 model/run.py --table T.json --case cal_phases  [--latency L] [--out DIR]
  python3 model/run.py --table T.json --case agreement --start C,F0,N [--latency L] [--out DIR]
  python3 model/run.py --case logic [--out DIR]

Case agreement (tb/cocotb/agree_case.py) starts the logic at the preset (C, F0), tracking at
K = 1, and writes the model's far-leaf skew per slot to DIR/result.json (figures.slots), for the
loop bench's comparison with its transistor run; it prints preset_skew_ps, kind_violations and
cpu_s.

Model cases print their figures as `name = value` lines (tb/cocotb/model_cases.py says which),
then table_freq_mhz (the frequency that the table was measured at) and cpu_s, the CPU seconds of
the build and the simulation. The logic bench prints one line a case (PASS or FAIL, why, and its
CPU seconds; every check of every case goes to DIR/checks.txt), lists the known misses (they
count as failures), then cpu_s and, last, `failures = N` (tb/cocotb/logic_cases.py).

Exit status: 0 when the case ran, whatever its figures; 1 when it could not run (a table that
is missing or garbled, a build or simulation that failed, a result that is missing or
unreadable, a model case that could not reach its starting point). Logs, the simulator build
and result.json go to DIR (default build/model/CASE).
"""
import argparse
import glob
import json
import logging
import os
import resource
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TBDIR = os.path.join(ROOT, "tb", "cocotb")
for p in (TBDIR, ROOT):
    if p not in sys.path:
        sys.path.insert(0, p)

from model import line  # noqa: E402
from model import loop as mloop  # noqa: E402

MODEL_CASES = ("lock_time", "supply_step", "cal_phases")
SEED = 1


class RunError(RuntimeError):
    pass


def simulate(module, testcase, out, env):
    """Build dll_ctrl and run the cocotb module (only `testcase` if given); the result document
    that the module wrote."""
    from cocotb_tools.runner import get_runner

    result = os.path.join(out, "result.json")
    if os.path.exists(result):
        os.remove(result)
    env = dict(env, DESKEW_RESULT=result)
    os.environ.update(env)          # the runner lets the environment override extra_env
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not sources:
        raise RunError("no RTL in rtl/")
    runner = get_runner("icarus")
    runner.log.setLevel(logging.WARNING)      # its command lines go to the logs, not stdout
    build = os.path.join(out, "sim_build")
    try:
        runner.build(sources=sources, hdl_toplevel="dll_ctrl", build_dir=build, always=True,
                     timescale=("1ps", "1fs"), log_file=os.path.join(out, "build.log"))
    except (RuntimeError, SystemExit) as exc:
        raise RunError(f"the RTL did not build (see {out}/build.log): {exc}") from exc
    try:
        runner.test(test_module=module, hdl_toplevel="dll_ctrl", build_dir=build, test_dir=out,
                    testcase=testcase, seed=SEED, extra_env=env, results_xml="results.xml",
                    log_file=os.path.join(out, "sim.log"))
    except (RuntimeError, SystemExit) as exc:
        raise RunError(f"the simulation failed (see {out}/sim.log): {exc}") from exc
    try:
        with open(result) as fh:
            return json.load(fh)
    except (OSError, json.JSONDecodeError) as exc:
        raise RunError(f"no readable result from the simulation (see {out}/sim.log): {exc}") from exc


def cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def fmt(v):
    if isinstance(v, float):
        return f"{v:.4f}"
    return str(v)


def run_model_case(case, table_path, out, latency):
    table = line.load(table_path)   # fails here on a missing or garbled table
    doc = simulate("model_cases", case, out, {"DESKEW_TABLE": os.path.abspath(table_path),
                                               "DESKEW_LATENCY": str(latency)})
    if doc.get("case") != case or not isinstance(doc.get("figures"), dict):
        raise RunError(f"result of case {case!r} is garbled")
    if doc.get("error"):
        raise RunError(f"case {case}: {doc['error']}")
    for k, v in doc["figures"].items():
        print(f"{k} = {fmt(v)}")
    print(f"table_freq_mhz = {fmt(table.freq_mhz)}")
    print(f"latency = {latency}")
    print(f"cpu_s = {cpu_children():.1f}")
    return 0


def run_agreement(table_path, out, latency, start):
    """Case agreement: the per-slot skews stay in DIR/result.json; prints the scalar figures."""
    line.load(table_path)
    try:
        c, f0, n = (int(x) for x in start.split(","))
    except ValueError as exc:
        raise RunError(f"--start {start!r} is not C,F0,N") from exc
    doc = simulate("agree_case", "agreement", out, {"DESKEW_TABLE": os.path.abspath(table_path),
                                                    "DESKEW_LATENCY": str(latency),
                                                    "DESKEW_START": f"{c},{f0},{n}"})
    if doc.get("case") != "agreement" or not isinstance(doc.get("figures"), dict):
        raise RunError("result of case 'agreement' is garbled")
    if doc.get("error"):
        raise RunError(f"case agreement: {doc['error']}")
    figs = doc["figures"]
    if not isinstance(figs.get("slots"), list) or not figs["slots"]:
        raise RunError("case agreement wrote no slots")
    print(f"preset_skew_ps = {fmt(figs['preset_skew_ps'])}")
    print(f"kind_violations = {figs['kind_violations']}")
    print(f"latency = {latency}")
    print(f"cpu_s = {cpu_children():.1f}")
    return 0


def run_logic(out):
    import logic_plan

    names = list(logic_plan.CASES)
    known = logic_plan.KNOWN_MISSES
    crashed = None
    try:
        doc = simulate("logic_cases", None, out, {})
        got = {c["name"]: c for c in doc.get("cases", [])}
    except RunError as exc:
        crashed, got = str(exc), {}
    with open(os.path.join(out, "checks.txt"), "w") as fh:
        for name in names:
            for good, t in got.get(name, {}).get("checks", []):
                fh.write(f"{name}: {'ok  ' if good else 'FAIL'} {t}\n")
    failures, misses = 0, []
    for name in names:
        c = got.get(name)
        if c is None:
            ok, why, cpu = False, crashed or "did not run (no result)", None
        else:
            ok = bool(c.get("passed")) and not c.get("error")
            cpu = c.get("cpu_s")
            if c.get("error"):
                why = "crashed: " + c["error"]
            elif ok:
                why = c.get("summary", "")
            else:
                bad = [t for good, t in c.get("checks", []) if not good]
                n = len(c.get("checks", []))
                why = (f"{len(bad)} of {n} checks failed: " + "; ".join(bad[:3]) +
                       (f" (+{len(bad) - 3} more)" if len(bad) > 3 else "")) if bad else "no check ran"
        cpu_txt = "?" if cpu is None else f"{cpu:.1f}"
        print(f"{'PASS' if ok else 'FAIL'} {name} (cpu {cpu_txt} s): {why}")
        if not ok:
            failures += 1
            if name in known and c is not None and not c.get("error"):
                misses.append(name)
            elif name in known:
                # a crash (or no result) is never the listed miss: the case did not show it
                print(f"note: {name} is listed as a known miss but did not run to its checks")
        elif name in known:
            print(f"note: {name} is listed as a known miss but passes: take it off the list")
    print(f"known misses ({len(misses)}, counted in the failures):")
    for name in misses:
        print(f"  {name}: {known[name]}")
    print(f"known_misses = {len(misses)}")
    print(f"cpu_s = {cpu_children():.1f}")
    print(f"failures = {failures}")
    return 1 if crashed else 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--case", required=True, choices=MODEL_CASES + ("agreement", "logic"))
    ap.add_argument("--table", help="table file (model cases)")
    ap.add_argument("--out", help="run folder (default build/model/CASE)")
    ap.add_argument("--start", help="case agreement: preset codes and count, C,F0,N")
    ap.add_argument("--latency", type=int, default=mloop.L,
                    help=f"updates of loop latency L (model cases; default {mloop.L})")
    a = ap.parse_args(argv)
    out = os.path.abspath(a.out or os.path.join(ROOT, "build", "model", a.case))
    os.makedirs(out, exist_ok=True)
    logging.basicConfig(level=logging.WARNING, stream=sys.stderr)
    try:
        if a.case == "logic":
            if a.table:
                raise RunError("the logic bench takes its tables from tests/cases/line_tables/")
            return run_logic(out)
        if not a.table:
            raise RunError(f"case {a.case} needs --table")
        if not 1 <= a.latency <= 4:
            raise RunError(f"latency {a.latency} outside 1..4 (the latency budget is 4: L_WAIT)")
        if a.case == "agreement":
            if not a.start:
                raise RunError("case agreement needs --start C,F0,N")
            return run_agreement(a.table, out, a.latency, a.start)
        return run_model_case(a.case, a.table, out, a.latency)
    except (RunError, line.TableError) as exc:
        print(f"model run failed: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
