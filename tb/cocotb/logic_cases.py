"""Logic bench of the deskew DLL (specification row logic_bench, figure logic.failures): the RTL
(dll_ctrl) in Icarus with its loops closed around the sampled model (harness.py), self-checking.
Run by `python3 model/run.py --case logic`; each case appends its checks and CPU seconds to
$DESKEW_RESULT. The case list and the known misses are in logic_plan.py.

Tables: tests/cases/line_tables/, each file's "source" says how it was made. tt.json, ss.json,
ff.json and ss_two_supplies.json are typed in from the line bench of the sign-off run on commit
7b8029d (schematic, 800 MHz, without code_reg's loads), before the fine line was resized. The
cases at 600 MHz use those 800 MHz tables: that run measured the coarse steps at 600 MHz within
0.34 ps of its 800 MHz ones at tt and 0.24 ps at ss, the fine span within 0.5 ps at tt and 3.4 %
shorter at ss (271.3 against 280.9 ps). tt_resized.json is the resized fine line's: the line
bench at tt, development run `signoff sim signoff/deskew.toml line --corner tt` on the tree of
commit f947ebe (schematic, 800 MHz, with code_reg's loads; fine DNL 0.17 LSB, 0.15 at the bit
boundaries), that run's own 800 MHz table document as its calibration read it, written by the
generator beside it (make_tt_resized.py). Only cal_every_phase_resized uses it. Limits are counts
of updates.

Every case also checks the kind of every update (harness.py, updates.py) and that csel is
one-hot at every update, and fails on any illegal update.

lock_reset_600, lock_reset_800 (tt): reset, then the logic's own path with no register write.
  Lock rises within LOCK_MAX updates; STATE passes search, calibrate, acquire, track in that
  order; N is the smallest that fits with the search's margins (design document, Coarse
  search); F_cal is within +-3/4 (dll_cal's bound) and +-0.5 (the calibration's aim) of the
  table's value at the two coarse codes the calibration used; for HOLD updates after
  lock the skew stays within +-(L + 1) fine steps (band from the table about the lock code), the
  fine code moves both ways, lock holds and lol stays low.
trim_fail_short_fine (tt, fine span 0.8 coarse step, 600 MHz; design review R8): from reset,
  TRIM_FAIL rises within TRIM_MAX updates, F_cal keeps its register value, and the sequencer goes
  on to acquisition or tracking.
cal_every_phase (tt.json, 800 and 750 MHz; R6, S3): locked at K = 1 from a preset, the dither's
  period P is measured from two of its turns (lowest points); then, for j = 0 .. P - 1, locked
  again, a calibration is started j updates after a turn (every phase of the limit cycle), with
  F_cal first written off by +5. Each must start and finish, set F_cal within +-3/4 and
  +-0.5 of the table's value at the two coarse codes it used, and equal to |q0 - q1| / 4 rounded to nearest
  (halves up) from CALRES's crossings in quarter steps; the starts
  must cover every code of the limit cycle. At 800 MHz the table's lock code (harness.lock_code:
  coarse 18, fine 24.2) lies below fine 32 (the second crossing at c - 1), at 750 MHz above
  (coarse 20, fine 36.8: c + 1); but the preset, the code nearest in delay to two fine steps
  early of it, lies one coarse code down at both, (17, 42) and (19, 57), and the limit cycle
  with it, so that on tt.json both calibrations take their second crossing at c + 1.
cal_every_phase_resized (tt_resized.json, the resized fine line, 800 and 750 MHz): the checks of
  cal_every_phase on that table. Its lock codes are coarse 17, fine 24.5 at 800 MHz and coarse
  19, fine 38.9 at 750 MHz, and the presets (17, 22) and (19, 37) keep their coarse codes: the
  second crossing at c - 1 at 800 MHz, at c + 1 at 750 MHz.
supply_ramp_ss (ss, the table at 1.80 and 1.71 V, 600 MHz, loop latency 3 as measured at ss;
  D3, R7): locked from a preset at 1.80 V, K = 4 after lock; HOLD updates later, at the first
  update where the dither has just stepped up (a fixed phase; the model bench's supply step
  sweeps 16), the supply ramps to 1.71 V in 1 us; over the ramp and 2 us after, the skew stays within +-60 ps,
  lock never falls, lol stays low.
slew_k1, slew_k4 (tt, 800 MHz; D6): from presets 30 fine steps early and 30 late, tracking at
  KSEL 0 and 2 (the logic runs K = 1 until lock whatever KSEL says, so the two differ only after
  lock; a slew at K = 4 without lock is the Icarus bench's, on dll_lock alone): lock stays low at every update before the skew first crosses zero, is high after
  the crossing within SLEW_MAX updates, and the skew then stays in the band for 32 updates.
carry_borrow (tt, 800 MHz; design document, Code changes): F_cal written off the table's
  value by +3, so that the landing codes are the logic's rule and not the table's. From a preset
  at fine 56 on the coarse code below the lock point's (every code there early), tracking at
  K = 1 steps up by one fine code a decision; the first coarse change is a carry from
  (c, 63) to (c + 1, 64 - F_cal) in one update, with csel one-hot on both sides. From a preset
  at fine 7 on the coarse code above the lock point's (every code there late), the first coarse
  change is a borrow from (c, 0) to (c - 1, F_cal - 1) in one update. After each the loop locks
  within PRESET_LOCK_MAX updates.
override_walks (tt, 800 MHz; D4, P2): override walks from the reset code: fine 32 -> 63, fine
  63 -> 0, coarse 8 -> 12 with fine 0 -> 40, coarse 12 -> 9 with fine 40 -> 5, and the same
  target again; each arrives within WALK_MAX updates and stays, with every update of a legal kind
  and fine moves of at most 8 codes.
lol_restart (tt, 800 -> 700 MHz): locked at 800 MHz, the reference moves to 700 MHz (the leaf
  357 ps early, beyond what tracking follows before its loss-of-lock count): lol rises and
  LOL_SEEN is set, lock falls, the sequencer restarts with a search, lock rises again within
  LOCK_MAX updates with the skew in the band for N at the new lock code, and LOL_SEEN clears by
  writing 1.
freeze (tt, 800 -> 780 MHz): locked, FREEZE set, the reference moves to 780 MHz (the leaf 64 ps
  early, every decision 1): for FREEZE_HOLD updates no code moves, STATE reads track and lock
  holds with lol low; once FREEZE is cleared tracking goes on from the held codes: STATE acquire
  or track and lock high at every update, the delay never falling, the codes move up within
  2 K + L + 2 updates (K = 4), the skew crosses zero and lock is high within SLEW_MAX updates,
  and from 16 updates after that lock holds with the skew in the band for 32 updates.
freeze_en_low (tt, 800 -> 780 MHz; design review E6): as freeze, with the priority
  OVR > FREEZE > EN: locked in track, CTRL written to FREEZE with EN clear, the reference moves
  to 780 MHz, FREEZE_HOLD updates; then EN | FREEZE, FREEZE_HOLD updates: over both, every
  decision 1, the codes, STATE (track), lock and lol hold; then EN alone (TRACK_ONLY clear, so
  that only the held state can avoid a search): the resumption checks of freeze.
"""
import json
import os
import time

