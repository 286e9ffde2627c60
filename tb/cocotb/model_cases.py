"""Model cases of the deskew loop: the RTL (dll_ctrl) in Icarus, the sampled model around it
(harness.py). Run by model/run.py, one case a run, with the table in $DESKEW_TABLE; each writes
its figures to $DESKEW_RESULT as {"case", "figures", "error"}. An error means the case could not
reach the point it measures from, and it fails the run.

Latency: both cases run the loop with the latency L in $DESKEW_LATENCY (model/run.py --latency).

Supply: lock_time runs at the table's lowest supply (its only one, or at ss the corner's 1.71 V
below the 1.80 V entry); supply_step starts at 1.80 V.

lock_time (at the table's frequency: 600 MHz in the model bench, specification row lock_time;
the loop bench runs it on its 800 MHz table for the gear's dither)
  Reset, then the logic's own path: the sequencer's coarse search, calibration, fine
  acquisition and lock, with no register write. Runs until lock rises, at most LOCK_MAX updates
  (60 us at 600 MHz, twice the row's limit), then RESULT_HOLD more updates, and on to
  GEAR_UPDATES after the flag.
  lock_time_us   reset release to the clk_log edge where lock rose; when lock never rises, the
                 run's length plus one update
  coarse, fine   codes at the end of the RESULT_HOLD updates (CODE register); f_cal (FCAL register)
  n_periods      N at the lock code (nearest reference edge); lock_updates (updates to lock,
                 0 without lock); skew_end_ps (skew at the last of the RESULT_HOLD updates)
  With lock, the dither once the gear has engaged (K = 1 << KSEL out of reset, 4), over the
  GEAR_UPDATES updates from the flag (model/loop.py gear_dither, on the skew e and the fine code
  of each update; an error when it finds fewer than GEAR_PERIODS whole periods, or the coarse
  code or the calibration banks move):
  gear_dither_pp_ps           peak to peak of the skew over the last GEAR_PERIODS whole periods
  gear_dither_codes           the fine codes it spans (code_hi - code_lo; and both codes)
  gear_dither_period_updates  its period; gear_settle_updates, updates from the flag until the
                              skew stays inside that span; gear_dither_periods, whole periods
                              from there; gear_lock_falls, lock falls over the window

supply_step (ss, a table at two supplies, 600 MHz; rows supply_step_*)
  STEP_OFFSETS runs from reset, one simulation: in run o the table's offset_ps is raised by
  o / STEP_OFFSETS of the table's mean fine step at 1.80 V, so that the lock point takes STEP_OFFSETS
  places within one fine step (the worst skew of the step moved from 48.7 to 62.8 ps with the
  lock point's place alone, 16 phases each, at L_GEAR = 3: the model bench's ss table, an
  offset sweep outside the sign-off). In each run, from lock reached as in lock_time (supply
  1.80 V) and LOCK_SETTLE updates more, PHASES cycles: the supply ramps from 1.80 to 1.71 V in
  1 us and the run goes on for 2 us (the judged window), then back to 1.80 V in 1 us and
  RECOVER_US more, in lock again; each cycle starts one update later than the last, so the steps
  start at PHASES phases of the dither.
  step_skew_min_ps, step_skew_max_ps   lowest and highest far-leaf skew over the judged windows
                                       of every run (N from the lock code)
  step_lock_drops                      times lock falls in the judged windows
  and step_offsets, step_phases, step_worst_offset and step_worst_phase (of the largest skew
  either way), step_skew_before_ps (at the start of the step with the highest skew),
  step_coarse_moves (coarse codes crossed, the most in one run).
  Without lock from reset the step cannot run: an error.

cal_phases (the line bench's 800 MHz table; rows carry_step_min / max through the line bench)
  CAL_PHASES runs from reset, one simulation: in run p the table's offset_ps is raised by
  p / CAL_PHASES of the table's mean fine step (fine_ps[63] / 63), which moves the lock point by
  that much within one fine step; the logic's own path (coarse search, then calibration) runs
  until the calibration ends, at most CAL_END_MAX updates.
  cal_phases           the number of runs
  and per run p (suffix _p<p>):
  cal_offset_ps        the offset the run used
  cal_fcal             F_cal in the FCAL register after the calibration
  cal_trim_fail        1 if the calibration ended in a trim failure (F_cal then keeps the
                       register's value)
  cal_q0, cal_q1       the two crossings in quarter fine steps (CALRES)
  cal_c0, cal_c1       the coarse codes of those crossings: among the coarse codes that the
                       calibration visited, the one whose crossing in the table lies nearest
                       q0 / 4 + 1/8 (and q1 / 4 + 1/8); their N is that of the code where the
                       calibration started
  cal_ftrue            the table's F there (model/loop.py f_cal_true), printed only when both
                       crossings lie in the fine range
  cal_c0, cal_c1 and cal_ftrue are not printed after a trim failure or for a table whose fine
  line does not grow with the code (it has no crossing to name). An error when a run does not
  reach or end its calibration, or when its crossings do not lie at two adjacent coarse codes.
"""
import json
import os

