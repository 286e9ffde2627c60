"""Edge, delay, skew and lock measurements on ngspice transient output.

Product code shared by the benches. Every function raises MeasureError when its
input is missing, garbled or does not hold what the measurement needs: a bench
that cannot measure fails, it never prints a zero.

Conventions
- Times in seconds, voltages in volts.
- An edge time is the linear interpolation of the crossing of `level`
  (normally vdd/2: 50 % to 50 % delays, as skew is defined).
- Skew = far-leaf rising edge - reference rising edge, wrapped into
  (-T/2, T/2]: positive means the leaf is late.
"""
import math

import numpy as np


class MeasureError(RuntimeError):
    """A measurement could not be made from the data given."""


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file written for the vectors `names`.

    wrdata writes, per row, a (scale, value) column pair for every vector.
    Returns {'time': t, name: v, ...}. Fails on a missing file, a short or
    non-numeric row, a column count that does not match `names`, a time axis
    that is not increasing, or too few rows.
    """
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as exc:
        raise MeasureError(f"cannot read {path}: {exc}") from exc
    rows = []
    for num, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2 * len(names):
            raise MeasureError(
                f"{path}:{num}: {len(fields)} columns, expected {2 * len(names)} for {names}")
        try:
            values = [float(f) for f in fields]
        except ValueError as exc:
            raise MeasureError(f"{path}:{num}: not a number: {text[:60]}") from exc
        if any(not math.isfinite(v) for v in values):
            raise MeasureError(f"{path}:{num}: non-finite value")
        rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} data rows, too few")
    data = np.array(rows)
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time axis is not increasing")
    out = {"time": t}
    for i, name in enumerate(names):
        out[name] = data[:, 2 * i + 1]
    return out


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses `level` upward (edge='rise') or downward ('fall')."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("crossings: time and value arrays differ or are too short")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"crossings: unknown edge {edge!r}")
    above = v > level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    t0, t1 = t[idx], t[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phases(rises, falls, t_from):
    """Durations of the high and low phases of a clock from its first edge at or after t_from:
    each phase bounded by two consecutive edges, rises and falls alternating. Fails on two
    edges of one kind in a row or fewer than four edges."""
    ed = sorted([(float(x), 1) for x in rises if x >= t_from] +
                [(float(x), 0) for x in falls if x >= t_from])
    if len(ed) < 4:
        raise MeasureError(f"phases: {len(ed)} edges after {t_from:.4e}, too few")
    for (a, ka), (_, kb) in zip(ed, ed[1:]):
        if ka == kb:
            raise MeasureError(f"phases: two {'rises' if ka else 'falls'} in a row at {a:.4e}")
    return np.array([b - a for (a, _), (b, _) in zip(ed, ed[1:])])


def paired_delays(in_edges, out_edges):
    """Delay of the k-th output edge after the k-th input edge, pairing by index.

    Both waveforms must start idle so that the first output edge belongs to the
    first input edge (a line whose delay spans several periods keeps the count).
    Fails when a delay is not positive: a missing or extra edge has broken the pairing.
    """
    a = np.asarray(in_edges, dtype=float)
    b = np.asarray(out_edges, dtype=float)
    n = min(a.size, b.size)
    if n == 0:
        raise MeasureError("paired_delays: no edges")
    d = b[:n] - a[:n]
    if np.any(d <= 0):
        raise MeasureError("paired_delays: an output edge precedes its input edge (lost or extra edge)")
    return d


def wrap_skew(ref_edges, leaf_edges, period):
    """Skew of each leaf edge against the nearest reference edge, in (-T/2, T/2].

    Returns (leaf_times, skews). Leaf edges outside the reference's span are dropped.
    """
    ref = np.asarray(ref_edges, dtype=float)
    leaf = np.asarray(leaf_edges, dtype=float)
    if ref.size < 2 or leaf.size == 0:
        raise MeasureError("wrap_skew: too few edges")
    if period <= 0:
        raise MeasureError("wrap_skew: period must be positive")
    keep = (leaf >= ref[0] - period / 2) & (leaf <= ref[-1] + period / 2)
    leaf = leaf[keep]
    if leaf.size == 0:
        raise MeasureError("wrap_skew: no leaf edge within the reference's span")
    j = np.searchsorted(ref, leaf)
    lo = ref[np.clip(j - 1, 0, ref.size - 1)]
    hi = ref[np.clip(j, 0, ref.size - 1)]
    nearest = np.where(np.abs(leaf - lo) <= np.abs(hi - leaf), lo, hi)
    s = leaf - nearest
    s = (s + period / 2) % period - period / 2
    s = np.where(np.isclose(s, -period / 2, rtol=0, atol=period * 1e-9), period / 2, s)
    return leaf, s


def segment_means(times, values, starts, settle, length):
    """Mean of `values` whose `times` lie in [start + settle, start + length) for each start."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    out = []
    for s in starts:
        sel = (times >= s + settle) & (times < s + length)
        if not np.any(sel):
            raise MeasureError(f"segment_means: no sample in the segment starting at {s:.4g} s")
        out.append(values[sel].mean())
    return np.array(out)