import cocotb

import harness as h
from harness import Bench, ctrl
from logic_plan import CASES, KNOWN_MISSES
from model import line, loop

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TABLES = os.path.join(ROOT, "tests", "cases", "line_tables")

L = loop.L
L_SS = 2               # loop latency in updates at ss, 600 MHz: bench loop600's transistor run
                       # with the logic's delay on the code lines (make loop-band)
LOCK_MAX = 2250        # updates: 30 us at 600 MHz (the lock_time row), 22.5 us at 800 MHz
HOLD = 64              # updates watched after lock
TRIM_MAX = 1500        # search 64 (L + 8) + calibration 2 x 8 (L + 16) + walks, with margin
GO_ON_MAX = 300        # updates from trim_fail to acquisition or tracking
CYCLE_MAX = 64         # updates to a turn of the dither at K = 1
CAL_MAX = 1200         # updates for one calibration to start and finish
PRESET_LOCK_MAX = 400  # updates from a preset near the lock code to lock
SLEW_MAX = 600         # updates to lock from 30 fine steps off
WALK_MAX = 64          # updates for one override walk
LOL_MAX = 600          # updates from the frequency change to lol
FREEZE_HOLD = 48
STEP_SKEW_PS = 60.0    # supply-step rows, +-60 ps
SLEW_STEPS = 30

_results = {"cases": [], "known_misses": KNOWN_MISSES}


def _table(name):
    return line.load(os.path.join(TABLES, name))


class Checks:
    def __init__(self):
        self.items = []

    def __call__(self, ok, text):
        self.items.append((bool(ok), text))
        return bool(ok)


def logic_case(fn):
    """A cocotb test that runs fn(dut, checks), records its checks, summary and CPU seconds, and
    never raises: a crash is recorded as the case's error (a failure)."""
    if fn.__name__ not in CASES:
        raise ValueError(f"{fn.__name__} is not in logic_plan.CASES")

    async def run(dut):
        chk = Checks()
        t0 = time.process_time()
        err, summary = None, ""
        try:
            summary = await fn(dut, chk) or ""
        except Exception as exc:   # recorded: a case that cannot run fails
            err = f"{type(exc).__name__}: {exc}"
        passed = err is None and bool(chk.items) and all(ok for ok, _ in chk.items)
        _results["cases"].append({"name": fn.__name__, "passed": passed, "error": err,
                                  "summary": summary, "checks": chk.items,
                                  "cpu_s": time.process_time() - t0})
        with open(os.environ["DESKEW_RESULT"], "w") as fh:
            json.dump(_results, fh, indent=1)

    run.__name__ = run.__qualname__ = fn.__name__
    return cocotb.test()(run)