import cocotb

from harness import CALRES, CODE, FCAL, KSEL_RST, ST_CAL, STATUS, TRIM_FAIL_B, Bench, lock_time_us
from model import line, loop

F_MHZ = 600.0
LOCK_MAX = 4500          # updates: 60 us at 600 MHz
RESULT_HOLD = 32         # updates after lock before the codes are read
GEAR_UPDATES = 240       # updates from the lock flag over which the gear's dither is read: at
                         # K = 4, L_GEAR = 2 a step takes 6 updates and a dither over two codes
                         # 12; 240 leave the gear's engagement (and a slew) and many whole periods
GEAR_PERIODS = 2         # the steady dither is read over the last two whole periods
LOCK_SETTLE = 64         # updates in lock before the supply step (the gear reaches K after lock)
PHASES = 16              # phases of the dither at which the step starts (one update apart)
STEP_OFFSETS = 8         # lock points at 0, 1/8, ..., 7/8 of a fine step
RECOVER_US = 2.0         # after the step back up to 1.80 V, before the next phase
V0, V1, RAMP_US, AFTER_US = 1.80, 1.71, 1.0, 2.0
CAL_PHASES = 8           # lock points at 0, 1/8, ..., 7/8 of a fine step
CAL_START_MAX = 1500     # updates from reset to the calibration: search 64 (L + 8) with margin
CAL_END_MAX = 1200       # updates for the calibration (dll_cal's bound: 722 at L_WAIT = 4)


def _write(case, figures, error=None):
    with open(os.environ["DESKEW_RESULT"], "w") as fh:
        json.dump({"case": case, "figures": figures, "error": error}, fh, indent=1)


def _table():
    return line.load(os.environ["DESKEW_TABLE"])


def _latency():
    """Loop latency L in updates from the runner (model/run.py --latency)."""
    return int(os.environ["DESKEW_LATENCY"])


