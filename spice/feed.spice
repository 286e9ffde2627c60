* feed: detector feeder, used twice and identical on both sides
*   reference side: rx_out -> feed -> pd.ref      feedback side: far leaf -> feed -> pd.fb
* The feedback side needs 875 um of met4 to bring the far leaf back to the detector; the
* reference side carries the same wire as a replica, so the two paths cancel and only their
* mismatch and the difference of their input edges remain (design review R1: rx's last stage and
* the leaf buffer are the same cell with the same load).
* Wire loads: spice/wires.spice (.include it). Kit cells: sky130_fd_sc_hd. MOSFETs: 20 + 6 = 26.

.subckt feed in out vdd vss
* input cell: clkbuf_8 (3.9 fF on rx_out and on the far leaf; the spine's dummies on leaf0..2 are
* this cell) drives the return wire, 79 fF plus the clkbuf_2 input
Xb1 in vss vss vdd vdd w0 sky130_fd_sc_hd__clkbuf_8
Xw w0 w1 wire_return
* detector-side cell: clkbuf_2 restores the edge and drives one pd input (ref: n2 + n3 gates,
* fb: n4 + dummy gates, ~5 fF): 38 ps edge (20-80 %) at the detector at tt, 49 ss, 35 ff;
* feeder delay 293 ps tt, 424 ss, 218 ff; it moves 0.38 ps per ps of input edge (20-80 %) at tt,
* 0.46 ss, 0.29 ff, which is why the two feeders' input edges must match (R1)
Xb2 w1 vss vss vdd vdd out sky130_fd_sc_hd__clkbuf_2
.ends feed
