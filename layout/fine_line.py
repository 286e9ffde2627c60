#!/usr/bin/env python3
"""fine_line layout: the switched-MIM fine line (spice/fine_line.spice), drawn with gdstk.

Floorplan (x to the right, y up; um):
  Six slices side by side at a pitch of 13.6. Slice k = 1..4 holds node k: its driver D_k, clock
  inverter K_k and restorer R_k in the inverter row (y 0..6.2: vss rail, nfets, the gate straps,
  pfets, vdd rail), its switch fingers and plate refresh device in the switch row (y 6.6..9.5:
  vss rail, nfet_01v8_lvt under lvtn, the gate pads, the drain bars), and its array of MIM units
  over the switch row (y 9..23). Slice 0 holds the input stage (I0, R0), slice 5 the gate dummy
  Y, each where an R or a D sits in the other slices.
  Why, 1: the four nodes are to weigh a unit alike at every corner (the bit-boundary steps 15 ->
  16, 31 -> 32, 47 -> 48 one LSB), so every slice is drawn by the same code: the same driver,
  restorer and clock inverter at the same places, the same met4 wire from the driver's output up
  to the node's comb, and R_k's output the same met1 run to D_{k+1} (R0 to D1, R4 to the dummy
  that stands for D5).
  Why, 2: a bank's weight a unit falls as its plates' node x carries more capacitance, and a
  bit-boundary step sets a 16-unit bank against the smaller ones, so every unit carries the same
  plate wiring: each column of units stands over its own switch fingers (0.5 um of switch a unit)
  and its met2 track drops straight onto their drain; a bank fills whole columns. Nodes 1 to 3
  hold 4 x 4 units of one bank; node 4 its banks of 2, 1, the half-unit plate, the quarter-unit
  pair, 4 and 8 (two columns) side by side, not interleaved: the boundary steps compare banks on
  different nodes, which no centroid order can share, and the routing that interleaving needed
  added about half an LSB to them (failure note "Fine line layout: a bank's plate wiring set the
  bit-boundary steps").
  Each unit is a 1.5 x 1.5 cap_mim_m3_1 plate: its top plate on the node through four via3 into
  the met4 comb, its bottom plate on its own met3 island with one via2 onto the column's track.
  Islands sit at 3.2 x 3.6, so that a plate is 1.34 from any other island (the kit's rule
  capm.11 as Magic checks it).
Ports are labelled on metal in the top cell: in, out, vdd and vss, the bank gates and the refresh
gates on met1, ck1..ck4 on met2 at the bottom edge.

Usage: python3 layout/fine_line.py [GDS] [--png PNG]   (default GDS build/gds/fine_line.gds)
"""
import argparse
import os

import gdstk

G = 0.005  # the kit's grid, um
LAY = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
       "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
       "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
       "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
       "boundary": (235, 4)}
PIN = {"m1": (68, 16), "m2": (69, 16)}
LABEL = {"m1": (68, 5), "m2": (69, 5)}

SLICE = 13.6                   # slice pitch
SD = 0.31                      # source/drain column: licon 0.17 + 2 x 0.07 to the gates
# inverter row: nmos tops at YN, pmos bottoms at YP, the gate straps between
YN, YP = 2.0, 2.7
VSS_RAIL, VDD_RAIL = (0.0, 0.48), (5.51, 5.99)
# switch row: diffusion tops at YT, the gate straps above, drain bars above those
YT, SW_RAIL, DRAIN_BAR = 8.45, (6.6, 7.08), (9.14, 9.46)
# array: unit plates at CAP_X + 3.2 c (slice-local), CAP_Y + 3.6 r
CAP_X, CAP_Y, PX, PY, UNIT = 0.5, 9.8, 3.2, 3.6, 1.5
LANE = (0.0, 0.5, 1.0, 1.5)     # met2 track centres under a column, from the plate's left edge


def g(v):
    return round(v / G) * G