@cocotb.test()
async def lock_time(dut):
    table = _table()
    b = Bench(dut, table, table.freq_mhz, supply=lambda t_us: table.vdds[0], latency=_latency())
    await b.start()
    got = await b.until(lambda x: x.last.lock == 1, LOCK_MAX)
    if got is None:
        # the run's length (reset release to its last update) plus one update
        t_lock = b.last.t_us - b.t_release_us + b.t_log_us
    else:
        t_lock = lock_time_us(b, b.last.k)
    i_lock = len(b.samples) - 1
    await b.step(RESULT_HOLD)
    code = await b.read(CODE)
    fcal = await b.read(FCAL)
    s = b.samples[-1]
    gear = {}
    if got is not None:
        # the gear engaged at lock (K = 1 << KSEL, KSEL as out of reset): GEAR_UPDATES from the flag
        await b.step(max(0, i_lock + GEAR_UPDATES - (len(b.samples) - 1)))
        win = b.samples[i_lock:i_lock + GEAR_UPDATES + 1]
        if len({x.c for x in win}) != 1 or len({x.sub for x in win}) != 1:
            _write("lock_time", {}, "the coarse code or the calibration banks moved after lock: "
                                    "the gear's dither is read in fine codes at one coarse code")
            return
        try:
            g = loop.gear_dither([x.e_ps for x in win], [x.f for x in win], GEAR_PERIODS)
        except ValueError as exc:
            _write("lock_time", {}, f"no dither at K = {1 << KSEL_RST} after lock: {exc}")
            return
        gear = {"gear_dither_pp_ps": g["pp_ps"], "gear_dither_codes": g["code_hi"] - g["code_lo"],
                "gear_dither_code_lo": g["code_lo"], "gear_dither_code_hi": g["code_hi"],
                "gear_dither_period_updates": g["period"], "gear_settle_updates": g["settle"],
                "gear_dither_periods": g["whole"], "gear_updates": GEAR_UPDATES,
                "gear_lock_falls": sum(1 for k in b.lock_falls if win[0].k <= k <= win[-1].k)}
    figures = {
        "lock_time_us": t_lock,
        "lock_updates": got or 0,
        "coarse": (code >> 8) & 63,
        "fine": code & 63,
        "f_cal": fcal & 63,
        "n_periods": loop.nearest_n(s.d_ps, b.t_ps, table.offset_ps),
        "vdd": s.v,
        "skew_end_ps": s.e_ps,
        "kind_violations": len(b.kind_errors),
    }
    figures.update(gear)
    _write("lock_time", figures)


@cocotb.test()
async def supply_step(dut):
    table = _table()
    if len(table.vdds) != 2:
        _write("supply_step", {}, f"the table holds {len(table.vdds)} supply; the step needs two")
        return
    v_now = {"ramp": None}

    def supply(t_us):
        r = v_now["ramp"]
        return V0 if r is None else r(t_us)

    base = table.offset_ps
    step = table.fine_step(V0)
    b = Bench(dut, table, F_MHZ, supply=supply, latency=_latency())
    runs = []        # per run: (windows, skews before each step, lock updates)
    for o in range(STEP_OFFSETS):
        table.offset_ps = base + o * step / STEP_OFFSETS
        v_now["ramp"] = None
        if o == 0:
            await b.start()
        else:
            await b.reset()
        got = await b.until(lambda x: x.last.lock == 1, LOCK_MAX)
        if got is None:
            _write("supply_step", {}, f"run {o}: no lock from reset within {LOCK_MAX} updates at "
                                      f"{V0} V: the step cannot start")
            return
        await b.step(LOCK_SETTLE)
        # the step at PHASES phases of the dither: down at 1.80 -> 1.71 V (judged), then back up
        # (not judged) and RECOVER_US at 1.80 V in lock; each cycle starts one update later in
        # the dither than the one before
        wins, befores = [], []
        for p in range(PHASES):
            await b.step(p)
            if b.last.lock != 1:
                _write("supply_step", {}, f"run {o}, phase {p}: not in lock at 1.80 V before the step")
                return
            t0 = b.last.t_us
            v_now["ramp"] = loop.ramp(V0, V1, t0, RAMP_US)
            k0 = len(b.samples)
            befores.append(b.last.e_ps)
            await b.step(int(round((RAMP_US + AFTER_US) / b.t_log_us)))
            wins.append(b.samples[k0:])
            t1 = b.last.t_us
            v_now["ramp"] = loop.ramp(V1, V0, t1, RAMP_US)
            await b.step(int(round((RAMP_US + RECOVER_US) / b.t_log_us)))
            got_back = await b.until(lambda x: x.last.lock == 1, LOCK_MAX)
            if got_back is None:
                _write("supply_step", {}, f"run {o}, phase {p}: no lock at 1.80 V after the step back")
                return
        runs.append((wins, befores, got))
    table.offset_ps = base
    # (run, phase, lowest, highest) of every judged window
    spans = [(o, p, min(s.e_ps for s in w), max(s.e_ps for s in w))
             for o, (wins, _, _) in enumerate(runs) for p, w in enumerate(wins)]
    worst = max(spans, key=lambda x: max(x[3], -x[2]))
    top = max(spans, key=lambda x: x[3])
    drops = sum(1 for wins, _, _ in runs for w in wins for k in b.lock_falls if w[0].k <= k <= w[-1].k)
    moves = [max(s.c for w in wins for s in w) - min(s.c for w in wins for s in w)
             for wins, _, _ in runs]
    figures = {
        "step_skew_min_ps": min(x[2] for x in spans),
        "step_skew_max_ps": max(x[3] for x in spans),
        "step_lock_drops": drops,
        "step_offsets": STEP_OFFSETS,
        "step_phases": PHASES,
        "step_worst_offset": worst[0],
        "step_worst_phase": worst[1],
        "step_skew_before_ps": runs[top[0]][1][top[1]],
        "step_coarse_moves": max(moves),
        "step_v_end": runs[-1][0][-1][-1].v,
        "lock_updates": runs[0][2],
        "kind_violations": len(b.kind_errors),
    }
    _write("supply_step", figures)