# ---------------------------------------------------------------- shared pieces
def kinds_ok(b, chk, what="every update of a legal kind"):
    errs = b.kind_errors
    first = "; ".join(f"update {k}: {t}" for k, t in errs[:3])
    hot = b.not_one_hot
    chk(not hot, f"csel one-hot at every update ({len(hot)} not"
                 f"{', first at update ' + str(hot[0]) if hot else ''})")
    return chk(not errs, f"{what} ({len(errs)} illegal{': ' + first if errs else ''})")


def code_near(table, target_ps, v=None, lo=6, hi=57):
    """Integer code (c, f) whose delay is nearest target_ps, with f in lo..hi."""
    best = None
    for c in range(64):
        for f in range(lo, hi + 1):
            d = abs(table.delay(c, f, v) - target_ps)
            if best is None or d < best[0]:
                best = (d, c, f)
    return best[1], best[2]


def true_fcal(table, n, t_ps, c, f, v=None):
    """Table's F at lock code (c, f): the second crossing at c + 1 when f >= 32, else c - 1."""
    c2 = c + 1 if f >= 32 else c - 1
    return loop.f_cal_true(table, c, c2, n, t_ps, v)


def in_band(b, k_from, n_upd, band_ps):
    """Samples k_from .. k_from + n_upd - 1: (largest |skew|, fine moved up, fine moved down)."""
    win = b.samples[k_from:k_from + n_upd]
    pos = [s.c * 64 + s.f for s in win]      # order of codes; no carry inside a lock band here
    up = any(y > x for x, y in zip(pos, pos[1:]))
    dn = any(y < x for x, y in zip(pos, pos[1:]))
    return max(abs(s.e_ps) for s in win), up, dn


async def lock_from_preset(b, chk, ksel, v=None, offset_steps=-2):
    """Preset two fine steps early of the table's lock code with F_cal from the table, track at
    ksel; the number of updates to lock, or None."""
    n, c, f = h.lock_code(b.table, b.f_mhz, v)
    fc = true_fcal(b.table, n, b.t_ps, c, int(round(f)), v)
    target = b.table.delay(c, int(round(f)), v) + offset_steps * b.table.fine_step(v)
    pc, pf = code_near(b.table, target, v)
    ok = await b.preset(pc, pf, ksel=ksel)
    chk(ok, f"preset walk to ({pc}, {pf}) arrives")
    await b.write(h.FCAL, int(round(fc)))
    await b.track(ksel)
    got = await b.until(lambda x: x.last.lock == 1, PRESET_LOCK_MAX)
    chk(got is not None, f"lock from the preset ({pc}, {pf}) within {PRESET_LOCK_MAX} updates")
    return got


async def _until_cross_and_lock(b, e0, max_updates):
    """Step until the skew has crossed zero from the sign of e0 and lock is high at or after
    the crossing: (k of the crossing, k where lock is first high from it), None where not seen."""
    cross = lock_at = None
    for _ in range(max_updates):
        await b.step()
        s = b.last
        if cross is None and (s.e_ps > 0) != (e0 > 0):
            cross = s.k
        if cross is not None and s.lock:
            lock_at = s.k
            break
    return cross, lock_at


def states_in_order(states, want):
    """True if the STATE values `want` appear in this order in the polled sequence."""
    seq = [s for _, s in states]
    i = 0
    for s in seq:
        if i < len(want) and s == want[i]:
            i += 1
    return i == len(want)


# ---------------------------------------------------------------- cases
async def _lock_reset(dut, chk, f_mhz):
    table = _table("tt.json")
    b = Bench(dut, table, f_mhz)
    await b.start()
    got = await b.until(lambda x: x.last.lock == 1, LOCK_MAX)
    if not chk(got is not None, f"lock rises within {LOCK_MAX} updates of reset release"):
        kinds_ok(b, chk)
        return f"no lock in {LOCK_MAX} updates"
    k_lock = b.samples[-1].k
    t_us = h.lock_time_us(b, k_lock)
    s = b.samples[-1]
    n_want = h.expected_n(table, f_mhz)
    chk(s.n == n_want, f"N = {s.n} at the lock code ({s.c}, {s.f}), the smallest that fits "
                       f"{n_want}")
    cal_codes = sorted({x.c for x in b.samples if _state_at(b, x.k) == h.ST_CAL})
    await b.step(HOLD)
    fcal = await b.read(h.FCAL)
    chk(states_in_order(b.states, [h.ST_SEARCH, h.ST_CAL, h.ST_ACQ, h.ST_TRACK]),
        f"STATE passes search, calibrate, acquire, track (seen {[x for _, x in b.states]})")
    band = b.lock_band_ps(s)
    mx, up, dn = in_band(b, k_lock, HOLD, band)
    chk(mx <= band and up and dn, f"skew within +-{band:.1f} ps for {HOLD} updates after lock "
                                  f"(largest {mx:.1f}), fine code moving up and down")
    chk(not [k for k in b.lock_falls if k > k_lock] and not b.lol_rises,
        "lock holds and lol stays low after lock")
    if len(cal_codes) == 2 and cal_codes[1] == cal_codes[0] + 1:
        ft = loop.f_cal_true(table, cal_codes[0], cal_codes[1], s.n, b.t_ps)
        chk(ft is not None and abs((fcal & 63) - ft) < 0.75,
            f"F_cal {fcal & 63} within +-3/4 of the table's {ft if ft is None else round(ft, 2)}"
            f" at coarse {cal_codes} (dll_cal's bound)")
        chk(ft is not None and abs((fcal & 63) - ft) <= 0.5,
            f"F_cal {fcal & 63} within +-0.5 of the table's {ft if ft is None else round(ft, 2)}"
            f" at coarse {cal_codes}")
    else:
        chk(False, f"calibration at two adjacent coarse codes (seen {cal_codes})")
    kinds_ok(b, chk)
    return (f"lock in {got} updates ({t_us:.2f} us) at ({s.c}, {s.f}), N = {s.n}, "
            f"F_cal {fcal & 63}")


