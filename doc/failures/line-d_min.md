# D_min at tt: 1.33 ns against the 1.3 ns budget (open)

- Budget (design document, Budgets; design review R9): D_min = line at code 0/0 + spine <= 1.3 ns, tt.
- Measured, rx_out to the far leaf, 800 MHz, rising / falling edges (D_min dev bench: rx, coarse_line,
  tap_tree, fine_line at code 0, spine, 100 fF leaf MIMs, both feeders, div8; 3 fF per tap for
  code_reg): tt 1326 / 1321 ps; ss 1840 / 1851 ps; ff 1001 / 999 ps.
- Parts at tt (rising): rx_out -> tap0 87 ps (cell 0), tap0 -> tree out 566 ps (tree budget
  0.5-0.85 ns: met), fine line at code 0 254 ps (the first-cut estimate: 135 ps), spine 419 ps
  (budget 0.3-0.5 ns: met). The excess is the fine line's zero-code delay: eight inverters (four
  node drivers, three restorers, an output stage: R4's cascaded nodes) where the estimate
  assumed a single node.
- Effect: 26 ps over; at 600 MHz, tt, N = 1 still fits (T = 1.667 ns > 1.33 ns + the larger of
  3 coarse steps and 10 % of T, 0.21 ns = 1.53 ns), so the N table is unchanged.
- Fix options (not tried): a lighter fine-line input (its first driver is a 4.4/9.7 um inverter,
  ~18 fF on the tree's last NAND2: tap0 -> tree out is 548 ps with 8 fF on out and 2 fF per tap,
  566 ps with the fine line and 3 fF per tap), or fewer restorers in the fine line. Re-measure after
  extraction, which adds delay everywhere.

Since: D_min 1.375 ns at tt with the resized fine line (development run of the line bench, commit fd050c8), 1.329 on the old one with code_reg off the taps (sign-off run on commit fba28ec): pending row line_d_min.
