* div8: divide by 8 from rx_out (600-800 MHz) to the logic clock clk_log (75-100 MHz)
*
* Three TSPC divide-by-2 stages (nine-transistor positive-edge TSPC flip-flop whose output,
* the complement of its sampled D, is fed back to D). Each stage toggles once per rising edge of
* its clock, so its output is high for one input period and low for the next: 50 % duty
* whatever the input's duty, within the difference of its rise and fall clock-to-out delays.
* Start-up: a TSPC stage has no forbidden state; whatever its nodes hold at power-up, the first
* low phase of its clock precharges n2 and writes n1 from the output, and it divides from then on.
* Stage k's dynamic output is buffered by an inverter that clocks stage k+1 (so stage k+1 counts
* the falling edges of stage k's output: same division). The output is static (inverter pair).
*   in -> inverter (isolates rx_out: a constant load, no divider state seen on rx_out) -> ck1
*   stage 1 on ck1 (f) -> q1 -> inv -> ck2 (f/2) -> stage 2 -> q2 -> inv -> ck3 (f/4)
*   -> stage 3 -> q3 (f/8) -> two inverters -> out
* Dynamic nodes hold for at most half a period of their clock: stage 1 0.83 ns at 600 MHz,
* stage 3 3.3 ns at 150 MHz (its clock is f/4); leakage is checked at ss 125 C in the bench.
* Junctions: ad = as = 0.29*W, pd = ps = 2*(W + 0.29). MOSFETs: 2 + 3 x 9 + 2 x 2 + 4 = 37.

.subckt div8 in out vdd vss
* input inverter: wn 0.5 / wp 1.0, ~2.5 fF on rx_out; drives stage 1's four clock gates (~4 fF)
* sizing table tt_invdelay, 5 fF: wn/wp 0.42/0.924 -> 48 ps, 0.65/1.43 -> 37 ps; 0.5/1.0 between
XNI ck1 in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPI ck1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- stage 1 (clock ck1 = f, up to 800 MHz: widest devices of the three)
* p-latch: a1 = not q1 while ck1 is low (p stack 1.0/1.0 against n 0.5: rises in < T/2 at ss)
* sizing table ss_gmid_pfet_01v8: ron 4306 ohm*um -> stack ~8.6 kohm, RC 26 ps per 3 fF (T/2 625 ps)
XP11 s1a q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP12 a1 ck1 s1a vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN13 a1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* n-precharge: b1 = 1 while ck1 low, = not a1 after the rise (n stack 1.0/1.0)
* sizing table tt_gmid: ron 821 / 3621 ohm*um -> n stack 2 x 1.0 um ~1.6 kohm, 0.7 um pfet ~5.2 kohm
XP14 b1 ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XN15 b1 a1 s1b vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN16 s1b ck1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output stage: q1 = not b1 while ck1 high, held while ck1 low
* sizing table tt_gmid: 1.0 um pfet ~3.6 kohm up, 2 x 1.0 um stack ~1.6 kohm down (ss 4.3 / 2.6)
XP17 q1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN18 q1 ck1 s1c vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN19 s1c b1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* buffer q1 -> ck2 (f/2)
* sizing table tt_invdelay: wn 0.42 wp 0.924 at 2 / 5 fF -> 30 / 48 ps; stage 2 clock gates ~3.3 fF
XNB1 ck2 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB1 ck2 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- stage 2 (clock f/2, up to 400 MHz): same topology, minimum-ish devices
* sizing table ss_gmid_pfet_01v8: 2 x 0.7 um stack ~12 kohm, RC 37 ps per 3 fF (T/2 1.25 ns)
XP21 s2a q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XP22 a2 ck2 s2a vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XN23 a2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP24 b2 ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN25 b2 a2 s2b vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XN26 s2b ck2 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XP27 q2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XN28 q2 ck2 s2c vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XN29 s2c b2 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
* sizing table tt_invdelay: wn 0.42 wp 0.924 at 2 / 5 fF -> 30 / 48 ps (ss 43 / 66 ps), as ck2
XNB2 ck3 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPB2 ck3 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* --- stage 3 (clock f/4, up to 200 MHz)
* sizing table ss_gmid_pfet_01v8: devices as stage 2 (stack ~12 kohm), T/2 2.5 ns at 200 MHz
XP31 s3a q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XP32 a3 ck3 s3a vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XN33 a3 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP34 b3 ck3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN35 b3 a3 s3b vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XN36 s3b ck3 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XP37 q3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XN38 q3 ck3 s3c vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XN39 s3c b3 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
* --- output: static two-inverter buffer; the second drives the retimer's two clock pins and the
* logic's clock input (~10 fF with wire): wn 1.0 / wp 2.0
* sizing table tt_invdelay: wn 0.42 wp 0.924 at 5 fF -> 48 ps; load: the 1/2 um gates, ~3.7 fF (cgg)
XNO1 q3b q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPO1 q3b q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* sizing table tt_invdelay: wn 1 wp 2.2 at 10 fF -> 41 ps, tr 44 ps (ss 53 ps); this stage, ~10 fF
XNO2 out q3b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPO2 out q3b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends div8
