# code_reg: at ss a pair took the request again on its next edge, and the fine cells were written twice

Seen as: code_reg's cell bench at ss, 800 MHz (schematic, development runs on the tree of commit
eca7e1e and later): the token was still high 956 ps after node 1's next clock rise, so node 1
took it a second time and every fine cell was written again with the same codes (design review
E3, F5: one write clock edge per update). Once the fine cells' keeper pfet on q was widened (for
the banks' on edge, below), that second write fell on the bench's next code change, half-wrote
the calibration banks' cells and turned fbh and fbq on 390 ps after node 4 rose (cell bench,
development run at ss, four rounds).

Found (the same bench with the request, done, the token line and two pairs' latches probed, one
round at ss): from the write's start (the pair's w rising) the token line fell in 234 ps, tk rose
128 ps later, the done latch took 200 ps (doneb, then done), req0 fell 100 ps after done and the
request line 255 ps after req0 (clkbuf_8 into ~100 fF). The pair's latch then let its node a
fall about 1.1 ns after the write started: 10 ps after the pair's own next edge in one update,
and after a coarse move 0.2 ns after the first edge of the pair that holds the new select (its
first edge comes about one period after the write), which took the request again and wrote a
second token.

Cause: the acknowledgement went through the done latch: tk set done, and only done dropped the
request, on a line driven by a clkbuf_8. At ss the chain filled the period.

Fix: the token drops the request itself (req0 = NOR3(updb, done, tk); done only holds it down
after the token has gone), and a clkbuf_16 drives the request line. At ss (four rounds) the
token now clears 205 ps before node 1's next clock rise, and each pair's latch lets go of the
request at least 99 ps before that pair's next edge; the fine cells see one write per update at
every corner (token clear 205 / 328 / 393 ps at ss / tt / ff, cell bench, development runs; in
the block history, code_reg).

Also: the fine cells' q pull-up widened from 0.84 to 1.26 um. The plate refresh chain's input on
the write pulse wc (fine line's plate refresh) had made node 3's 16-unit bank end its on swing
3 ps before node 3 rose at ss (13 ps before); with 1.26 um it ends 51 ps before. A 1.5/3 um wc
driver in its place gave node 4's banks 25 ps but node 3's write 7 ps more (the NAND2 before it
then drives 4.5 um of gate), and was not kept.