def _state_at(b, k):
    st = None
    for kk, s in b.states:
        if kk > k:
            break
        st = s
    return st


@logic_case
async def lock_reset_600(dut, chk):
    return await _lock_reset(dut, chk, 600.0)


@logic_case
async def lock_reset_800(dut, chk):
    return await _lock_reset(dut, chk, 800.0)


@logic_case
async def trim_fail_short_fine(dut, chk):
    doc = _table("tt.json").to_dict()
    t = doc["tables"][0]
    dc = (t["coarse_ps"][-1] - t["coarse_ps"][0]) / 63
    k = 0.8 * dc / t["fine_ps"][-1]
    t["fine_ps"] = [x * k for x in t["fine_ps"]]
    t["sub_ps"] = [x * k for x in t["sub_ps"]]     # the calibration banks shrink with the units
    doc["source"] += f" Fine line scaled by {k:.4f} to span 0.8 coarse step."
    table = line.LineTable(doc, "tt, short fine line")
    b = Bench(dut, table, 600.0)
    await b.start()
    f_before = await b.read(h.FCAL)
    got = await b.until(lambda x: x.status is not None and x.status & h.TRIM_FAIL_B, TRIM_MAX)
    chk(got is not None, f"TRIM_FAIL within {TRIM_MAX} updates of reset release "
                         f"(fine span {table.fine(None)[-1]:.1f} ps, coarse step {dc:.1f} ps)")
    f_after = await b.read(h.FCAL)
    chk(f_after == f_before, f"F_cal keeps its register value ({f_before} -> {f_after})")
    if got is not None:
        on = await b.until(lambda x: x.state() in (h.ST_ACQ, h.ST_TRACK), GO_ON_MAX)
        chk(on is not None, f"the sequencer goes on to acquisition or tracking within "
                            f"{GO_ON_MAX} updates")
    kinds_ok(b, chk)
    return f"trim_fail after {got} updates"


