* spine: T-shaped clock buffer tree from the fine line's output to the four leaves
*
* Ports: in (fine_out), leaf0..leaf3 (leaf3 the far leaf), vdd, vss.
* in -> root buffer -> trunk 500 um -> two branch buffers -> branches 2 x 250 um ->
* four leaf buffers (two at each branch end) -> stubs 4 x 125 um -> leaf0..leaf3
* Every path is the same chain of cells and wires, so the leaves match by construction.
* Non-inverting (three buffers). leaf3 is the far leaf; it also drives the feedback feeder's
* input, so leaf0..leaf2 carry a dummy of that input (the feeder's first two stages, output open).
* The 100 fF leaf loads are in the top, not here. Wire loads: spice/wires.spice (.include it).
* Kit cells: sky130_fd_sc_hd (pins A VGND VNB VPB VPWR X). MOSFETs: root 20 + branches 40 +
* leaves 160 + dummies 12 = 232. Measured figures and their runs: block history, spine.

.subckt spine in leaf0 leaf1 leaf2 leaf3 vdd vss
* root: clkbuf_8 drives the trunk (45 fF) plus two clkbuf_8 inputs (2 x 3.9 fF): ~53 fF;
* its 3.9 fF input keeps the load on the fine line's last node small
Xroot in vss vss vdd vdd r sky130_fd_sc_hd__clkbuf_8
Xtrunk r t wire_trunk
* branch buffers at the T: clkbuf_8 each drives a 250 um branch (22.5 fF) plus two clkbuf_16
* inputs (2 x 7.4 fF): ~37 fF, edge ~60 ps into the leaf buffers
XbufL t vss vss vdd vdd bl sky130_fd_sc_hd__clkbuf_8
XbufR t vss vss vdd vdd br sky130_fd_sc_hd__clkbuf_8
XwL bl el wire_branch
XwR br er wire_branch
* leaf buffers: clkbuf_16, the same cell as rx's last stage (design review R1), so that the far
* leaf and rx_out carry the same edge into the two feeders; load 11 fF stub + 100 fF leaf + feeder input
Xleaf0 el vss vss vdd vdd l0 sky130_fd_sc_hd__clkbuf_16
Xleaf1 el vss vss vdd vdd l1 sky130_fd_sc_hd__clkbuf_16
Xleaf2 er vss vss vdd vdd l2 sky130_fd_sc_hd__clkbuf_16
Xleaf3 er vss vss vdd vdd l3 sky130_fd_sc_hd__clkbuf_16
Xs0 l0 leaf0 wire_stub
Xs1 l1 leaf1 wire_stub
Xs2 l2 leaf2 wire_stub
Xs3 l3 leaf3 wire_stub
* dummy feeder inputs on leaf0..leaf2: the feeder's stages 1 and 2 (spice/feed.spice's XN1 XP1 XN2
* XP2, the same devices; ~10 fF), output open: stage 1 sees stage 2 behind it as in the feeder, so
* its Miller charge on the leaf is the same; stage 2's own load reaches the leaf at second order only
XD0N1 d0x1 leaf0 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
XD0P1 d0x1 leaf0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD0N2 d0x2 d0x1 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD0P2 d0x2 d0x1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XD1N1 d1x1 leaf1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
XD1P1 d1x1 leaf1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1N2 d1x2 d1x1 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1P2 d1x2 d1x1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XD2N1 d2x1 leaf2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
XD2P1 d2x1 leaf2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2N2 d2x2 d2x1 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2P2 d2x2 d2x1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
.ends spine
