"""Code-to-delay table of the deskew loop: D_line(c, f, V) + D_spine(V), in ps.

Table file (JSON), the form that the line benches write and the model reads:
  {"source": "<run that made it, schematic or extracted>", "corner": "tt", "freq_mhz": 600,
   "offset_ps": 0.0, "hyst_ps": 0.0,
   "tables": [{"vdd": 1.80, "coarse_ps": [64 numbers], "fine_ps": [64 numbers],
               "sub_ps": [half, quarter]}, ...]}
One entry per supply measured, one or two. At each supply
  D(c, f, s) = coarse_ps[c] + fine_ps[f] + s_half * sub_ps[0] + s_quarter * sub_ps[1]
from rx_out to the far leaf, with coarse_ps[0] the delay at code (0, 0) and fine_ps[0] = 0.
c is the coarse tap that the rising edge follows, f the fine code, s the fine line's two
calibration banks (bit 1 the half-unit bank, bit 0 the quarter-unit bank; only the calibration
sets them), whose weights sub_ps the line bench measures at fine code 0. offset_ps is delta, the
static offset of the detector and its feeders (model's skew equation, loop.py), the centre of its
two turns; hyst_ps (at least 0) the distance between the turns, the detector's hysteresis
(benches/delta.py). hyst_ps is optional: a table without it models a detector with one turn (the
tables typed in from line benches that did not measure the hysteresis).

Supply: with two entries, every code's delay is linear in V through the two supplies, between
and beyond them. With one entry the table has no supply dependence and holds at its own vdd only.

The loader fails (TableError) on a missing, extra, mistyped or non-finite field, a list that is
not 64 long, fine_ps[0] other than 0, sub_ps not two positive numbers, or two entries at the same
supply.
"""
import json
import math

import numpy as np

NCODE = 64
KEYS = {"source", "corner", "freq_mhz", "offset_ps", "tables"}
OPTIONAL_KEYS = {"hyst_ps"}
ENTRY_KEYS = {"vdd", "coarse_ps", "fine_ps", "sub_ps"}


class TableError(ValueError):
    """A table file that is missing, garbled or asked for what it does not hold."""


def _number(x, what):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise TableError(f"{what}: {x!r} is not a finite number")
    return float(x)


def _codes(x, what):
    if not isinstance(x, list) or len(x) != NCODE:
        raise TableError(f"{what}: not a list of {NCODE} numbers")
    return np.array([_number(v, f"{what}[{i}]") for i, v in enumerate(x)])