class Block:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((g(x0), g(x1)))
        y0, y1 = sorted((g(y0), g(y1)))
        ly, dt = LAY[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ly, datatype=dt))

    def cut(self, layer, xc, yc, size):
        self.rect(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)

    def pin(self, layer, name, x0, y0, x1, y1):
        self.rect(layer, x0, y0, x1, y1)
        ly, dt = PIN[layer]
        self.cell.add(gdstk.rectangle((g(x0), g(y0)), (g(x1), g(y1)), layer=ly, datatype=dt))
        ly, dt = LABEL[layer]
        self.cell.add(gdstk.Label(name, (g((x0 + x1) / 2), g((y0 + y1) / 2)), layer=ly, texttype=dt))

    def via(self, xc, yc):
        """met1 -> met2: a 0.15 via, 0.085 of each metal round it."""
        self.cut("via", xc, yc, 0.15)
        self.rect("m1", xc - 0.16, yc - 0.16, xc + 0.16, yc + 0.16)
        self.rect("m2", xc - 0.16, yc - 0.16, xc + 0.16, yc + 0.16)

    def via2(self, xc, yc, m3=True):
        self.cut("via2", xc, yc, 0.2)
        self.rect("m2", xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
        if m3:
            self.rect("m3", xc - 0.25, yc - 0.25, xc + 0.25, yc + 0.25)

    def via3(self, xc, yc, m3=True):
        self.cut("via3", xc, yc, 0.2)
        if m3:
            self.rect("m3", xc - 0.25, yc - 0.25, xc + 0.25, yc + 0.25)
        self.rect("m4", xc - 0.165, yc - 0.165, xc + 0.165, yc + 0.165)

    def column(self, x, y0, y1, m1_to=None):
        """A source/drain column of licons in diffusion y0..y1 at column x, its li, mcons and a
        met1 strip; the strip runs on to m1_to (a y) when given. Returns the strip's x span."""
        n = int((y1 - y0 - 0.12 - 0.17) / 0.34 + 1e-9) + 1
        span = 0.17 * n + 0.17 * (n - 1)
        yb = g((y0 + y1) / 2 - span / 2)
        for i in range(n):
            self.rect("licon", x + 0.07, yb + 0.34 * i, x + 0.24, yb + 0.34 * i + 0.17)
        lo, hi = yb - 0.09, yb + span + 0.09
        self.rect("li", x + 0.07, lo, x + 0.24, hi)
        m = int((hi - lo - 0.17) / 0.36 + 1e-9) + 1
        mspan = 0.17 * m + 0.19 * (m - 1)
        mb = g((lo + hi) / 2 - mspan / 2)
        for i in range(m):
            self.rect("mcon", x + 0.07, mb + 0.36 * i, x + 0.24, mb + 0.36 * i + 0.17)
        s0, s1 = mb - 0.06, mb + mspan + 0.06
        if m1_to is not None:
            s0, s1 = min(s0, m1_to), max(s1, m1_to)
        self.rect("m1", x + 0.04, s0, x + 0.27, s1)
        return x + 0.04, x + 0.27

    def gate_contacts(self, gxs, l, ys):
        """Poly bar across the fingers at gxs (length l) at strap height ys, a licon on each finger
        and the li strap over them. Returns the strap's x span."""
        self.rect("poly", gxs[0] - 0.1, ys - 0.08, gxs[-1] + l + 0.1, ys + 0.25)
        for gx in gxs:
            xc = gx + l / 2
            self.rect("licon", xc - 0.085, ys, xc + 0.085, ys + 0.17)
        x0, x1 = gxs[0] + l / 2 - 0.165, gxs[-1] + l / 2 + 0.165
        self.rect("li", x0, ys, x1, ys + 0.17)
        return x0, x1

    def input_pad(self, x0, ys, strap_x0, name=None):
        """An mcon on the li strap left of the device at x0 and its met1 pad (joined by the wire
        that drives it, or labelled as a port)."""
        self.rect("li", x0 - 0.5, ys, strap_x0, ys + 0.17)
        self.rect("mcon", x0 - 0.5, ys, x0 - 0.33, ys + 0.17)
        if name:
            self.pin("m1", name, x0 - 0.56, ys - 0.04, x0 - 0.26, ys + 0.28)
        else:
            self.rect("m1", x0 - 0.56, ys - 0.04, x0 - 0.26, ys + 0.28)


def inverter(b, x0, wn, wp, nf, inp=None, dummy=False):
    """An inverter of nf fingers (per finger wn/nf and wp/nf) at x0 in the inverter row: poly
    fingers shared by the nmos (top at YN) and pmos (bottom at YP), the gate strap between them,
    sources (and a dummy's drains) to the rails, drains joined by a met1 bar at strap height.
    Returns (x1, drain bar span or None, gate strap span)."""
    fn, fp = g(wn / nf), g(wp / nf)
    w = nf * 0.15 + (nf + 1) * SD
    b.rect("diff", x0, YN - fn, x0 + w, YN)
    b.rect("diff", x0, YP, x0 + w, YP + fp)
    gxs = [x0 + SD + f * (0.15 + SD) for f in range(nf)]
    for gx in gxs:
        b.rect("poly", gx, YN - fn - 0.15, gx + 0.15, YP + fp + 0.15)
    ys = YN + 0.23
    strap = b.gate_contacts(gxs, 0.15, ys)
    drains = []
    for c in range(nf + 1):
        cx = x0 + c * (0.15 + SD)
        if c % 2 == 0 or dummy:
            b.column(cx, YN - fn, YN, m1_to=VSS_RAIL[1] - 0.1)
            b.column(cx, YP, YP + fp, m1_to=VDD_RAIL[0] + 0.1)
        else:
            b.column(cx, YN - fn, YN, m1_to=ys - 0.04)
            b.column(cx, YP, YP + fp, m1_to=ys + 0.28)
            drains.append(cx)
    bar = None
    if drains:
        bar = (drains[0] + 0.04, drains[-1] + 0.27)
        b.rect("m1", bar[0], ys - 0.04, bar[1], ys + 0.28)
    if inp is not False:
        b.input_pad(x0, ys, strap[0], inp)
    return x0 + w, bar, strap


def switch(b, x0, w, nf, l, gate):
    """An nfet_01v8_lvt switch of nf fingers of w/nf at x0 in the switch row: diffusion top at
    YT, sources down to the row's vss rail, the gate strap above with its labelled pad on the left,
    drains up to a met1 bar (DRAIN_BAR) over the device. Returns (x1, drain bar span)."""
    fw = g(w / nf)
    wd = nf * l + (nf + 1) * SD
    b.rect("diff", x0, YT - fw, x0 + wd, YT)
    gxs = [x0 + SD + f * (l + SD) for f in range(nf)]
    ys = YT + 0.23
    for gx in gxs:
        b.rect("poly", gx, YT - fw - 0.15, gx + l, ys)
    strap = b.gate_contacts(gxs, l, ys)
    b.input_pad(x0, ys, strap[0], gate)
    drains = []
    for c in range(nf + 1):
        cx = x0 + c * (l + SD)
        if c % 2 == 0:
            b.column(cx, YT - fw, YT, m1_to=SW_RAIL[1] - 0.1)
        else:
            b.column(cx, YT - fw, YT, m1_to=DRAIN_BAR[0] + 0.1)
            drains.append(cx)
    return x0 + wd, (drains[0] + 0.04, drains[-1] + 0.27)


def taps(b, x0, x1, y0, kind):
    """A tap strip (0.41 um) under a met1 rail at y0 .. y0 + 0.48: licons, li, mcons."""
    b.rect("tap", x0, y0 + 0.035, x1, y0 + 0.445)
    b.rect("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.09, x1 + 0.125, y0 + 0.57)
    b.rect("li", x0 + 0.05, y0 + 0.115, x1 - 0.05, y0 + 0.365)
    n = int((x1 - x0 - 0.3) / 0.34)
    for i in range(n):
        xc = x0 + 0.3 + 0.34 * i
        b.rect("licon", xc - 0.085, y0 + 0.155, xc + 0.085, y0 + 0.325)
    n = int((x1 - x0 - 0.3) / 0.36)
    for i in range(n):
        xc = x0 + 0.3 + 0.36 * i
        b.rect("mcon", xc - 0.085, y0 + 0.155, xc + 0.085, y0 + 0.325)
    b.rect("m1", x0, y0, x1, y0 + 0.48)


def unit(b, x, y, size, top, dx=0.0, dy=0.0):
    """A MIM plate of `size` at (x + dx, y + dy) in the place (x, y) of a 1.5 um unit, on its
    met3 island (0.14 round the plate, and 0.75 below it for the via2), with four via3 onto the
    comb when `top`."""
    b.rect("m3", x - 0.25, y - 0.75, x + 1.75, max(y + UNIT, y + dy + size) + 0.14)
    px, py = x + dx, y + dy
    b.rect("capm", px, py, px + size, py + size)
    if top:
        c = (size - 0.6) / 2
        for ox in (c + 0.1, c + 0.5):
            for oy in (c + 0.1, c + 0.5):
                b.via3(px + ox, py + oy, m3=False)


# Columns of each node's array (slice-local column -> (bank net, rows, plate)): every column's
# units sit over its own switch fingers, so each unit carries the same wiring (its island, one
# via2 and one pitch of met2 track) and a bank's plate wiring grows with its units.
NODE_COLS = {c: ("x", 4, "unit") for c in range(4)}
N4_COLS = {0: ("1", 2, "unit"), 1: ("0", 1, "unit"), 2: ("h", 1, "half"), 3: ("q", 1, "qup"),
           4: ("vss", 1, "qlow"), 5: ("2", 4, "unit"), 6: ("3", 4, "unit"), 7: ("3", 4, "unit")}
# node 4's switch fingers under each column: (width a finger, fingers, length, gate)
N4_SW = {0: (1.0, 1, 0.15, "fb1"), 1: (0.5, 1, 0.15, "fb0"), 2: (0.42, 1, 0.3, "fbh"),
         3: (0.42, 1, 0.15, "fbq"), 5: (1.0, 2, 0.15, "fb2"), 6: (1.0, 2, 0.15, "fb3"),
         7: (1.0, 2, 0.15, "fb3")}
TOP_BAR = CAP_Y + PY * 3 + UNIT + 0.14 + 0.4     # met4 bar joining a node's column strips
# Node 4's short columns (its banks of 2 units and less) hang from a met4 link between rows 0 and
# 1, from the node's wire (over column 0) to its first full column, not from strips the height of
# the array: with those, node 4's bit-boundary steps read 0.05 LSB longer (bench fine, tt). The
# same link on nodes 1 to 3 (their combs then as long as node 4's) read 0.07 LSB longer again.
LINK = (CAP_Y + 1.9, CAP_Y + 2.5)


def node(b, X, k):
    """Node k's array over its switch row in the slice at X: the columns, their plates, comb
    strips, tracks and switch fingers, the refresh device and the bank gate bus."""
    cols = N4_COLS if k == 4 else NODE_COLS
    bank_gate, pr = {1: ("fb5a", "pr1"), 2: ("fb5b", "pr2"), 3: ("fb4", "pr3"), 4: ("fb3", "pr4")}[k]
    drains, pads, strips = {}, {}, []
    for c, (net, rows, plate) in cols.items():
        x = X + CAP_X + PX * c
        lane = x + LANE[2]
        for r in range(rows):     # (a column of no rows holds only its switch fingers)
            y = CAP_Y + PY * r
            if plate == "unit":
                unit(b, x, y, UNIT, top=True)
            elif plate == "half":
                unit(b, x, y, 1.0, top=True, dx=0.25, dy=0.25)
            else:       # the quarter-unit pair: upper plate n4 over xq, lower plate xq over vss
                unit(b, x, y, 1.0, top=(plate == "qup"), dx=0.15, dy=0.25)
            b.via2(lane, y - 0.5, m3=False)
        if rows:
            ytop = CAP_Y + PY * (rows - 1) - 0.5
            b.rect("m2", lane - 0.14, CAP_Y - 0.5, lane + 0.14, ytop + 0.185)   # the track
        if plate == "qlow":
            # its top plate (xq) in met4 to a via3 on the upper plate's island, beside that plate
            xu = x - PX
            b.rect("m4", xu + 1.385, CAP_Y + 0.385, x + 1.02, CAP_Y + 1.115)
            for ox in (0.35, 0.75):
                for oy in (0.45, 0.85):
                    b.cut("via3", x + ox + 0.1, CAP_Y + oy + 0.1, 0.2)
            b.cut("via3", xu + 1.55, CAP_Y + 0.75, 0.2)
            # its bottom plate (vss) down to the switch row's rail
            b.rect("m2", lane - 0.14, sum(SW_RAIL) / 2, lane + 0.14, CAP_Y - 0.5)
            b.via(lane, sum(SW_RAIL) / 2)
            continue
        if rows:    # comb strip over the column's plates, from the top bar down
            if plate == "unit":
                half, xm = 0.5, x + UNIT / 2
            else:
                half, xm = 0.37, x + {"half": 0.75, "qup": 0.65}[plate]
            if rows == 4:
                b.rect("m4", xm - half, CAP_Y + 0.035, xm + half, TOP_BAR + 0.6)
                strips.append(xm)
            else:       # up to its top plate's vias, and to the link
                top = max(LINK[1], CAP_Y + PY * (rows - 1) + 1.25 if plate == "unit" else 0)
                b.rect("m4", xm - half, CAP_Y + 0.035, xm + half, top)
            b.via(lane, sum(DRAIN_BAR) / 2)
        # the column's switch fingers, drain under the track
        w, nf, l, gate = N4_SW[c] if k == 4 else (1.0, 2, 0.15, bank_gate)
        x0 = lane - (SD + l + 0.155)
        first = gate != bank_gate or not pads
        switch(b, x0, w * nf, nf, l, gate if first else None)
        lo, hi = drains.get(net, (lane - 0.16, lane + 0.16))
        drains[net] = (min(lo, lane - 0.16), max(hi, lane + 0.16))
        if gate == bank_gate:
            pads[c] = x0 - 0.41
    # the refresh device right of the last column, on the bank that the node's pulse serves
    last = max(cols)
    x0 = X + CAP_X + PX * last + LANE[2] + 1.43
    _, qbar = switch(b, x0, 0.5 if k < 4 else 0.42, 1, 0.15, pr)
    net = "x" if k < 4 else "3"
    drains[net] = (drains[net][0], qbar[1])
    for net, (lo, hi) in drains.items():
        b.rect("m1", lo, DRAIN_BAR[0], hi, DRAIN_BAR[1])
    # bank gate bus in met2 joining the pads of the bank's columns
    ys = YT + 0.23
    if len(pads) > 1:
        xs = sorted(pads.values())
        for xp in xs:
            b.via(xp, ys + 0.12)
        b.rect("m2", xs[0] - 0.16, ys - 0.04, xs[-1] + 0.16, ys + 0.28)
    if strips:
        b.rect("m4", min(strips) - 0.5, TOP_BAR, max(strips) + 0.5, TOP_BAR + 0.6)
    if k == 4:
        b.rect("m4", X + 0.6 + 1.075 - 0.3, LINK[0], min(strips) + 0.5, LINK[1])


def build():
    b = Block("fine_line")
    X = [SLICE * k for k in range(6)]
    xl, xr = X[0] + 1.5, X[5] + 3.6
    # rails and taps of the inverter row across the block, one nwell over its pmos
    taps(b, xl, xr, VSS_RAIL[0], "p")
    taps(b, xl, xr, VDD_RAIL[0], "n")
    b.rect("nwell", xl - 0.2, YN + 0.42, xr + 0.2, VDD_RAIL[0] + 0.445 + 0.18)
    b.rect("nsdm", xl - 0.2, VSS_RAIL[0] + 0.57, xr + 0.2, YN + 0.42)
    b.rect("psdm", xl - 0.2, YN + 0.42, xr + 0.2, VDD_RAIL[0] - 0.09)
    b.rect("npc", xl - 0.2, YN + 0.13, xr + 0.2, YN + 0.50)
    b.pin("m1", "vss", xl, VSS_RAIL[0], xl + 1.0, VSS_RAIL[1])
    b.pin("m1", "vdd", xl, VDD_RAIL[0], xl + 1.0, VDD_RAIL[1])
    ys = YN + 0.23                          # gate strap height; met1 wires at ys-0.04 .. ys+0.28

    def wire(x0, x1):
        b.rect("m1", x0, ys - 0.04, x1, ys + 0.28)

    # slice 0: the input stage I0 (1.5/3.3, two fingers) and R0 where R_k sits in slice k
    _, bar, _ = inverter(b, X[0] + 2.5, 1.5, 3.3, 2, inp="in")
    wire(bar[0], X[0] + 4.77 - 0.3)
    _, bar, _ = inverter(b, X[0] + 4.77, 3.5, 7.7, 4)
    prev_bar = bar
    # switch row rail, taps and implants under the four arrays
    sx0, sx1 = X[1] - 0.2, X[4] + CAP_X + PX * 7 + 3.2
    taps(b, sx0, sx1, SW_RAIL[0], "p")
    b.rect("nsdm", sx0 - 0.2, SW_RAIL[0] + 0.57, sx1 + 0.2, YT + 0.125)
    b.rect("npc", sx0 - 0.2, YT + 0.13, sx1 + 0.2, YT + 0.50)
    # lvtn at least 0.2 past every gate of the switch row (kit rule lvtn.4b: 0.18); node 4's
    # refresh device ends the row at sx1, so the layer runs on to the implant's edge
    b.rect("lvtn", sx0 + 0.3, YT - 1.0 - 0.2, sx1 + 0.2, YT + 0.2)
    # the two vss rails joined in met2 at both ends of the inverter row
    for x in (sx0 + 0.3, xr - 0.3):
        b.via(x, 0.24)
        b.via(x, sum(SW_RAIL) / 2)
        b.rect("m2", x - 0.16, 0.08, x + 0.16, SW_RAIL[1] - 0.08)
    for k in range(1, 5):
        Xk = X[k]
        # inverter row: D_k (4.25/9.78), K_k (0.5/1), R_k (3.5/7.7)
        _, dbar, _ = inverter(b, Xk + 0.6, 4.25, 9.78, 4)
        wire(prev_bar[0], Xk + 0.6 - 0.3)              # R_{k-1} -> D_k
        _, kbar, kstrap = inverter(b, Xk + 3.5, 0.5, 1.0, 1)
        wire(dbar[0], Xk + 3.5 - 0.3)                  # node k -> K_k (and on in li to R_k)
        _, rbar, rstrap = inverter(b, Xk + 4.77, 3.5, 7.7, 4, inp=False)
        b.rect("li", kstrap[0], ys, rstrap[1], ys + 0.17)
        prev_bar = rbar
        # K_k's output: a via onto met2, down to the bottom edge
        xc = (kbar[0] + kbar[1]) / 2
        b.via(xc, ys + 0.12)
        b.pin("m2", f"ck{k}", xc - 0.14, -0.1, xc + 0.14, 0.3)
        b.rect("m2", xc - 0.14, -0.1, xc + 0.14, ys + 0.2)
        # node k: D_k's drain bar up through met2 and met3 to the met4 wire and the array's comb
        xn = Xk + 0.6 + 1.075
        b.via(xn, ys + 0.12)
        b.via2(xn, ys + 0.12)
        b.via3(xn, ys + 0.12)
        b.rect("m4", xn - 0.3, ys - 0.2, xn + 0.3, TOP_BAR + 0.6 if k < 4 else LINK[1])
        node(b, Xk, k)
    # slice 5: R4's output (the port out) and the gate dummy Y (3.39/7.8) where D5 would be
    wire(prev_bar[0], X[5] + 0.6 - 0.3)
    b.pin("m1", "out", prev_bar[1] + 1.0, ys - 0.04, prev_bar[1] + 1.4, ys + 0.28)
    inverter(b, X[5] + 0.6, 3.4, 7.8, 4, dummy=True)
    b.rect("boundary", xl - 0.5, -0.2, sx1 + 0.5, TOP_BAR + 1.0)
    return b.cell


def png(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon
    colours = {(64, 20): "#d8d8a0", (65, 20): "#40a040", (65, 44): "#80c080", (66, 20): "#d04040",
               (67, 20): "#a0a0f0", (68, 20): "#4060d0", (69, 20): "#c060c0", (70, 20): "#e0a040",
               (71, 20): "#40c0c0", (89, 44): "#906030"}
    fig, ax = plt.subplots(figsize=(8, 4), dpi=100)
    for p in cell.polygons:
        c = colours.get((p.layer, p.datatype))
        if c:
            ax.add_patch(Polygon(p.points, closed=True, fc=c, ec="none", alpha=0.45))
    (x0, y0), (x1, y1) = cell.bounding_box()
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title("fine_line layout (layout/fine_line.py): nwell, diff, poly, li, met1-4, capm")
    fig.tight_layout()
    fig.savefig(path)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", nargs="?", default="build/gds/fine_line.gds")
    ap.add_argument("--png")
    a = ap.parse_args()
    cell = build()
    lib = gdstk.Library("fine_line", unit=1e-6, precision=5e-9)
    lib.add(cell)
    os.makedirs(os.path.dirname(a.gds) or ".", exist_ok=True)
    lib.write_gds(a.gds)
    if a.png:
        png(cell, a.png)


if __name__ == "__main__":
    main()