async def _cal_every_phase(dut, chk, table_name):
    """Case cal_every_phase on the table tests/cases/line_tables/<table_name> (the module's
    docstring): the calibration started at every phase of the limit cycle at 800 and 750 MHz."""
    table = _table(table_name)
    notes = []
    for f_mhz in (800.0, 750.0):
        b = Bench(dut, table, f_mhz)
        await b.start()
        # the limit cycle at K = 1: its period from two turns of the dither, its codes
        got = await lock_from_preset(b, chk, ksel=0)
        t1 = got and await b.until(h.turned_up, CYCLE_MAX)
        k1 = b.last.k
        t2 = t1 and await b.until(h.turned_up, CYCLE_MAX)
        if not chk(t2 is not None and got is not None,
                   f"{f_mhz:.0f} MHz: locked at K = 1, the dither turns twice within "
                   f"{CYCLE_MAX} updates each"):
            kinds_ok(b, chk, f"{f_mhz:.0f} MHz: every update of a legal kind")
            continue
        period = t2
        cycle = {(s.c, s.f) for s in b.samples[k1:]}
        starts = set()
        for j in range(period):
            # from lock, a turn of the dither, then j updates: phase j of the limit cycle
            got = await lock_from_preset(b, chk, ksel=0)
            turn = got and await b.until(h.turned_up, CYCLE_MAX)
            if not chk(turn is not None, f"{f_mhz:.0f} MHz phase {j}: locked, the dither turns"):
                continue
            await b.step(j)
            s = b.last
            starts.add((s.c, s.f))
            ft_lock = true_fcal(table, s.n, b.t_ps, s.c, s.f)
            wrong = int(round(ft_lock)) + 5 if ft_lock is not None else 30
            await b.write(h.FCAL, wrong)
            k_cal = b.last.k
            await b.write(h.CTRL, ctrl(h.EN, h.CAL, ksel=0))
            began = await b.until(lambda x: x.state() == h.ST_CAL, CAL_MAX)
            ended = began and await b.until(lambda x: x.state() not in (h.ST_CAL, None), CAL_MAX)
            if not chk(ended is not None,
                       f"{f_mhz:.0f} MHz phase {j} (start at ({s.c}, {s.f})): the calibration "
                       f"starts and finishes within {CAL_MAX} updates each"):
                continue
            await b.step(4)
            fcal = (await b.read(h.FCAL)) & 63
            res = await b.read(h.CALRES)
            q0, q1 = res & 255, (res >> 8) & 255
            used = sorted({x.c for x in b.samples[k_cal:] if _state_at(b, x.k) == h.ST_CAL})
            ft = None
            if len(used) == 2 and used[1] == used[0] + 1:
                ft = loop.f_cal_true(table, used[0], used[1], s.n, b.t_ps)
            chk(ft is not None and abs(fcal - ft) < 0.75,
                f"{f_mhz:.0f} MHz phase {j}: F_cal {fcal} within +-3/4 of the table's "
                f"{'?' if ft is None else f'{ft:.2f}'} at coarse {used} (dll_cal's bound)")
            chk(ft is not None and abs(fcal - ft) <= 0.5,
                f"{f_mhz:.0f} MHz phase {j}: F_cal {fcal} within +-0.5 of the table's "
                f"{'?' if ft is None else f'{ft:.2f}'} at coarse {used} (written {wrong} before)")
            chk(fcal == (abs(q0 - q1) + 2) // 4,
                f"{f_mhz:.0f} MHz phase {j}: F_cal {fcal} = |q0 - q1| / 4 rounded "
                f"= |{q0} - {q1}| / 4 (quarter steps)")
            notes.append(f"{f_mhz:.0f}:{fcal}")
        chk(cycle <= starts, f"{f_mhz:.0f} MHz: the starts {sorted(starts)} cover the limit "
                             f"cycle's codes {sorted(cycle)} (period {period} updates)")
        kinds_ok(b, chk, f"{f_mhz:.0f} MHz: every update of a legal kind")
    return "F_cal " + " ".join(notes)


@logic_case
async def cal_every_phase(dut, chk):
    return await _cal_every_phase(dut, chk, "tt.json")


@logic_case
async def cal_every_phase_resized(dut, chk):
    return await _cal_every_phase(dut, chk, "tt_resized.json")


@logic_case
async def supply_ramp_ss(dut, chk):
    table = _table("ss_two_supplies.json")
    v0, v1 = 1.80, 1.71
    ramp = {"f": None}

    def supply(t_us):
        return v0 if ramp["f"] is None else ramp["f"](t_us)

    # the loop latency that the transistor loop measures at ss and 600 MHz (L_SS)
    b = Bench(dut, table, 600.0, supply=supply, latency=L_SS)
    await b.start()
    got = await lock_from_preset(b, chk, ksel=h.KSEL_RST, v=v0)
    if got is None:
        kinds_ok(b, chk)
        return "no lock before the ramp"
    await b.step(HOLD)
    # a fixed phase of the dither, so that the case does not move with the lock time: the ramp
    # (the leaf goes late, the loop must step down) starts just after the dither has stepped up
    # (the model bench's supply step sweeps 16 phases)
    turns = 0
    while not h.turned_up(b) and turns < CYCLE_MAX:
        await b.step(1)
        turns += 1
    chk(h.turned_up(b), f"the dither turns up within {CYCLE_MAX} updates before the ramp")
    t0 = b.last.t_us
    ramp["f"] = loop.ramp(v0, v1, t0, 1.0)
    k0 = len(b.samples)
    await b.step(int(round(3.0 / b.t_log_us)))
    win = b.samples[k0:]
    lo, hi = min(s.e_ps for s in win), max(s.e_ps for s in win)
    chk(lo >= -STEP_SKEW_PS and hi <= STEP_SKEW_PS,
        f"skew within +-{STEP_SKEW_PS:.0f} ps over the ramp and 2 us after ({lo:.1f} .. {hi:.1f})")
    drops = [k for k in b.lock_falls if k >= win[0].k]
    chk(not drops and all(s.lock for s in win), f"lock holds through the ramp ({len(drops)} drops)")
    chk(not any(s.lol for s in win), "lol stays low")
    chk(abs(win[-1].v - v1) < 1e-9, f"the supply ends at {v1} V")
    kinds_ok(b, chk)
    return f"skew {lo:.1f} .. {hi:.1f} ps, coarse {max(s.c for s in win)} -> {win[-1].c}"


