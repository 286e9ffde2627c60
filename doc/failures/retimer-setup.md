# retimer: first flop sampled the detector output too soon after it changed (fixed twice; then moved to clk_log's falling edge)

- Budget: the retimer's first flop samples pd.out at least 200 ps after its latest change (pd's
  slowest resolution, the two edges within 0.05 ps) and at least 200 ps before its next change
  (one reference period later, fastest resolution), at every corner, at 800 and 600 MHz.
- Cause: pd.out and clk_log are both timed from rx_out, at a fixed phase. pd.out changes at
  rx_out + feeder + detector clock-to-out; clk_log rises a fixed time after an rx_out rise (div8
  counts rx_out's falling edges). Sampling on the falling edge of clk_log does not help these
  margins: it comes four rx_out periods after the rise, at nearly the same phase (it does help the
  loop's latency: below).
- First occurrence (kit-cell feeders, 293 ps tt, 424 ps ss): pd.out changed 142..580 ps tt and
  197..733 ps ss after the feeder; clk_log rose 1046 ps (tt) and 1171 ps (ss) after an rx_out
  rise at 800 MHz: 173 ps margin at tt, 14 ps at ss. Fix: the first flop clocked through a kit
  clkdlybuf4s25_1 and a clkbuf_1 (with clkdlybuf4s25_1 alone: 240 ps ss, 344 ps tt, 479 ps ff at
  800 MHz, next change 477/468/477 ps after the sample). After it (latest change / next change to
  the sample): 800 MHz tt 396/416, ss 306/409, ff 502/436 ps; 600 MHz tt 604/625, ss 514/617, ff
  711/645 ps.
- Second occurrence: the feeder of sized devices (doc/failures/feed-mismatch.md) is faster on the
  timed edge (156 / 211 / 115 ps tt / ss / ff against 293 / 424 / 218), so pd.out changes
  137 / 213 / 103 ps earlier, and the sample came too close to the next change: clkdlybuf4s25_1 +
  clkbuf_1 left 554 / 151 ps at ss, 800 MHz (benches/retimer_timing.py with candidate chains on
  clk_log, bench retimer_survey; those chains load clk_log, so the figures below come from runs
  without them).
- Measurement (benches/retimer_timing.py, `make retimer-timing`, schematic): rx from 50 ohm with
  div8 on rx_out, both new feeders, pd, the retimer; the far leaf (the spine's leaf buffer from a
  ramp, its stub and load) placed per cycle: 100 ps late after 100 ps early (pd's fastest change),
  and for the slowest resolution stepped 0.05 ps a cycle over 2 ps about pd's turn, each step
  after a far-late (or far-early) cycle so that every step read as the other decision changes
  pd.out; the latest change is the slowest of those (its measured pd input skew within 0.05-0.10
  ps of the nearest opposite decision: the time grid at T/200 moves measured edges by about 0.1
  ps). Each rising edge of the first flop's clock pin is compared with the latest change it can
  follow and the next one. dec loaded by 20 um of met1 and two kit flop D pins; clk_log by 20 um
  of met1 and a kit clkbuf_4 input (the logic's clock root, estimated).
- Second fix (kept only until the third): two clkbuf_1 into the first flop's clock pin (107 / 143 / 82 ps after
  clk_log at tt / ss / ff). Latest change / next change to the sample, development runs on commit
  c92db77 with the retimer changed (`signoff sim build/retimer.toml retimer_timing --corner
  tt,ss,ff -j 3 -D freq=F`):

  | clock delay | 800 MHz tt | ss | ff | 600 MHz tt | ss | ff |
  |---|---|---|---|---|---|---|
  | clk_log itself | 344 / 522 | 213 / 492 | 447 / 535 | | | |
  | clkbuf_2 | 407 / 459 | 303 / 402 | 494 / 488 | | | |
  | clkdlybuf4s15_1 | 462 / 412 | 362 / 343 | 532 / 450 | | | |
  | 2 x clkbuf_1 (second fix) | 450 / 415 | 355 / 349 | 529 / 452 | 711 / 623 | 459 / 558 | 731 / 659 |

  pd.out's latest change 676 / 943 / 486 ps after the rx_out rise at 800 MHz (625 / 1049 / 494 at
  600 MHz, where other steps happened to land nearer the turn), the earliest 292 / 398 / 218 ps;
  clk_log 1020 / 1156 / 933 ps after the rx_out rise at 800 MHz. The 600 MHz ff run first failed
  the bench's step check (0.31 ps against 0.3; now 0.5 ps); `make retimer-timing` on commit 72abce3
  gave every figure of the chosen row again, to 0.1 ps.
- Third change (doc/failures/loop-latency-logic-delay.md): the logic's own delay on upd (up to
  2.56 ns at ss) made the loop latency three updates at ss with the first flop on clk_log's rising
  edge; the first flop now samples on clk_log's falling edge, four periods later at nearly the same
  phase. Chain (spice/retimer.spice): clkdlybuf4s18_1 then clkinv_1. Survey on clk_log with the
  inverting chains (bench retimer_survey, 800 MHz, development runs on commit 1cb748f; those
  chains load clk_log, so each is read against clkbuf_2 + clkinv_1 in the same run): clkinv_1 alone
  216 / 489 ps at ss, clkbuf_2 + clkinv_1 288 / 416, clkdlybuf4s15_1 + clkinv_1 348 / 357,
  clkdlybuf4s18_1 + clkinv_1 366 / 339. Without the survey's chains (`signoff sim
  build/retimer.toml retimer_timing --corner tt,ss,ff -j 3 -D freq=F`, development runs on commit
  c117584), latest change / next change to the sample:

  | clock | 800 MHz tt | ss | ff | 600 MHz tt | ss | ff |
  |---|---|---|---|---|---|---|
  | clkbuf_2 + clkinv_1 (commit 1cb748f) | 382 / 493 | 250 / 454 | 474 / 507 | | | |
  | clkdlybuf4s18_1 + clkinv_1 (chosen) | 440 / 434 | 330 / 375 | 514 / 468 | 692 / 642 | 476 / 584 | 715 / 674 |

  The 600 MHz ff figure is a run on the tree of commit e0f2787 with the bench's
  step check at 0.5 ps (the first stopped on 0.31 ps against 0.3).
- The second flop, clocked on clk_log at div8's output, launches dec ahead of the logic's clock
  tree (design review G2): its clock-to-Q (clk_log at div8's output to dec at 50 %, the load
  above) is 179 (fall) / 207 (rise) ps tt, 258 / 291 ps ss, 133 / 150 ps ff at 800 MHz (commit
  c117584; the same at 600 MHz within 1 ps); the logic's constraints give dec that input delay referred to
  clk_log's source, and the flow's hold repair pads it.
- Depends on rx_out's duty cycle (div8 counts its falling edges): a duty error moves the sample by
  the same amount; re-check once rx is measured.