class LineTable:
    """Delay of the line and spine at each code and supply, from one table file."""

    def __init__(self, doc, where="table"):
        if not isinstance(doc, dict):
            raise TableError(f"{where}: not a JSON object")
        missing, extra = KEYS - doc.keys(), doc.keys() - KEYS - OPTIONAL_KEYS
        if missing or extra:
            raise TableError(f"{where}: missing {sorted(missing)}, unknown {sorted(extra)}")
        for k in ("source", "corner"):
            if not isinstance(doc[k], str) or not doc[k].strip():
                raise TableError(f"{where}: {k} is not a non-empty string")
        self.source = doc["source"]
        self.corner = doc["corner"]
        self.freq_mhz = _number(doc["freq_mhz"], f"{where}: freq_mhz")
        if self.freq_mhz <= 0:
            raise TableError(f"{where}: freq_mhz {self.freq_mhz} is not positive")
        self.offset_ps = _number(doc["offset_ps"], f"{where}: offset_ps")
        self.hyst_ps = _number(doc.get("hyst_ps", 0.0), f"{where}: hyst_ps")
        if self.hyst_ps < 0:
            raise TableError(f"{where}: hyst_ps {self.hyst_ps} is negative")
        tabs = doc["tables"]
        if not isinstance(tabs, list) or not 1 <= len(tabs) <= 2:
            raise TableError(f"{where}: tables is not a list of one or two entries")
        ents = []
        for i, t in enumerate(tabs):
            w = f"{where}: tables[{i}]"
            if not isinstance(t, dict) or t.keys() != ENTRY_KEYS:
                raise TableError(f"{w}: fields are not exactly {sorted(ENTRY_KEYS)}")
            v = _number(t["vdd"], f"{w}.vdd")
            if v <= 0:
                raise TableError(f"{w}.vdd {v} is not positive")
            coarse = _codes(t["coarse_ps"], f"{w}.coarse_ps")
            fine = _codes(t["fine_ps"], f"{w}.fine_ps")
            if fine[0] != 0.0:
                raise TableError(f"{w}.fine_ps[0] is {fine[0]}, not 0")
            sub = t["sub_ps"]
            if not isinstance(sub, list) or len(sub) != 2:
                raise TableError(f"{w}.sub_ps: not a list of two numbers")
            sub = np.array([_number(x, f"{w}.sub_ps[{i}]") for i, x in enumerate(sub)])
            if np.any(sub <= 0):
                raise TableError(f"{w}.sub_ps: {list(sub)} not both positive")
            ents.append((v, coarse, fine, sub))
        ents.sort(key=lambda e: e[0])
        if len(ents) == 2 and ents[0][0] == ents[1][0]:
            raise TableError(f"{where}: two entries at {ents[0][0]} V")
        self.vdds = tuple(e[0] for e in ents)
        self._coarse = [e[1] for e in ents]
        self._fine = [e[2] for e in ents]
        self._sub = [e[3] for e in ents]

    # ---- the table at one supply
    def _at(self, rows, v):
        if v is None:
            v = self.vdds[0] if len(self.vdds) == 1 else None
            if v is None:
                raise TableError("a table at two supplies needs the supply")
        if len(self.vdds) == 1:
            if abs(v - self.vdds[0]) > 1e-9:
                raise TableError(f"the table holds {self.vdds[0]} V only, not {v} V")
            return rows[0]
        (v1, v2), (r1, r2) = self.vdds, rows
        return r1 + (v - v1) * (r2 - r1) / (v2 - v1)

    def coarse(self, v=None):
        """coarse_ps at supply v (64 values)."""
        return self._at(self._coarse, v)

    def fine(self, v=None):
        """fine_ps at supply v (64 values)."""
        return self._at(self._fine, v)

    def sub(self, v=None):
        """sub_ps at supply v: the half- and quarter-unit banks' delays."""
        return self._at(self._sub, v)

    def delay(self, c, f, v=None, s=0):
        """D_line(c, f, s, V) + D_spine(V), ps: coarse_ps[c] + fine_ps[f] + the calibration
        banks of s (bit 1 half, bit 0 quarter) at supply v."""
        if not (0 <= c < NCODE and 0 <= f < NCODE and 0 <= s <= 3):
            raise TableError(f"code ({c}, {f}, {s}) out of range")

        def at(i):
            sub = self._sub[i]
            return self._coarse[i][c] + self._fine[i][f] + (s >> 1) * sub[0] + (s & 1) * sub[1]
        if len(self.vdds) == 1:
            self._at(self._coarse, v)   # checks the supply
            return float(at(0))
        if v is None:
            raise TableError("a table at two supplies needs the supply")
        (v1, v2) = self.vdds
        a, b = at(0), at(1)
        return float(a + (v - v1) * (b - a) / (v2 - v1))

    def fine_step(self, v=None):
        """Mean fine step, ps: fine_ps[63] / 63."""
        return float(self.fine(v)[-1] / (NCODE - 1))

    def coarse_step(self, v=None):
        """Mean coarse step, ps: (coarse_ps[63] - coarse_ps[0]) / 63."""
        c = self.coarse(v)
        return float((c[-1] - c[0]) / (NCODE - 1))

    def fine_crossing(self, c, target_ps, v=None):
        """Real fine code at which D(c, f) = target_ps, linear between codes; None when the
        target lies outside the fine range at coarse c (or the fine line is not monotonic)."""
        d = self.coarse(v)[c] + self.fine(v)
        if np.any(np.diff(d) <= 0) or not d[0] <= target_ps <= d[-1]:
            return None
        return float(np.interp(target_ps, d, np.arange(NCODE)))

    def to_dict(self):
        """The table as a JSON document of the file's form."""
        return {"source": self.source, "corner": self.corner, "freq_mhz": self.freq_mhz,
                "offset_ps": self.offset_ps, "hyst_ps": self.hyst_ps,
                "tables": [{"vdd": v, "coarse_ps": [float(x) for x in co],
                            "fine_ps": [float(x) for x in fi], "sub_ps": [float(x) for x in su]}
                           for v, co, fi, su in zip(self.vdds, self._coarse, self._fine,
                                                    self._sub)]}


def load(path):
    """LineTable from a table file; TableError if it is missing or garbled."""
    try:
        with open(path) as fh:
            doc = json.load(fh)
    except OSError as exc:
        raise TableError(f"{path}: {exc.strerror}") from exc
    except json.JSONDecodeError as exc:
        raise TableError(f"{path}: not JSON ({exc})") from exc
    return LineTable(doc, path)