def spread(values):
    """(smallest, largest, largest - smallest) of a sequence; fails on an empty one."""
    v = np.asarray(values, dtype=float)
    if v.size == 0:
        raise MeasureError("spread: no values")
    return float(v.min()), float(v.max()), float(v.max() - v.min())


def preset_reading(times, skews, t_from, t_to, expect, step, tol_steps=0.7):
    """Skew the leaf shows while the preset stands: the median over the edges in [t_from, t_to).

    It must read the table's offset of the preset, `expect`, within `tol_steps` fine steps of
    `step`, and hold still (spread under one step): else the preset did not arrive as set, and
    the run cannot show a lock from it (MeasureError).
    """
    times = np.asarray(times, dtype=float)
    skews = np.asarray(skews, dtype=float)
    if step <= 0:
        raise MeasureError("preset_reading: the fine step must be positive")
    sel = (times >= t_from) & (times < t_to)
    if np.count_nonzero(sel) < 3:
        raise MeasureError(f"preset_reading: {np.count_nonzero(sel)} edges while the preset stands, "
                           "fewer than 3")
    r = float(np.median(skews[sel]))
    if np.ptp(skews[sel]) > step:
        raise MeasureError(f"preset_reading: the skew moves by {np.ptp(skews[sel]) * 1e12:.1f} ps "
                           "while the preset stands")
    if abs(r - expect) > tol_steps * step:
        raise MeasureError(f"preset_reading: the skew reads {r * 1e12:.1f} ps under the preset, the "
                           f"table gives {expect * 1e12:.1f} ps (+-{tol_steps * step * 1e12:.1f})")
    return r


def moves_both_ways(codes):
    """The fine code, sampled after the preset, must step both up and down (a loop that
    tracks dithers; a frozen run or a slow walk does not): MeasureError otherwise."""
    c = np.asarray(codes)
    if c.size < 2:
        raise MeasureError("moves_both_ways: too few code samples")
    d = np.diff(c.astype(int))
    if not np.any(d > 0) or not np.any(d < 0):
        raise MeasureError("the fine code did not move both up and down after the preset "
                           f"(codes {int(c.min())}..{int(c.max())}): the loop did not track")


