#!/usr/bin/env python3
"""Generator of the made-up sequences in this folder (known-answer inputs of
tests/test_longloop.py; no simulation made them):

  python3 tests/cases/longloop/make_cases.py

A bang-bang loop at K = 1 with a latency of L = 2 updates, 8 reference cycles an update, on a
made-up line of 4.5 ps a fine code whose decision flips between codes 39 and 40 (a code's skew is
(code - 39.4) * 4.5 ps), from the preset 37 (two steps short of the flip, as the loop bench's
preset), one far-leaf edge a cycle, each edge carrying the code of its update. Each decision is
[skew < 0] of the code written L updates before (no hysteresis). A small fixed ripple (+-0.05 ps
in a pattern of period 7) sits on every edge, and edge 0 is a start-up edge 30 ps late (the
transistor run's first launched edge comes out of the line's start from zero).

  dither_l2.csv            36 updates (288 edges): the crossing at cycle 24, whole dither periods
                           of 10 updates (80 cycles) from it, four crossings in all
  dither_l2_short.csv      its first 180 edges: inside the second period after the crossing
  dither_l2_disturbed.csv  46 updates (368 edges), edge 150 at -20 ps (outside the band)
Columns: cycle (edges from the preset's arrival), skew_ps, fine_code.
"""
import os

HERE = os.path.dirname(os.path.abspath(__file__))
STEP_PS, FLIP, PRESET, LATENCY = 4.5, 39.4, 37, 2
RIPPLE_PS = [0.0, 0.05, -0.03, 0.02, -0.05, 0.04, -0.01]
STARTUP_PS = 30.0


def loop(updates):
    """(skews in ps, codes), one an edge."""
    codes, skews = [], []
    code = PRESET
    per_update = []
    for k in range(updates):
        per_update.append(code)
        src = per_update[max(k - LATENCY, 0)]
        code += 1 if (src - FLIP) * STEP_PS < 0 else -1
    for code in per_update:
        for _ in range(8):
            i = len(codes)
            codes.append(code)
            skews.append((code - FLIP) * STEP_PS + RIPPLE_PS[i % len(RIPPLE_PS)])
    skews[0] = STARTUP_PS
    return skews, codes


def write(name, skews, codes):
    with open(os.path.join(HERE, name), "w") as fh:
        fh.write("cycle,skew_ps,fine_code\n")
        for i, (s, c) in enumerate(zip(skews, codes)):
            fh.write(f"{i},{s:.3f},{c}\n")


def main():
    s, c = loop(36)
    write("dither_l2.csv", s, c)
    write("dither_l2_short.csv", s[:180], c[:180])
    s, c = loop(46)
    s[150] = -20.0
    write("dither_l2_disturbed.csv", s, c)


if __name__ == "__main__":
    main()
