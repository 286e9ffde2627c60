"""Edge, delay, skew and lock measurements on ngspice transient output.

Product code shared by the benches. Every function raises MeasureError when its
input is missing, garbled or does not hold what the measurement needs: a bench
that cannot measure fails, it never prints a zero.

Conventions
- Times in seconds, voltages in volts.
- An edge time is the linear interpolation of the crossing of `level`
  (normally vdd/2: 50 % to 50 % delays, as the architecture defines skew).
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


def lock_cycle(skews, band):
    """Reference cycle at which the loop has locked, from per-cycle skews.

    The settled point is the mean of the second half of the run. The loop has
    locked at the later of (a) the first cycle at which the skew reaches or
    crosses the settled point from the side where it started, and (b) the cycle
    after the last one whose skew lies more than `band` from the settled point.
    A run whose skew never reaches the settled point, leaves the band in its last
    quarter, or does not cross the settled point at least twice in its second half
    (a bang-bang loop in lock dithers across it; a slow walk does not), has not
    locked: MeasureError.
    Returns (cycle index, settled point).
    """
    s = np.asarray(skews, dtype=float)
    n = s.size
    if n < 8:
        raise MeasureError("lock_cycle: too few cycles")
    if band <= 0:
        raise MeasureError("lock_cycle: band must be positive")
    settled = float(s[n // 2:].mean())
    side = np.sign(s[0] - settled)
    if side == 0:
        reached = 0
    else:
        hit = np.nonzero(np.sign(s - settled) != side)[0]
        if hit.size == 0:
            raise MeasureError("lock_cycle: the skew never reaches its settled point")
        reached = int(hit[0])
    outside = np.nonzero(np.abs(s - settled) > band)[0]
    last_out = int(outside[-1]) + 1 if outside.size else 0
    if last_out > n - n // 4:
        raise MeasureError("lock_cycle: the skew leaves the lock band in the last quarter of the run")
    half = np.sign(s[n // 2:] - settled)
    half = half[half != 0]
    if np.count_nonzero(half[1:] != half[:-1]) < 2:
        raise MeasureError("lock_cycle: no dither across the settled point in the second half: not locked")
    return max(reached, last_out), settled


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