def lock_index(skews, band, hold):
    """Index of the edge from which the loop has locked, or None.

    Locked from edge i on: the skew has crossed zero (its sign differs from that of the first
    skew) at or before i, and every skew from i to the end of the run lies within `band` of the
    lock point (the mean of the run's second half), for at least `hold` edges. Returns
    (index or None, lock point).
    """
    s = np.asarray(skews, dtype=float)
    n = s.size
    if n < 8:
        raise MeasureError("lock_index: too few cycles")
    if band <= 0:
        raise MeasureError("lock_index: band must be positive")
    point = float(s[n // 2:].mean())
    side = np.sign(s[0])
    if side == 0:
        crossed = 0
    else:
        hit = np.nonzero(np.sign(s) != side)[0]
        if hit.size == 0:
            return None, point
        crossed = int(hit[0])
    outside = np.nonzero(np.abs(s - point) > band)[0]
    settled = int(outside[-1]) + 1 if outside.size else 0
    i = max(crossed, settled)
    if n - i < hold:
        return None, point
    return i, point


def parse_figures(text, names):
    """Read `name = number` lines printed by ngspice for each of `names`.

    The last value printed under a name wins (ngspice's meas and print both
    print such lines). A name with no line, or a value that is not a finite
    number, fails: a failed .meas must never pass as its old value.
    """
    found = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        key, _, rest = line.partition("=")
        key = key.strip()
        if key in names:
            token = rest.split()[0] if rest.split() else ""
            try:
                val = float(token)
            except ValueError as exc:
                raise MeasureError(f"figure {key}: not a number: {rest.strip()[:40]}") from exc
            if not math.isfinite(val):
                raise MeasureError(f"figure {key}: not finite")
            found[key] = val
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasureError(f"figures missing from the simulation log: {', '.join(missing)}")
    return found


def decision_flip(skews, decisions, min_side=3, max_extra=2, near=3e-12):
    """Skew at which a bang-bang detector's decision flips, from a sweep of the skew.

    skews: the true skew of each cycle (s; positive: the leaf late), strictly increasing or
    strictly decreasing (a sweep in either direction); decisions: the detector's decision of
    each cycle, 1 (the leaf early) or 0 (late). Ordered by skew, the decisions must run from 1s
    to 0s. The flip is taken between the last 1 and the first 0, at the mean of their skews
    (with a clean sequence they are neighbours, and this is the linear interpolation of the
    decision at one half). A sequence that changes more than once holds stray decisions; up to
    `max_extra` changes beyond the one flip are accepted if the stretch from the first 0 to the
    last 1 is no wider than `near`, more fail. The flip must lie inside the sweep: at least
    `min_side` cycles of 1 before the first 0 and of 0 after the last 1.
    Returns {'flip': skew (s), 'changes': decision changes along the sweep ordered by skew,
    'strays': [(skew, decision)] from the first 0 to the last 1 when they are out of order,
    'last1', 'first0': skews (s)}.
    """
    s = np.asarray(skews, dtype=float)
    d = np.asarray(decisions)
    if s.ndim != 1 or d.ndim != 1 or s.size != d.size:
        raise MeasureError("decision_flip: skews and decisions must be two sequences of one length")
    if s.size < 2 * min_side + 2:
        raise MeasureError(f"decision_flip: {s.size} cycles, too few for a flip with {min_side} "
                           "on each side")
    if not np.all(np.isfinite(s)):
        raise MeasureError("decision_flip: a skew is not a finite number")
    if d.dtype == bool or not np.all(np.isin(d, (0, 1))):
        raise MeasureError("decision_flip: a decision is not 0 or 1")
    step = np.diff(s)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise MeasureError("decision_flip: the skews do not move one way through the sweep")
    order = np.argsort(s)
    s, d = s[order], d[order].astype(int)
    if d[0] == 0 and d[-1] == 1:
        raise MeasureError("decision_flip: the decision goes from 0 to 1 as the leaf gets later: "
                           "the detector's sense or the skew's sign is swapped")
    zeros = np.nonzero(d == 0)[0]
    ones = np.nonzero(d == 1)[0]
    if zeros.size == 0 or ones.size == 0:
        raise MeasureError(f"decision_flip: the decision is {d[0]} over the whole sweep "
                           f"({s[0] * 1e12:.1f} to {s[-1] * 1e12:.1f} ps): no flip inside it")
    first0, last1 = int(zeros[0]), int(ones[-1])
    changes = int(np.count_nonzero(np.diff(d)))
    lo, hi = min(first0, last1), max(first0, last1)
    strays = [(float(s[i]), int(d[i])) for i in range(lo, hi + 1)] if last1 > first0 else []
    trace = " ".join(f"{s[i] * 1e12:.1f}:{d[i]}" for i in range(lo, hi + 1))
    if first0 < min_side or s.size - 1 - last1 < min_side:
        raise MeasureError(f"decision_flip: the flip lies within {min_side} cycles of the sweep's "
                           f"end ({s[0] * 1e12:.1f} to {s[-1] * 1e12:.1f} ps; flip near {trace} ps)")
    if changes - 1 > max_extra or abs(s[last1] - s[first0]) > near:
        raise MeasureError(f"decision_flip: {changes} decision changes, from the first 0 to the "
                           f"last 1 (skew ps:decision) {trace}; at most {max_extra} beyond the "
                           f"flip, within {near * 1e12:.1f} ps")
    return {"flip": float((s[first0] + s[last1]) / 2), "changes": changes, "strays": strays,
            "last1": float(s[last1]), "first0": float(s[first0])}

def detector_answer(x, hyst, band, state):
    """What a detector with hysteresis answers to a skew (model/loop.py): x the skew plus delta
    (s; its turns at -hyst/2 coming from late and +hyst/2 coming from early), `state` its last
    answer (1, 0, or None when not known). 1 (the leaf early) below -hyst/2, 0 above +hyst/2, the
    state between; None (not judged) within `band` of either turn, or between them with no state.
    """
    lo, hi = -hyst / 2, hyst / 2
    if abs(x - lo) < band or abs(x - hi) < band:
        return None
    if x < lo:
        return 1
    if x > hi:
        return 0
    return None if state is None else int(state)


def dither_lock(skews, codes, band, periods=2):
    """Lock of a bang-bang loop that dithers, from its skew and fine code per reference cycle
    (design document, Benches and the loop in two runs: lock figures; design review E4).

    skews: far-leaf skew of each cycle, in order; codes: the fine code that each cycle's edge
    carried. A level is a run of cycles with one code; its skew is their mean. The first crossing
    is the first level whose skew lies on the other side of zero than the first level's (the
    preset's); a dither period runs from a crossing in that direction to the next one. The lock
    point is the mean skew over the whole periods that follow the first crossing. Locked from
    cycle i on: i is at or after the first crossing, every skew from i to the end of the run lies
    within `band` of the lock point, and at least `periods` whole periods start at or after i.
    A run that ends inside its first dither period, a frozen run and a walk that never turns
    back are not locked.

    Returns {"index": i or None, "point", "periods": whole periods from i (or from the first
    crossing when not locked), "period_cycles": the mean period, "crossings": the crossings'
    cycles}; point and period_cycles are None when no whole period follows the first crossing.
    """
    s = np.asarray(skews, dtype=float)
    c = np.asarray(codes, dtype=float)
    if s.ndim != 1 or s.shape != c.shape:
        raise MeasureError("dither_lock: skews and codes differ in length or shape")
    if s.size < 8:
        raise MeasureError("dither_lock: too few cycles")
    if not np.all(np.isfinite(s)) or not np.all(np.isfinite(c)) or np.any(c != np.round(c)):
        raise MeasureError("dither_lock: a skew is not finite or a code is not whole")
    if not band > 0 or periods < 1:
        raise MeasureError("dither_lock: band must be positive and periods at least 1")
    starts = np.concatenate([[0], np.nonzero(np.diff(c))[0] + 1])
    ends = np.concatenate([starts[1:], [s.size]])
    level = np.array([s[a:b].mean() for a, b in zip(starts, ends)])
    side = np.sign(level[0])
    if side == 0:
        raise MeasureError("dither_lock: the first level reads zero skew: no side to cross from")
    other = level * side < 0                       # on the other side of zero
    cross = [int(starts[k]) for k in range(1, level.size) if other[k] and not other[k - 1]]
    out = {"index": None, "point": None, "periods": 0, "period_cycles": None,
           "crossings": cross}
    if len(cross) < 2:
        return out
    point = float(s[cross[0]:cross[-1]].mean())
    out["point"] = point
    out["period_cycles"] = float(np.mean(np.diff(cross)))
    outside = np.nonzero(np.abs(s - point) > band)[0]
    outside = outside[outside >= cross[0]]
    i = max(cross[0], int(outside[-1]) + 1 if outside.size else 0)
    whole = sum(1 for a in cross[:-1] if a >= i)
    out["periods"] = whole
    if whole >= periods:
        out["index"] = i
    return out