async def _slew(dut, chk, ksel):
    table = _table("tt.json")
    b = Bench(dut, table, 800.0)
    await b.start()
    n, c, f = h.lock_code(table, 800.0)
    d_lock = n * b.t_ps - table.offset_ps
    fc = true_fcal(table, n, b.t_ps, c, int(round(f)))
    notes = []
    for sign, name in ((-1, "early"), (+1, "late")):
        pc, pf = code_near(table, d_lock + sign * SLEW_STEPS * table.fine_step())
        ok = await b.preset(pc, pf, ksel=ksel)
        chk(ok, f"{name}: preset walk to ({pc}, {pf}) arrives")
        await b.write(h.FCAL, int(round(fc)))
        e0 = b.last.e_ps
        k0 = len(b.samples)
        await b.track(ksel)
        cross, lock_at = await _until_cross_and_lock(b, e0, SLEW_MAX)
        win = b.samples[k0:]
        chk(cross is not None, f"{name}: the skew crosses zero within {SLEW_MAX} updates "
                               f"(from {e0:.1f} ps)")
        early_lock = [s.k - k0 for s in win if s.lock and (cross is None or s.k < cross)]
        chk(not early_lock, f"{name}: lock low until the crossing (crossing at update "
                            f"{None if cross is None else cross - k0}; lock high before it at "
                            f"{early_lock[:1] or 'none'})")
        chk(lock_at is not None, f"{name}: lock high after the crossing within {SLEW_MAX} updates")
        if lock_at is not None:
            s = b.samples[lock_at]
            await b.step(32)
            band = b.lock_band_ps(s)
            mx, _, _ = in_band(b, lock_at, 32, band)
            chk(mx <= band, f"{name}: skew within +-{band:.1f} ps for 32 updates from lock "
                            f"(largest {mx:.1f})")
        got = None if lock_at is None else lock_at - k0
        cross = None if cross is None else cross - k0
        notes.append(f"{name} {e0:+.0f} ps: crossing at {cross}, lock at {got}")
    kinds_ok(b, chk)
    return "; ".join(notes)


@logic_case
async def slew_k1(dut, chk):
    return await _slew(dut, chk, 0)


@logic_case
async def slew_k4(dut, chk):
    return await _slew(dut, chk, 2)


async def _first_coarse_change(b, max_updates):
    """Step until the selected tap changes: (sample before, sample after), or None."""
    for _ in range(max_updates):
        await b.step()
        s0, s1 = b.samples[-2], b.samples[-1]
        if s1.c != s0.c:
            return s0, s1
    return None


@logic_case
async def carry_borrow(dut, chk):
    table = _table("tt.json")
    b = Bench(dut, table, 800.0)
    await b.start()
    n, c, f = h.lock_code(table, 800.0)
    d_lock = n * b.t_ps - table.offset_ps
    fc = int(round(true_fcal(table, n, b.t_ps, c, int(round(f))))) + 3
    # the coarse code whose fine range lies wholly early of the lock point, with the next one
    # reaching it; and the one wholly late of it, with the one below reaching it
    c_up = max(x for x in range(63) if table.delay(x, 63) < d_lock <= table.delay(x + 1, 63))
    c_dn = min(x for x in range(1, 64) if table.delay(x - 1, 0) <= d_lock < table.delay(x, 0))
    notes = []
    for name, pc, pf, want in (("carry", c_up, 56, (c_up + 1, 64 - fc)),
                               ("borrow", c_dn, 7, (c_dn - 1, fc - 1))):
        ok = await b.preset(pc, pf, ksel=0)
        chk(ok, f"{name}: preset walk to ({pc}, {pf}) arrives")
        await b.write(h.FCAL, fc)
        k0 = len(b.samples)
        await b.track(0)
        got = await _first_coarse_change(b, 2 * WALK_MAX)
        if not chk(got is not None, f"{name}: the coarse code changes within {2 * WALK_MAX} "
                                    f"updates of tracking from ({pc}, {pf})"):
            continue
        s0, s1 = got
        edge = (pc, 63) if name == "carry" else (pc, 0)
        chk((s0.c, s0.f) == edge and (s1.c, s1.f) == want and s0.sel == 1 << s0.c
            and s1.sel == 1 << s1.c,
            f"{name}: one update from {edge} to {want} (F_cal {fc}), csel one-hot on both "
            f"sides (got ({s0.c}, {s0.f}) -> ({s1.c}, {s1.f}), selects {s0.sel:#x} -> "
            f"{s1.sel:#x})")
        moved = [x for x in b.samples[k0:-1] if (x.c, x.f) != (pc, pf)]
        walk = list(range(pf + 1, 64)) if name == "carry" else list(range(pf - 1, -1, -1))
        chk(all(x.c == pc for x in moved) and [x.f for x in moved] == walk,
            f"{name}: one fine code a decision up to the boundary (fine codes "
            f"{[x.f for x in moved]}, expected {walk})")
        lk = await b.until(lambda x: x.last.lock == 1, PRESET_LOCK_MAX)
        chk(lk is not None, f"{name}: lock within {PRESET_LOCK_MAX} updates of the {name}")
        notes.append(f"{name} ({s0.c}, {s0.f}) -> ({s1.c}, {s1.f})")
    kinds_ok(b, chk)
    return f"F_cal {fc}: " + ", ".join(notes)


