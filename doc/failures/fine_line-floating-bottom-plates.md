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

Found next (development decks, fine line alone at tt and ff, 40 to 120 periods; and the whole
core held at coarse 17, fine 23 at tt from three starts, 12 periods each):
- the level depends only on the node's level when the switch last opened: a bank opened while
  its node is low swings -0.09 .. +1.65 V (ff) and stays there; a bank off from a start at zero
  swings the same; a bank opened while its node is high starts 1.7 V low, is pumped up by the
  switch's channel on each fall and sits at -0.47 .. +1.22 V, recovering by 0.1 V in 100
  periods. Its far-leaf delay is 0.8 ps longer at tt and 0.4 ps at ff (two 16-unit banks off);
- the transistor run's start opens banks while their nodes are high: from zero (uic) the bank
  drivers' inputs start low, so the 16-unit gates rise to 1.84 V before the reset's write pulls
  them down with the nodes high (in is low before the clock starts); from an operating point the
  cells sit half way (gates at 0.88 V) and the reset opens them the same way. A silicon power-up
  can do the same (cells at random, a still clock under the reset).

Cause: a design fault of the fine line: the bottom plate of an off bank has no defined level, so
the delay of a code depends on the history of its banks (power-up, and whether each switch last
opened with its node low). The table deck writes every bank while its node is low and never
sees it.

Fix: a plate refresh device (0.5 um lvt, 1/16 of the switch; 0.42 um on the 8-unit bank) from
each plate of the banks of 8 units and more to ground, driven by a pulse of 105 to 200 ps that
code_reg's fine-node cell makes just after its write pulse starts, inside the node's low half
(code_reg's header and the fine line's devices; at ss the pulse, 202 ps wide, ended 3 ps after node 4
began its rise once and 8 ps before node 2's at one update: still open, pending
plate_refresh_pulse_ss). Writes come at every update, and under the logic's reset
code_reg holds the token line so that every node writes, and refreshes, in every period. The
transistor run now holds the reset for 3.5 periods of a running clock (three refreshes or more)
before the release (with 2.5 periods the first update's refresh still moved the preset's skew
by 0.17 ps at tt). In the fine-line deck a pulse every eight periods took a plate opened with its
node high to the node-low level within three pulses (60-75 % of the offset a pulse); the
device adds 0.1 ps to a 16-unit bank's off load at tt.

Measured after the fix (schematic, development runs, `signoff sim signoff/deskew.toml loop` and
`line` on the tree that adds the refresh): model_agreement 1.23 % at ff (22.20 % on commit
ddee22e), 3.62 % at ss (6.91 %); the preset read -4.12 ps at ff against -4.17 by the table (was
-2.15 against -2.77); the line bench's bit-boundary steps 0.15 / 0.14 / 0.11 LSB and fine span
3.04 / 3.48 / 2.25 coarse steps at tt / ss / ff.
