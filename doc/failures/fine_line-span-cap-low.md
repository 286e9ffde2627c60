# fine_line: fine span at cap low is 1.96 coarse steps (budget >= 2.2)

Measured (schematic, 800 MHz, rising edges, to a clkbuf_16 load): ff/cap low span 107.4 ps against
a coarse step of 54-56 ps (coarse_line, same corner): 1.96 steps. tt 184.2 ps / 70 ps = 2.63;
ss/cap high 278 ps / 91 ps = 3.06.
Cause: the MIM unit moves with the cap corner (1.5 x 1.5 um: -21 % at cap low) while the coarse
step, an inverter pair, does not; the ratio falls 36 % from ss to ff.
Fix: ~12 % more fine span at every corner (drivers D1..D4 ~12 % weaker, step ~3.3 ps at tt). The
largest node stage (restorer + driver) at ss, 800 MHz, full code then grows from 154 ps to ~162 ps,
past T/8 = 156 ps; that is met again by taking ~10 ps out of each stage's fixed part (a stronger
restorer R1..R3, O1 with less input load), or by a larger unit (2 x 2 um: -19 % at cap low) with
drivers scaled to it. Not done in this first cut.

Since: with code_reg no longer on the taps and the resized fine line, the span at ff reads 2.26 coarse steps (development run of the line bench, commit fd050c8; 2.25 on the old line in the sign-off run on commit fba28ec).
