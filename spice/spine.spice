* spine: T-shaped clock buffer tree from the fine line's output to the four leaves
*
* in -> root buffer -> trunk 500 um -> two branch buffers -> branches 2 x 250 um ->
* four leaf buffers (two at each branch end) -> stubs 4 x 125 um -> leaf0..leaf3
* Every path is the same chain of cells and wires, so the leaves match by construction.
* Non-inverting (three buffers). leaf3 is the far leaf; it also drives the feedback feeder's
* input, so leaf0..leaf2 carry a dummy of that input (the feeder's first cell, output open).
* The 100 fF leaf loads are in the top, not here. Wire loads: spice/wires.spice (.include it).
* Kit cells: sky130_fd_sc_hd (pins A VGND VNB VPB VPWR X). MOSFETs: root 20 + branches 40 +
* leaves 160 + dummies 60 = 280.
* Measured (800 MHz, 100 fF leaves, clkbuf_4-driven input): in -> leaf 420/446 ps (rise/fall) tt,
* 606/630 ss, 317/354 ff; leaf edge 85/62 ps (20-80 %) tt.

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
* dummy feeder inputs on leaf0..leaf2: the feeder's first cell (clkbuf_8, 3.9 fF), output left open
* as its internal node isolates the input from the output load
Xd0 leaf0 vss vss vdd vdd nc0 sky130_fd_sc_hd__clkbuf_8
Xd1 leaf1 vss vss vdd vdd nc1 sky130_fd_sc_hd__clkbuf_8
Xd2 leaf2 vss vss vdd vdd nc2 sky130_fd_sc_hd__clkbuf_8
.ends spine
