* pd: balanced D flip-flop bang-bang phase detector
*
* Ports: ref (ref_pd), fb (fb_pd), out (to the retimer), vdd, vss.
* Samples fb on the rising edge of ref. out = 1: fb rose before ref (the far leaf is early:
* add delay); out = 0: fb late. out is a full-swing level held from one ref rising edge to the next.
*
* Topology: the six-NAND edge-triggered D flip-flop, balanced after "Design and Characterization
* of CMOS High-Resolution Time-to-Digital Converters" (M. Mota), section 7.1.1:
*   n1 = NAND2(n4, n2)        n2 = NAND2(n1, ref)
*   n3 = NAND3(ref, n4, n2)   n4 = NAND3(fb, n3, tie-high)
*   Q  = NAND2(n2, qb)        qb = NAND2(n3, Q)          out = INV(qb)
* While ref is low n2 = n3 = 1 and n4 = not fb. The decision is taken by n3 and n4 alone:
* they form a cross-coupled NAND latch (SR#1 of the reference) whose set and reset inputs are
* ref and fb, the first edge to arrive pulls its NAND low and locks the other one out.
* n3 and n4 are drawn identical (same devices, same stack order, input on the top device),
* their third inputs are both high at the decision (n2 is high while n1 = 0; the tie-high on
* n4 is the matching device), and their fan-outs match: n3 -> n4 + latch gate, n4 -> n3 + n1
* gate, with n1 and the latch NAND2 drawn the same. ref drives n3 + n2; fb drives n4 + a dummy
* NAND2 drawn as n2 (second input low, as n1 is at the decision), so both inputs carry the same
* load and the same Miller state. The output latch sits after the decision and cannot bias it;
* qb drives the output inverter and Q an identical dummy inverter.
* Sizes: every gate has the effective PMOS:NMOS ratio 3:1 the reference found least sensitive to
* corners (NAND3: n 1.5 x3 = 0.5 effective, p 1.5; NAND2: n 1.0 x2 = 0.5, p 1.5); the decision
* latch uses W = 1.5 um devices for matching area at L = 0.15 um (speed of the regeneration).
* sizing table tt_invbalance (wn 1, 10 fF): wp/wn 2.38 gives tplh = tphl, 3.06 tr = tf; 3:1 sits by 3.06
* Junctions: ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
* MOSFETs: 36. Measured figures and their runs: block history, pd.

.subckt pd ref fb out vdd vss
* --- n3 = NAND3(ref, n4, n2): ref on the top device (decision latch, ref side)
* sizing table tt_gmid: ron 821 (nfet) / 3621 (pfet) ohm*um -> 3 x 1.5 um ~1.6 kohm, pfet ~2.4 kohm
XN3a n3 ref n3x vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN3b n3x n4 n3y vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN3c n3y n2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP3a n3 ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP3b n3 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP3c n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* --- n4 = NAND3(fb, n3, high): mirror of n3 (decision latch, fb side); the bottom device is
* held on and its PMOS held off, matching n3's state at the decision (n2 high)
* sizing table ss_gmid: ron 1312 / 4306 ohm*um -> stack ~2.6 kohm, pfet ~2.9 kohm (n3 and n4)
XN4a n4 fb n4x vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN4b n4x n3 n4y vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN4c n4y vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP4a n4 fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP4b n4 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP4c n4 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* --- n2 = NAND2(ref, n1): ref on top; falls after ref only when fb won, locking n3 high
* sizing table tt_gmid_nfet_01v8: ron 821 ohm*um -> 2 x 1.0 um stack ~1.6 kohm, as the NAND3 stacks
XN2a n2 ref n2x vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2b n2x n1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2a n2 ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP2b n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* --- dummy on fb, drawn as n2 (fb on top, bottom input low as n1 is at the decision): equal input load
* sizing table tt_gmid: cgg 1.35 (nfet) / 1.17 (pfet) fF/um -> ~3.1 fF on fb, as n2 puts on ref
XNDa nd fb ndx vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDb ndx vss vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDa nd fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPDb nd vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* --- n1 = NAND2(n2, n4): n4 on the bottom device, drawn as the latch gate that n3 drives (equal
* fan-out; the bottom device's channel is on at the decision in both, whatever the output state)
* sizing table tt_gmid: drawn as n2: ~1.6 kohm down (2 x 1.0 um), ~2.4 kohm up (1.5 um)
XN1a n1 n2 n1x vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1b n1x n4 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1a n1 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP1b n1 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* --- output latch: q = NAND2(qb, n2), qb = NAND2(q, n3); holds while ref is low (n2 = n3 = 1).
* n2 and n3 enter on the bottom device: its drain node sits at vss whatever q is, so the load
* that n3 sees does not depend on the last decision (with n3 on top, the load followed q and
* gave 3 ps of hysteresis at tt)
* sizing table tt_gmid_{n,p}fet_01v8: both NAND2s as n2: ~1.6 kohm down, ~2.4 kohm up
XNQa q qb nqx vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNQb nqx n2 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPQa q n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPQb q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNBa qb q nbx vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBb nbx n3 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBa qb n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPBb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* --- output inverter out = not qb (= Q); drives the retimer's first flip-flop D (1.7 fF) + wire
* sizing table tt_invdelay: wn 1 wp 2.2 at 2 / 5 fF -> 21 / 29 ps (ss 29 / 39 ps): 1/2 um here
XNO out qb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPO out qb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- dummy inverter on q: the latch's two nodes carry equal loads
* sizing table tt_gmid: cgg 1.35 / 1.17 fF/um -> ~3.7 fF of gate on q, as the output inverter on qb
XNQd qd q vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPQd qd q vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pd
