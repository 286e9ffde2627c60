# Fine line layout: lvtn short of node 4's refresh gate

**Seen.** The kit's KLayout deck sky130A.lydrc, with its front-end rules switched on
(`FEOL = true`), flagged one item on the drawn fine line (`layout/fine_line.py` at commit
5dfcb59): lvtn.4b, lvtn enclosing a gate by less than 0.18 um, at (80.195, 8.24). The sign-off's
DRC (the kit's manufacturing deck sky130A_mr.drc and Magic's full rules) holds no such rule and
passed the layout.

**Cause.** The switch row's lvtn rectangle ended 0.3 um inside the row (x 80.2), but the row's
last device, node 4's plate refresh switch XQ3 (nfet_01v8_lvt, 0.42 / 0.15), has its gate at x
80.04 .. 80.19: enclosed by 0.01 um on its right side.

**Fix.** lvtn runs to the n implant's edge, 0.2 past the row's end: XQ3's gate is enclosed by
0.51 um there, every gate of the row by at least 0.2. The same deck on the new GDS (commit
0341336): no item. The extracted netlist (signoff's pex) reads byte for byte as before, so no
simulated figure moves; `signoff run signoff/fine_line.toml` on that commit: SIGNOFF PASS.