@logic_case
async def override_walks(dut, chk):
    table = _table("tt.json")
    b = Bench(dut, table, 800.0)
    await b.start()
    await b.step(4)
    first = True
    for c, f in ((8, 63), (8, 0), (12, 40), (9, 5), (9, 5)):
        await b.write(h.OVR_CODE, (c << 8) | f)
        if first:
            await b.write(h.CTRL, ctrl(h.EN, h.OVR))
            first = False
        k0 = len(b.samples)
        n_err = len(b.kind_errors)
        got = await b.until(lambda x: x.last.sel == 1 << c and x.last.f == f, WALK_MAX)
        await b.step(4)
        stays = all(s.sel == 1 << c and s.f == f for s in b.samples[-4:])
        walked = b.samples[k0:]
        chk(got is not None and stays, f"walk to ({c}, {f}) arrives within {WALK_MAX} updates "
                                       f"({got}) and stays")
        chk(len(b.kind_errors) == n_err,
            f"walk to ({c}, {f}): every update of a legal kind "
            f"({'; '.join(t for _, t in b.kind_errors[n_err:n_err + 2]) or 'none illegal'})")
        chk(max(abs(y.f - x.f) for x, y in zip(walked, walked[1:]) if x.c == y.c) <= h.F_MAX
            if len(walked) > 1 else True, f"walk to ({c}, {f}): fine moves of at most "
                                          f"{h.F_MAX} codes at one coarse code")
    kinds_ok(b, chk)
    return ", ".join(f"{k} {v}" for k, v in sorted(b.kinds.items()))


@logic_case
async def lol_restart(dut, chk):
    table = _table("tt.json")
    b = Bench(dut, table, 800.0)
    await b.start()
    got = await lock_from_preset(b, chk, ksel=h.KSEL_RST)
    if got is None:
        kinds_ok(b, chk)
        return "no lock at 800 MHz"
    await b.step(HOLD)
    b.set_freq(700.0)
    k0 = len(b.samples)
    e_new = None
    lol = await b.until(lambda x: x.last.lol == 1, LOL_MAX)
    e_new = b.samples[k0].e_ps if len(b.samples) > k0 else None
    chk(lol is not None, f"lol rises within {LOL_MAX} updates of the move to 700 MHz "
                         f"(skew then {e_new:.0f} ps)")
    if lol is None:
        kinds_ok(b, chk)
        return "no lol"
    k_lol = b.samples[-1].k
    chk(any(k >= k0 for k in b.lock_falls), "lock falls")
    await b.step(4)
    chk(b.status is not None and b.status & h.LOL_SEEN_B, "LOL_SEEN set")
    restart = await b.until(lambda x: x.state() == h.ST_SEARCH, 100)
    chk(restart is not None, "the sequencer restarts with a search within 100 updates of lol")
    relock = await b.until(lambda x: x.last.lock == 1, LOCK_MAX)
    chk(relock is not None, f"lock rises again within {LOCK_MAX} updates")
    if relock is not None:
        k_lock = b.samples[-1].k
        s = b.samples[-1]
        await b.step(32)
        band = b.lock_band_ps(s)
        mx, _, _ = in_band(b, k_lock, 32, band)
        chk(mx <= band, f"skew within +-{band:.1f} ps after relock at ({s.c}, {s.f}), N = {s.n} "
                        f"(largest {mx:.1f})")
        await b.write(h.STATUS, h.LOL_SEEN_B)
        st = await b.read(h.STATUS)
        chk(not st & h.LOL_SEEN_B, f"LOL_SEEN clears by writing 1 (STATUS {st:#06x})")
    kinds_ok(b, chk)
    return f"lol {k_lol - k0} updates after the move, relock after {relock}"


async def _hold_frozen(b, chk, word, name, f_mhz=None, since=None):
    """Write CTRL = word (FREEZE set), move the reference to f_mhz (when given), let one update
    pass and watch FREEZE_HOLD updates: every decision 1 (the leaf early), lock high and lol low,
    STATE track at every poll, and the codes (with the calibration banks) unchanged from the
    sample `since` (default: the update before the first one watched, the first under FREEZE).
    Returns (since, the sample of the held codes)."""
    await b.write(h.CTRL, word)
    if f_mhz is not None:
        b.set_freq(f_mhz)
    await b.step(1)
    k0 = len(b.samples)
    sts = []
    for _ in range(FREEZE_HOLD):
        await b.step()
        sts.append(b.state())
    since = k0 - 1 if since is None else since
    s0 = b.samples[since]
    win = b.samples[k0:]
    held = b.samples[since:]
    chk(all(s.dec == 1 for s in win), f"{name}: every decision 1 while frozen "
                                      f"(skew {win[0].e_ps:.0f} ps)")
    chk(all((s.sel, s.f, s.sub) == (s0.sel, s0.f, s0.sub) for s in held),
        f"{name}: codes hold at ({s0.c}, {s0.f}) for {len(held)} updates while frozen")
    chk(all(s.lock == 1 and s.lol == 0 for s in win), f"{name}: lock holds and lol stays low "
                                                      f"while frozen")
    chk(all(st == h.ST_TRACK for st in sts), f"{name}: STATE track at every poll while frozen "
                                             f"(seen {sorted(set(sts), key=str)})")
    return since, s0