def _crossing_code(table, codes, q, target_ps):
    """Of the coarse codes `codes`, the one whose fine crossing of target_ps lies nearest the
    middle of quarter step q (q / 4 + 1/8 fine steps)."""
    near = []
    for c in codes:
        x = table.fine_crossing(c, target_ps)
        if x is not None:
            near.append((abs(x - (q / 4 + 0.125)), c))
    return min(near)[1] if near else None


@cocotb.test()
async def cal_phases(dut):
    table = _table()
    base = table.offset_ps
    step = table.fine_step()
    fine = table.fine()
    grows = all(y > x for x, y in zip(fine, fine[1:]))   # else the table has no crossings to name
    b = Bench(dut, table, table.freq_mhz, latency=_latency())
    figures = {"cal_phases": CAL_PHASES}
    for p in range(CAL_PHASES):
        table.offset_ps = base + p * step / CAL_PHASES
        if p == 0:
            await b.start()
        else:
            await b.reset()
        began = await b.until(lambda x: x.state() == ST_CAL, CAL_START_MAX)
        if began is None:
            _write("cal_phases", figures, f"run {p}: no calibration within {CAL_START_MAX} "
                                          "updates of reset")
            return
        k0 = len(b.samples) - 1
        ended = await b.until(lambda x: x.state() != ST_CAL, CAL_END_MAX)
        if ended is None:
            _write("cal_phases", figures, f"run {p}: the calibration did not end within "
                                          f"{CAL_END_MAX} updates")
            return
        win = b.samples[k0 - 3:]          # the polled state lags by up to three updates
        fcal = (await b.read(FCAL)) & 63
        status = await b.read(STATUS)
        res = await b.read(CALRES)
        q0, q1 = res & 255, (res >> 8) & 255
        start = b.samples[k0 - 3]
        target = start.n * b.t_ps - table.offset_ps
        visited = sorted({s.c for s in win})
        c0 = _crossing_code(table, visited, q0, target)
        c1 = _crossing_code(table, visited, q1, target)
        tag = f"_p{p}"
        figures.update({f"cal_offset_ps{tag}": table.offset_ps, f"cal_fcal{tag}": fcal,
                        f"cal_trim_fail{tag}": int(bool(status & TRIM_FAIL_B)),
                        f"cal_q0{tag}": q0, f"cal_q1{tag}": q1})
        if not (status & TRIM_FAIL_B) and grows:
            if c0 is None or c1 is None or abs(c0 - c1) != 1:
                _write("cal_phases", figures, f"run {p}: crossings q0 {q0}, q1 {q1} not found at "
                                              f"two adjacent codes of those visited {visited}")
                return
            figures.update({f"cal_c0{tag}": c0, f"cal_c1{tag}": c1})
            ft = loop.f_cal_true(table, c0, c1, start.n, b.t_ps)
            if ft is not None:
                figures[f"cal_ftrue{tag}"] = ft
    table.offset_ps = base
    figures["kind_violations"] = len(b.kind_errors)
    _write("cal_phases", figures)
