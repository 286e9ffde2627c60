* feed: detector feeder, used twice and identical on both sides
* Ports: in, out, vdd, vss.
*   reference side: rx_out -> feed -> pd.ref      feedback side: far leaf -> feed -> pd.fb
* The feedback side needs 875 um of met4 to bring the far leaf back to the detector; the
* reference side carries the same wire as a replica, so the two paths cancel and only their
* mismatch and the difference of their input edges remain (design review R1: rx's last stage and
* the leaf buffer are the same cell with the same load).
*
* Four inverters of kit devices (non-inverting). The detector only decides on the rising edge of
* each input, so the devices that carry that edge (n1, p2, n3, p4) are the large ones: their
* threshold mismatch, over the slope of the edge each one switches on, is the feeders' share of
* the detector's offset (mismatch sigma goes as 1/sqrt(W*L)). The first stage, which takes the
* slowest edge (the leaf's, about 90 ps 20-80 % at tt), has the largest area and L = 0.3 um.
* Kit clock buffers in this place have small input devices, and spread the feeders' difference
* ten times more (failure note "feed: kit-cell feeders set the detector's offset under mismatch").
* The falling edge's devices (p1, n2, p3, n4) are not timed but must bring pd's inputs low for long
* enough: the high phase at pd is T/2 plus the feeder's fall less its rise delay, so they are sized
* for a low phase at pd of about 450 ps at ss, 800 MHz (same failure note). Measured figures and
* their runs: block history, feed.
* Stages 1 and 2 (XN1 XP1 XN2 XP2) are also the spine's dummy feeder inputs on leaf0..leaf2, drawn
* there device for device (tests/test_detector.py compares them), so that every leaf carries the
* same input load with the same Miller swing behind it.
* Junctions: ad = as = 0.29*W, pd = ps = 2*(W + 0.29). Wire loads: spice/wires.spice (.include
* it). MOSFETs: 8.

.subckt feed in out vdd vss
* stage 1, input: n1 pulls x1 down on the rising input edge, which the detector times. The
* largest area of the feeder (2.5 x 0.3 um, mismatch sigma about half of a 1 x 0.15 um device's):
* its threshold error is read through the slow leaf edge, the largest time error of any stage.
* p1 (falling input, not timed) 2.0 um at L 0.15: brings x1 up within the half period at ss while
* the switching point stays low on the timed edge; input capacitance ~9 fF, the same on rx_out and
* on the far leaf
XN1 x1 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP1 x1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stage 2: p2 pulls x2 up (timed edge) into stage 3's 10 um of gate: 4.5 um for a fast, steep
* edge into n3; n2 (not timed) 2.0 um pulls x2 down fast enough to turn p3 on early
XN2 x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
* stage 3, into the return wire (79 fF, 20 ohm): n3 pulls it down on the timed edge; low-threshold
* 5.5 um for a steep edge at the far end with less gate area on x2 than a standard-threshold device
* of the same drive; p3 4.5 um (not timed) restores the wire high within the half period
XN3 x3 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
XP3 x3 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
Xw x3 x4 wire_return
* stage 4, at the detector: p4 3.5 um pulls out up on the timed edge into one pd input (~5 fF: ref
* n2 + n3 gates, fb n4 + dummy gates); n4 1.5 um (not timed) keeps the switching point high, so
* the rising output starts early on the falling wire, and pulls out down within the half period
XN4 out x4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP4 out x4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
.ends feed
