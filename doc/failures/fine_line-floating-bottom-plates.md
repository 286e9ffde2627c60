# Fine line: an off bank's bottom plate keeps the charge it had when its switch opened

Seen as: the loop bench at tt (800 MHz, schematic, development run on commit eca7e1e) read every
code of the transistor run 0.9 to 1.3 ps later than the bench's own table (codes 23 to 27 at
coarse 17: -3.73 / -0.68 / +2.28 / +5.29 / +8.25 ps against -5.12 / -1.60 / +1.29 / +4.23 /
+7.14 by the table), so row model_agreement read 27.08 % against 20, and the preset's era drifted
from -3.30 to -3.80 ps over its 25 cycles.

Found by holding coarse 17, fine 23 from the start (development decks, tt, 16 periods each):
- dll_path with code_reg_load and the select by a kit buf_2 (the table deck's circuit): -4.64 ps;
  with the selects through code_reg's output inverter: -4.42 ps (0.22 ps of the gap, now in the
  table deck);
- dll_path with the real code_reg (its reset holding the code), or the whole core: -3.31 ps on
  the first edge, drifting to -3.73 ps, the same to 0.01 ps with and without device bypass.
The difference lies on the fine line's off banks. The bottom plate x of a bank whose switch is
off floats: it follows the node through the MIM and keeps the charge it had when the switch
opened. With the table deck's circuit the 32-unit bank's x swung -0.05 .. +1.65 V; with code_reg
from the start it swung -0.43 .. +1.27 V (the 8-unit bank's -0.08 .. +1.56 against -0.03 ..
+1.61). A plate that starts low is pulled below ground on the node's fall until the switch's
channel conducts, which pumps it to a level about 0.4 V lower, and there its series load on the
node is different. Banks that the loop writes during tracking are written while their node is
low (code_reg's rule) and come to the same level as in the table deck; the 32-unit bank, never
written in the run (codes 22 to 27), kept its start-up level for the whole run.

Cause: a design fault of the fine line: the bottom plate of an off bank has no defined level, so
the delay of a code depends on the history of its banks (power-up, and the phase at which each
switch last opened). The table deck writes every bank while its node is low and never sees it.

Fix: open (pending row fine_bank_plate_level). Candidates: define the off plate's level (a weak
long-channel device from x to ground, sized against the switch's own leakage and the MIM's
coupling), or have code_reg switch every bank on under reset and open each on its first write,
while its node is low, so that each plate starts at the level the table measures; either then
re-measured on the line, loop and cell benches.
