# fine_line: sizing for even bit-boundary steps (three attempts)

Goal (design review E2, D7): the steps 15 -> 16, 31 -> 32 and 47 -> 48 within +-0.25 LSB of the
mean step at tt, ss and ff, 800 MHz, with the fine span at least 2.2 coarse steps at ff and every
node stage at most T/8 = 156 ps at ss (R4). Before: 1.74 LSB at 31 -> 32 and 1.08 / 1.16 at
15 -> 16 / 47 -> 48 at tt (sizing deck on the old netlist, commit 660acb8's): a unit on n1 weighed
1.076 LSB, on n4 0.930 (D1 driven by the tap tree's slow root edge; O1 after n4 lightly loaded;
D4 sized on a block bench).

All figures: the fine line's sizing deck (`signoff sim` of bench fine_sizing, one corner each,
schematic; dll_path at tap 0, code_reg's real edge loads), LSB = span / 63.

1. Identical surroundings, first sizes (input stage I0 1/2.2 um + restorer R0; D1..D4 4.4 um;
   R0..R4 3.5/7.7 um; K 1/2 um; R4 loaded by the spine root and a MOS gate dummy; copies of the
   sub-unit banks, held off, on n1..n3). Boundary steps -0.11 / -0.05 / +0.02 LSB at tt and
   -0.12 / -0.07 / +0.02 at ss, but -0.27 / +0.10 / +0.09 at ff, and the span at ff 2.13 coarse
   steps. Failed: the span at ff, 15 -> 16 at ff.
   Without R4's dummy (same run set, tt) n4's units weighed 10 % less than n3's (1.6 to 1.8 LSB
   off at every boundary): the dummy stays.
2. Driver width against span and stage: D 4.1 um gave 2.38 coarse steps at ff but a 158.2 ps node
   stage at ss; 4.3 um 154.2 ps but 2.195 steps (the ff span falls faster than the ss stage with
   a stronger driver: its unit weight went as D^-1.7 at ff, D^-0.9 at tt and ss). Restorers skewed
   toward their pfet (2.5/8 and 2/8 um) gave about 2 % more span per stage delay and 7 to 29 ps
   less D_min at ss, but put the far leaf's falling edge 95 to 220 ps later than the rising one's
   mirror at ss (a low phase near 0.40 T at a fixed code). Wider bank switches (0.75, 1 um a
   unit) gave no more span at ff. Failed: no width meets both.
3. D 4.2 um (wp/wn 2.2), K 0.5/1 um (one fine-node cell of code_reg now, not six), I0 1.5/3.3
   um, no sub-unit bank copies on n1..n3 (with them the weights moved within the deck's scatter,
   0.3 %, for 2.1 ps of stage at ss and 4 ps of D_min). Met in the deck at every corner for the
   rising edge (boundary steps -0.06 / +0.05 / +0.09 LSB at tt, -0.03 / -0.01 / +0.13 at ss,
   -0.10 / +0.09 / +0.06 at ff; span at ff 2.29 coarse steps; node stage at ss 154.1 ps), with
   two misses: the half-unit bank read 0.607 of fb0 at fine 15 at ss once code_reg_load replaced
   the stand-in loads (0.570 before), and the falling edge's node stage (the node rising through
   D's pfet) read 159.0 ps at ss. Fixes: the half-unit bank's switch at L 0.3 um, so that its RC
   matches the unit's (0.56 at ss, fine 15); D 4.25/9.78 um (wp/wn 2.3): both edges' stages 154.5
   / 154.0 ps at ss, the span at ff 2.25. Met; the block history (fine_line) keeps the figures and
   the line bench's runs.

Open: D_min at tt grows by about 45 ps (two stages before node 1, R4 loaded like a restorer, less
the tree's lighter load): 1.375 ns in the line bench on commit fd050c8, so its N at 600 MHz with
0.3 ns margin becomes 2 at tt (1.367 ns would keep 1). The same run's 800 MHz table puts N = 1 at
600 MHz at coarse 3, fine 36 (or 4, 15): the line still reaches it, three coarse steps above
code 0.