async def _resume(b, chk, word, s0):
    """Clear FREEZE (CTRL = word, EN set), the leaf early of the held codes s0: tracking goes on
    from them. Checks: STATE acquire or track at every poll and lock high, lol low at every
    update until lock is seen after the skew's zero crossing, the delay never falling before the
    crossing, the first move up within 2 K + L + 2 updates of the write (K = 4), the crossing and
    lock within SLEW_MAX updates, then from 16 updates after lock the skew in the band for 32
    updates with lock held. Returns the updates to the first move, or None."""
    k_limit = 2 * 4 + L + 2
    kw = len(b.samples)
    await b.write(h.CTRL, word)
    k1 = len(b.samples)
    sts = [b.state()]
    cross = lock_at = None
    for _ in range(SLEW_MAX):
        await b.step()
        sts.append(b.state())
        s = b.last
        if cross is None and (s.e_ps > 0) != (s0.e_ps > 0):
            cross = s.k
        if cross is not None and s.lock:
            lock_at = s.k
            break
    run = b.samples[kw:]
    moved = next((s.k - k1 + 1 for s in b.samples[k1:] if s.d_ps != s0.d_ps), None)
    first = b.samples[k1 + moved - 1] if moved is not None else None
    chk(moved is not None and moved <= k_limit and first.d_ps > s0.d_ps,
        f"codes move up (the leaf is early) from the held ({s0.c}, {s0.f}) within {k_limit} "
        f"updates of clearing FREEZE (moved after {moved}"
        f"{'' if first is None else f' to ({first.c}, {first.f})'})")
    chk(all(st in (h.ST_ACQ, h.ST_TRACK) for st in sts),
        f"STATE acquire or track at every poll after clearing FREEZE, no search or calibration "
        f"(seen {sorted(set(sts), key=str)})")
    chk(all(s.lock == 1 and s.lol == 0 for s in run),
        "lock high and lol low at every update after clearing FREEZE")
    upto = run if cross is None else [s for s in run if s.k <= cross]
    chk(all(y.d_ps >= x.d_ps for x, y in zip(upto, upto[1:])),
        "the delay never falls before the skew crosses zero")
    chk(cross is not None and lock_at is not None,
        f"the skew crosses zero and lock is high after it within {SLEW_MAX} updates")
    if lock_at is not None:
        await b.step(16 + 32)
        s = b.samples[lock_at + 16]
        band = b.lock_band_ps(s)
        mx, _, _ = in_band(b, lock_at + 16, 32, band)
        chk(mx <= band and all(x.lock for x in b.samples[lock_at:]),
            f"lock holds, and the skew stays within +-{band:.1f} ps for 32 updates from 16 "
            f"after the crossing (largest {mx:.1f})")
    return moved


async def _locked_800(dut, chk):
    """A bench at 800 MHz (tt) locked from a preset at K = 4 and 32 updates on; None (with the
    update kinds checked) when lock does not rise."""
    b = Bench(dut, _table("tt.json"), 800.0)
    await b.start()
    got = await lock_from_preset(b, chk, ksel=h.KSEL_RST)
    if got is None:
        kinds_ok(b, chk)
        return None
    await b.step(32)
    return b


@logic_case
async def freeze(dut, chk):
    b = await _locked_800(dut, chk)
    if b is None:
        return "no lock"
    word = ctrl(h.EN, h.TRACK_ONLY)
    _, s0 = await _hold_frozen(b, chk, word | h.FREEZE, "EN | FREEZE", f_mhz=780.0)
    moved = await _resume(b, chk, word, s0)
    kinds_ok(b, chk)
    return f"held {FREEZE_HOLD} updates; moved {moved} updates after FREEZE cleared"


@logic_case
async def freeze_en_low(dut, chk):
    b = await _locked_800(dut, chk)
    if b is None:
        return "no lock"
    chk(b.state() == h.ST_TRACK and b.last.lock == 1,
        f"locked in track before the freeze (STATE {b.state()}, lock {b.last.lock})")
    since, s0 = await _hold_frozen(b, chk, ctrl(h.FREEZE), "FREEZE, EN clear", f_mhz=780.0)
    await _hold_frozen(b, chk, ctrl(h.EN, h.FREEZE), "EN | FREEZE", since=since)
    n_held = len(b.samples) - since
    moved = await _resume(b, chk, ctrl(h.EN), s0)
    kinds_ok(b, chk)
    return (f"held {n_held} updates at ({s0.c}, {s0.f}) in track, EN clear then set; moved "
            f"{moved} updates after FREEZE cleared")
