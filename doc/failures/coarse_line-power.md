# coarse_line: 3.05 mW at 800 MHz against the 2.2 mW power budget (open)

- Budget: the first-cut power budget gave the coarse line 2.2 mW at 800 MHz, tt.
- Measured: 3.05 mW at tt, 2.86 mW at ss (800 MHz, select at code 32; supply of the 64 cells and
  the dummy alone; taps loaded by the real tap_tree and a 2 fF stand-in per tap for the code_reg
  clock pin). Run: the line dev bench (rx, coarse_line and tap_tree in one transient).
- Cause: each tap carries ~6 fF that the line cannot shrink (tap_tree leaf input ~3 fF, code_reg
  clock pin ~2 fF, tap wires ~1 fF): 64 x 6 fF x 1.8 V^2 x 0.8 GHz = 1.0 mW before any cell device.
  At 2.2 mW the cells may hold ~7 fF of their own gate and drain, i.e. about 0.42/0.84 and
  0.84/1.68, which gave 86 ps a step at tt in the sizing sweeps: above the 60-80 ps step budget.
  The step budget (range at ff, carry rows) was kept; the cells are 0.84/1.68 and 1.26/2.52.
- Effect: that budget's 8.3 mW total becomes ~9.2 mW (the 10 mW row keeps ~0.8 mW margin).
- Fix options: a lighter code_reg load on the taps (each 1 fF less per tap saves ~0.17 mW at
  800 MHz), or accept the step at the top of its window (0.6/1.2 and 1.0/2.0 cells: ~78-80 ps at tt
  in the sweeps, ~2.6 mW estimated) once extraction shows how much the drawn cell slows.
