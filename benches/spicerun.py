"""Write and run ngspice decks for the command benches.

A command bench runs under `signoff run` or `signoff sim`, which set
SIGNOFF_HEADER (models, corner, temperature, .param vdd), SIGNOFF_NETLIST (the
listed cells), SIGNOFF_DIR (the run folder) and SIGNOFF_CORNER. Decks here
include those, the kit's standard cells and the top (the listed cells bring the wire loads).
Any ngspice error, a missing output file or a missing figure fails the bench.

ngspice reads `.spiceinit` from its working directory before the deck, so every run here starts
in the run folder with SPICEINIT below: one thread, and ngbehavior=hsa. The kit defines each
transistor as a subcircuit holding all of its model bins (48 for nfet_01v8), so ngspice copies
every bin into every instance and then searches all copies by name when it bins each device:
set-up grows with the square of the device count (a chain of kit inverters at tt, a one-off deck
not kept in the tree, ngspice 45 on this machine: 400, 800 and 1,600 MOSFETs set up in 7.0, 22
and 75 s). In hsa mode ngspice reads w and l from each instance line and keeps only the bin that
the size falls in (the same decks: 1.9, 6.4 and 22 s). The bins kept are the ones ngspice would
pick anyway: the loop bench's table deck, run both ways, gave the same crossing times (the
datasheet's section on sign-off time).
"""
import math
import os
import re
import resource
import subprocess
import sys
import threading
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STD_CELLS = os.path.join(PDK_ROOT, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# ngspice prints these for a failed run; each voids the bench.
_FATAL = re.compile(
    r"(^error\b|^\s*error:|fatal|timestep too small|singular matrix|simulation interrupted|"
    r"could not find a valid modelname|unknown subckt|no such vector|measure .* failed|"
    r"can't find|cannot open)",
    re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    """The bench could not produce its figures."""


def env():
    """The signoff run's settings; fails outside a signoff run."""
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise BenchError("not run by signoff (missing " + ", ".join(missing) + "): use "
                         "`signoff sim signoff/deskew.toml BENCH --corner tt`")
    e = {k: os.environ[k] for k in need}
    e["vdd"] = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not e["vdd"] > 0:
        raise BenchError("SIGNOFF_VDD is not set to a supply voltage")
    return e


def preamble(title, extra_includes=(), header=None):
    """Title line and the includes every deck of this project needs. `header`: a header file in
    place of the corner's (the same corner at another supply)."""
    e = env()
    lines = [f"* {title}",
             f".include {header or e['SIGNOFF_HEADER']}",
             f".include {STD_CELLS}",
             f".include {e['SIGNOFF_NETLIST']}"]
    lines += [f".include {os.path.join(ROOT, p)}" for p in extra_includes]
    return "\n".join(lines) + "\n"


_PARAM_VDD = re.compile(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$")


def header_vdd(path):
    """The supply that a header file sets (.param vdd=...); fails unless it sets it once."""
    with open(path) as fh:
        found = _PARAM_VDD.findall(fh.read())
    if len(found) != 1:
        raise BenchError(f"{path} does not set .param vdd exactly once")
    return float(found[0])


def header_at(vdd_new, run_dir):
    """A copy of the corner's header with the supply parameter set to vdd_new (the same corner at
    another supply), in run_dir; its path."""
    with open(env()["SIGNOFF_HEADER"]) as fh:
        text = fh.read()
    new, n = _PARAM_VDD.subn(f".param vdd={vdd_new}", text)
    if n != 1:
        raise BenchError("the corner's header does not set .param vdd exactly once")
    path = os.path.join(run_dir, f"header_{vdd_new:.2f}.spice")
    with open(path, "w") as fh:
        fh.write(new)
    return path


SPICEINIT = """* written by benches/spicerun.py for every ngspice run of this bench
set ngbehavior=hsa
set num_threads=1
"""


def _write_spiceinit(run_dir):
    with open(os.path.join(run_dir, ".spiceinit"), "w") as fh:
        fh.write(SPICEINIT)


def cpu_children():
    """CPU seconds (user + system) of this process's finished child processes."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def run(deck_text, name, timeout_s=3600):
    """Write `name`.sp in the run folder, run ngspice in batch mode, return (log, cpu_s).

    cpu_s is that ngspice process's own CPU seconds (user + system, from its exit status), so
    that runs side by side in threads of one bench each count their own. Fails on a non-zero
    exit, a time-out or any error line in the log.
    """
    e = env()
    deck = os.path.join(e["SIGNOFF_DIR"], name + ".sp")
    log = os.path.join(e["SIGNOFF_DIR"], name + ".log")
    with open(deck, "w") as fh:
        fh.write(deck_text)
    _write_spiceinit(e["SIGNOFF_DIR"])
    t0 = time.time()
    killed = []

    def kill(proc):
        killed.append(True)
        proc.kill()

    with open(log, "w") as fh:
        proc = subprocess.Popen(["ngspice", "-b", deck], cwd=e["SIGNOFF_DIR"], stdout=fh,
                                stderr=subprocess.STDOUT)
        timer = threading.Timer(timeout_s, kill, [proc])
        timer.start()
        try:
            _, status, ru = os.wait4(proc.pid, 0)
        finally:
            timer.cancel()
        proc.returncode = os.waitstatus_to_exitcode(status)
    if killed:
        raise BenchError(f"{name}: ngspice ran past {timeout_s} s")
    cpu = ru.ru_utime + ru.ru_stime
    with open(log) as fh:
        text = fh.read()
    error = _failure(name, proc.returncode, text, log)
    if error:
        raise BenchError(error)
    print(f"# {name}: {time.time() - t0:.1f} s wall, {cpu:.1f} s CPU", file=sys.stderr)
    return text, cpu


def _failure(name, rc, text, path):
    """The reason a finished ngspice run failed, or None: a non-zero exit or an error line."""
    if rc != 0:
        return f"{name}: ngspice exit {rc}; see {path}"
    bad = _FATAL.search(text)
    if bad:
        return f"{name}: ngspice reported '{bad.group(0).strip()}'; see {path}"
    return None


def bus(prefix, n):
    """Node names prefix0 .. prefix{n-1} as one string."""
    return " ".join(f"{prefix}{i}" for i in range(n))


def read_written_rows(path, writer, fields, what):
    """The rows of a table file that a bench's generator wrote (a lock-code file): its first line
    "# written by `WRITER ...", then one row a line (lines starting with # skipped), each of
    len(fields) words converted by fields' (name, type) in order; the first field keys the row.
    Returns {key: {name: value}} without the key. Fails (BenchError, `what` in the message) on a
    missing file, a first line that does not name `writer`, a row of another length, a word that
    does not convert or a number that is not finite, a key twice, or no row."""
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as exc:
        raise BenchError(f"{what}: cannot read {path}: {exc}") from exc
    if not lines or not lines[0].startswith(f"# written by `{writer}"):
        raise BenchError(f"{what}: {path} does not start with the line that says what wrote it")
    out = {}
    for num, ln in enumerate(lines[1:], 2):
        words = ln.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != len(fields):
            raise BenchError(f"{what}: {path} line {num}: {len(words)} fields, not {len(fields)}")
        try:
            vals = [kind(w) for w, (_, kind) in zip(words, fields)]
        except ValueError as exc:
            raise BenchError(f"{what}: {path} line {num}: {exc}") from exc
        if any(isinstance(v, float) and not math.isfinite(v) for v in vals):
            raise BenchError(f"{what}: {path} line {num}: a number that is not finite")
        if vals[0] in out:
            raise BenchError(f"{what}: {path}: {fields[0][0]} {vals[0]} twice")
        out[vals[0]] = {name: v for (name, _), v in zip(fields[1:], vals[1:])}
    if not out:
        raise BenchError(f"{what}: {path} holds no row")
    return out
