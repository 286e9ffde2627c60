"""Model case `agreement` (the loop in two runs, step 3; design review F2; row model_agreement).

The model started from the transistor run's reset state: the logic at the preset codes (c, f0),
tracking at K = 1 from them, the pipeline of L decisions full of the detector's answer on the
preset (the line carries the preset from the first reference edge in the transistor run), at the
table's frequency. Slot 0 is the first update at which tracking acts, as in the transistor run.
The case writes, per slot k = 0 .. AGREE_SLOTS - 1, the decision taken there, the fine code written
there and the model's far-leaf skew of that code, D(c, f) - N*T (ps, without delta: the leaf's
own skew, as the transistor run measures it), and the preset's skew.

Environment: DESKEW_TABLE, DESKEW_LATENCY (as the other model cases), DESKEW_START = "c,f0,n" (the
preset and the count N that the transistor run uses).
"""
import json
import os

import cocotb

from harness import CTRL, EN, TRACK_ONLY, Bench, ctrl
from model import line, loop

AGREE_SLOTS = 16


@cocotb.test()
async def agreement(dut):
    table = line.load(os.environ["DESKEW_TABLE"])
    lat = int(os.environ["DESKEW_LATENCY"])
    c, f0, n = (int(x) for x in os.environ["DESKEW_START"].split(","))
    b = Bench(dut, table, table.freq_mhz, supply=lambda t_us: table.vdds[0], latency=lat)
    await b.start()
    # to the preset under override (one kind of move an update), then let the pipeline fill with
    # the preset's answer, as the transistor run's line carries the preset from its first edge
    if not await b.preset(c, f0, ksel=0):
        _write({}, f"the preset ({c}, {f0}) was not reached")
        return
    await b.step(lat + 2)
    k0 = len(b.samples)
    await b.write(CTRL, ctrl(EN, TRACK_ONLY, ksel=0))
    await b.step(AGREE_SLOTS + 4)
    s = b.samples[k0:]
    # slot 0: the first sample whose code left the preset (tracking acts from there on)
    moved = [i for i, x in enumerate(s) if (x.c, x.f) != (c, f0)]
    if not moved:
        _write({}, "the fine code never left the preset")
        return
    s = s[moved[0]:moved[0] + AGREE_SLOTS]
    t = b.t_ps
    pre = table.delay(c, f0, table.vdds[0], 0) - n * t
    rows = [{"k": i, "answer": x.dec, "c": x.c, "f": x.f, "skew_ps": x.d_ps - n * t}
            for i, x in enumerate(s)]
    _write({"preset_skew_ps": pre, "slots": rows, "kind_violations": len(b.kind_errors)})


def _write(figures, error=None):
    with open(os.environ["DESKEW_RESULT"], "w") as fh:
        json.dump({"case": "agreement", "figures": figures, "error": error}, fh, indent=1)
