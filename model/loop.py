"""The deskew loop sampled once per logic update (design document, Model).

One sample per logic update k (one update per clk_log cycle, clk_log = f_ref / 8), supply V[k]:

    e[k] = D_line(c[k], f[k], V[k]) + D_spine(V[k]) - N*T + delta     far-leaf skew, ps
    p[k] = [e[k] < (2 p[k - 1] - 1) H / 2]      the detector's answer, 1 = leaf early: add delay
    d[k] = p[k - L]                        the decision the logic acts on
    codes[k + 1] = logic(d[k])             the RTL (dll_ctrl) in Icarus, never a transcription

D_line + D_spine comes from the table (line.py), delta is the table's offset_ps, H its hyst_ps,
T = 1 / f_ref. The detector has hysteresis: pd's input load follows its state, so it reads the
leaf early until e rises above +H/2 after a 1, and late until e falls below -H/2 after a 0
(benches/delta.py measures both turns); between the two it keeps its last answer. With H = 0,
p[k] = [e[k] < 0]. The skew stays put for the eight reference edges of an update, so the answer
to the update's last edge is the state that the next update's first edge meets.

Latency, L = 2. A code written at slot k (a clk_log rising edge) is applied by code_reg in the
second half of cycle k; the next reference edges carry it to the far leaf and the detector
decides; the retimer's first flop takes that decision at slot k + 1, its second at slot k + 2,
and the logic acts on it at slot k + 3. So the code that the logic writes at k + 3 is the first
to answer the code written at k: two updates of delay between e and the decision acted on.

N. The detector samples the far leaf on the reference edge and cannot tell one reference edge
from another: it decides on the skew to the nearest edge, e wrapped into [-T/2, T/2), which is
e itself while |e| < T/2. So the model does not pick N: the logic's coarse search walks the
codes until the decision turns from 1 to 0, and the loop then holds the leaf on the reference
edge nearest to it there. The skew figures use that N, N = round((D + delta) / T) at the code
that the search found (where lock rises), and keep it for the rest of the run, so that a slip of
a whole period shows as a skew of T rather than vanishing. Before lock the figures use the
nearest edge at each code, as the detector does.
"""
import collections
import math

L = 2          # updates of loop latency (above)
UPDATE_REF_PERIODS = 8   # one update per clk_log cycle, clk_log = f_ref / 8


def period_ps(f_mhz):
    """Reference period T, ps."""
    return 1e6 / f_mhz


def update_us(f_mhz):
    """Time of one logic update, us: 8 reference periods."""
    return UPDATE_REF_PERIODS / f_mhz


def nearest_n(d_ps, t_ps, delta_ps):
    """N of the reference edge nearest to the far leaf: round((D + delta) / T)."""
    return int(math.floor((d_ps + delta_ps) / t_ps + 0.5))


def skew(d_ps, n, t_ps, delta_ps):
    """e = D + delta - N*T, ps (positive: leaf late)."""
    return d_ps + delta_ps - n * t_ps


def decision(e_ps, t_ps, state=None, hyst_ps=0.0):
    """Detector decision on skew e: 1 (leaf early, add delay) when e, wrapped into [-T/2, T/2),
    lies below the turn of the detector's state: +hyst/2 after a 1, -hyst/2 after a 0, 0 with no
    state yet (the first answer)."""
    w = e_ps - t_ps * math.floor(e_ps / t_ps + 0.5)
    turn = 0.0 if state is None else (hyst_ps / 2 if state == 1 else -hyst_ps / 2)
    return 1 if w < turn else 0


class Pipeline:
    """d[k] = detector decision on e[k - L]: push the decision on e[k], get the one on e[k - L]."""

    def __init__(self, latency, fill):
        if latency < 0:
            raise ValueError("latency below 0")
        self.q = collections.deque([fill] * (latency + 1), maxlen=latency + 1)

    def push(self, d):
        self.q.append(d)
        return self.q[0]


def ramp(v0, v1, t0_us, t_ramp_us):
    """Supply profile V(t): v0 until t0, linear to v1 over t_ramp, then v1 (t in us)."""
    if t_ramp_us <= 0:
        raise ValueError("ramp time not positive")

    def v(t_us):
        if t_us <= t0_us:
            return v0
        if t_us >= t0_us + t_ramp_us:
            return v1
        return v0 + (v1 - v0) * (t_us - t0_us) / t_ramp_us
    return v


def f_cal_true(table, c, c2, n, t_ps, v=None):
    """Fine steps in the coarse step between codes c and c2 = c +- 1 as the loop meets it: the
    real fine codes f0 and f1 where D(c, f0) = D(c2, f1) = N*T - delta (linear between codes),
    F = |f0 - f1|. None when either crossing lies outside the fine range."""
    target = n * t_ps - table.offset_ps
    f0 = table.fine_crossing(c, target, v)
    f1 = table.fine_crossing(c2, target, v)
    if f0 is None or f1 is None:
        return None
    return abs(f0 - f1)


def gear_dither(skews_ps, codes, periods=2):
    """The loop's dither once the gear has engaged, from its skew and code in order from the lock
    flag on (one a logic update in the model, one a far-leaf edge on transistors).

    skews_ps: the far-leaf skew e of each sample; codes: the code each sample carried (any whole
    number that names the line's setting: a change of code starts a new level). A level's side is
    early (e < 0) or late; a crossing is a level that is late after an early one, and a dither
    period runs from one crossing to the next. The dither is read over the last `periods` whole
    periods of the run (the steady dither); the settling index is the first crossing from which
    every sample to the end lies within that dither's span (the gear's engagement and any slew
    after lock lie before it). A run with fewer than `periods` whole periods, or whose samples
    after the last crossing leave that span, has no dither: ValueError, never a figure.

    Returns {"pp_ps": peak to peak over the steady periods, "code_lo", "code_hi": the codes
    visited there, "period": the mean steady period in samples, "settle": the settling index
    (samples after the flag), "whole": whole periods from the settling index}.
    """
    e = [float(x) for x in skews_ps]
    c = [int(x) for x in codes]
    if len(e) != len(c) or not e:
        raise ValueError("gear_dither: one code a skew, and at least one sample")
    if any(not math.isfinite(x) for x in e) or periods < 1:
        raise ValueError("gear_dither: a skew is not finite, or fewer than one period asked for")
    starts = [0] + [i for i in range(1, len(c)) if c[i] != c[i - 1]]
    ends = starts[1:] + [len(c)]
    late = [sum(e[a:b]) / (b - a) >= 0 for a, b in zip(starts, ends)]
    cross = [starts[j] for j in range(1, len(starts)) if late[j] and not late[j - 1]]
    if len(cross) < periods + 1:
        raise ValueError(f"gear_dither: {max(0, len(cross) - 1)} whole dither periods after the "
                         f"flag, {periods} needed: the run is too short or the loop does not dither")
    a, b = cross[-periods - 1], cross[-1]
    lo, hi = min(e[a:b]), max(e[a:b])
    if not all(lo <= y <= hi for y in e[b:]):
        raise ValueError("gear_dither: the samples after the last crossing leave the span of the "
                         "last whole periods: the dither has not settled")
    settle = a
    for x in reversed(cross[:-periods - 1]):
        if not all(lo <= y <= hi for y in e[x:a]):
            break
        settle = x
    return {"pp_ps": hi - lo, "code_lo": min(c[a:b]), "code_hi": max(c[a:b]),
            "period": (b - a) / periods, "settle": settle,
            "whole": sum(1 for x in cross if x >= settle) - 1}
