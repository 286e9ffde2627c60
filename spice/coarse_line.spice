* coarse_line: 64 inverter-pair delay cells, taps tap0..tap63
*
* Ports: in (rx_out), tap0..tap63 (each to one tap_tree leaf), vdd, vss.
* in -> cell 0 -> tap0 -> cell 1 -> tap1 ... -> cell 63 -> tap63 -> dummy cell
* A cell is two inverters; the pair cancels the rise/fall imbalance of each inverter, so a rising
* edge at in gives a rising edge at every tap (non-inverting). Coarse step = one cell delay.
* Load of every tap: the next cell's input + 6 um of met1 along the 6 um tap pitch (wire_tap) +
* one tap_tree leaf gate input (in tap_tree, with its own riser wire). code_reg takes its timing
* from the tree's level-1 nodes and puts no load on the taps (it did, ~2 fF a tap, when these
* sizes were set). The drive of the second inverter is planned for all of them.
* End-cell balance ("Design and Characterization of CMOS High-Resolution Time-to-Digital
* Converters", M. Mota, 2000, chapter 6.3.3): tap63 drives a dummy cell through the same pitch
* wire, so the last cell sees the middle cells' load; every cell's output load is the same.
* Cell 0 is driven by rx_out (a clkbuf_16 edge, R1), not by a cell: its delay differs, which moves
* D_min only; the 63 steps tap0->tap63 are all between cells with a cell-driven input.
* wp/wn 2.0, not the 2.38 that balances one inverter (sizing table tt_invbalance): the pair
* cancels the imbalance and the lighter pfet saves tap load and power. L = 0.15 um (minimum): a
* longer gate against flicker puts the step above its 60-80 ps target at tt.
* Wire loads: spice/wires.spice (wire_tap), .include it with this file. Measured figures and
* their runs: block history, coarse_line.
* MOSFETs: 64 cells x 4 + dummy 4 = 260.

* one delay cell: a -> m -> y
.subckt cl_pair a y vdd vss
* first inverter: drives only the second inverter's gate (3.8 um of gate, ~5 fF); 0.84/1.68 gives
* ~30 ps; a smaller first stage (0.6/1.2) made the cell 78 ps (upper end of the step window)
XN1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* second inverter: drives the tap, ~10 fF (next cell 3.2 fF, measured + tap_tree leaf input ~3 fF
* + wire_tap and riser 1 fF + own drain ~2.5 fF; sized with a 2 fF code_reg pin more): 1.26/2.52 gives
* ~70 ps a cell at tt with ~36 ps 20-80 % edges (quick sweep: 0.84/1.68 76 ps, 1.68/3.36 70 ps:
* no gain beyond 1.26, only power)
XN2 y m vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10
XP2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
.ends cl_pair

.subckt coarse_line in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43
+ tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57
+ tap58 tap59 tap60 tap61 tap62 tap63 vdd vss
* cell 0 takes rx_out directly (its short route from rx_out is covered by rx's load estimate)
X0 in tap0 vdd vss cl_pair
Xw0 tap0 c1 wire_tap
X1 c1 tap1 vdd vss cl_pair
Xw1 tap1 c2 wire_tap
X2 c2 tap2 vdd vss cl_pair
Xw2 tap2 c3 wire_tap
X3 c3 tap3 vdd vss cl_pair
Xw3 tap3 c4 wire_tap
X4 c4 tap4 vdd vss cl_pair
Xw4 tap4 c5 wire_tap
X5 c5 tap5 vdd vss cl_pair
Xw5 tap5 c6 wire_tap
X6 c6 tap6 vdd vss cl_pair
Xw6 tap6 c7 wire_tap
X7 c7 tap7 vdd vss cl_pair
Xw7 tap7 c8 wire_tap
X8 c8 tap8 vdd vss cl_pair
Xw8 tap8 c9 wire_tap
X9 c9 tap9 vdd vss cl_pair
Xw9 tap9 c10 wire_tap
X10 c10 tap10 vdd vss cl_pair
Xw10 tap10 c11 wire_tap
X11 c11 tap11 vdd vss cl_pair
Xw11 tap11 c12 wire_tap
X12 c12 tap12 vdd vss cl_pair
Xw12 tap12 c13 wire_tap
X13 c13 tap13 vdd vss cl_pair
Xw13 tap13 c14 wire_tap
X14 c14 tap14 vdd vss cl_pair
Xw14 tap14 c15 wire_tap
X15 c15 tap15 vdd vss cl_pair
Xw15 tap15 c16 wire_tap
X16 c16 tap16 vdd vss cl_pair
Xw16 tap16 c17 wire_tap
X17 c17 tap17 vdd vss cl_pair
Xw17 tap17 c18 wire_tap
X18 c18 tap18 vdd vss cl_pair
Xw18 tap18 c19 wire_tap
X19 c19 tap19 vdd vss cl_pair
Xw19 tap19 c20 wire_tap
X20 c20 tap20 vdd vss cl_pair
Xw20 tap20 c21 wire_tap
X21 c21 tap21 vdd vss cl_pair
Xw21 tap21 c22 wire_tap
X22 c22 tap22 vdd vss cl_pair
Xw22 tap22 c23 wire_tap
X23 c23 tap23 vdd vss cl_pair
Xw23 tap23 c24 wire_tap
X24 c24 tap24 vdd vss cl_pair
Xw24 tap24 c25 wire_tap
X25 c25 tap25 vdd vss cl_pair
Xw25 tap25 c26 wire_tap
X26 c26 tap26 vdd vss cl_pair
Xw26 tap26 c27 wire_tap
X27 c27 tap27 vdd vss cl_pair
Xw27 tap27 c28 wire_tap
X28 c28 tap28 vdd vss cl_pair
Xw28 tap28 c29 wire_tap
X29 c29 tap29 vdd vss cl_pair
Xw29 tap29 c30 wire_tap
X30 c30 tap30 vdd vss cl_pair
Xw30 tap30 c31 wire_tap
X31 c31 tap31 vdd vss cl_pair
Xw31 tap31 c32 wire_tap
X32 c32 tap32 vdd vss cl_pair
Xw32 tap32 c33 wire_tap
X33 c33 tap33 vdd vss cl_pair
Xw33 tap33 c34 wire_tap
X34 c34 tap34 vdd vss cl_pair
Xw34 tap34 c35 wire_tap
X35 c35 tap35 vdd vss cl_pair
Xw35 tap35 c36 wire_tap
X36 c36 tap36 vdd vss cl_pair
Xw36 tap36 c37 wire_tap
X37 c37 tap37 vdd vss cl_pair
Xw37 tap37 c38 wire_tap
X38 c38 tap38 vdd vss cl_pair
Xw38 tap38 c39 wire_tap
X39 c39 tap39 vdd vss cl_pair
Xw39 tap39 c40 wire_tap
X40 c40 tap40 vdd vss cl_pair
Xw40 tap40 c41 wire_tap
X41 c41 tap41 vdd vss cl_pair
Xw41 tap41 c42 wire_tap
X42 c42 tap42 vdd vss cl_pair
Xw42 tap42 c43 wire_tap
X43 c43 tap43 vdd vss cl_pair
Xw43 tap43 c44 wire_tap
X44 c44 tap44 vdd vss cl_pair
Xw44 tap44 c45 wire_tap
X45 c45 tap45 vdd vss cl_pair
Xw45 tap45 c46 wire_tap
X46 c46 tap46 vdd vss cl_pair
Xw46 tap46 c47 wire_tap
X47 c47 tap47 vdd vss cl_pair
Xw47 tap47 c48 wire_tap
X48 c48 tap48 vdd vss cl_pair
Xw48 tap48 c49 wire_tap
X49 c49 tap49 vdd vss cl_pair
Xw49 tap49 c50 wire_tap
X50 c50 tap50 vdd vss cl_pair
Xw50 tap50 c51 wire_tap
X51 c51 tap51 vdd vss cl_pair
Xw51 tap51 c52 wire_tap
X52 c52 tap52 vdd vss cl_pair
Xw52 tap52 c53 wire_tap
X53 c53 tap53 vdd vss cl_pair
Xw53 tap53 c54 wire_tap
X54 c54 tap54 vdd vss cl_pair
Xw54 tap54 c55 wire_tap
X55 c55 tap55 vdd vss cl_pair
Xw55 tap55 c56 wire_tap
X56 c56 tap56 vdd vss cl_pair
Xw56 tap56 c57 wire_tap
X57 c57 tap57 vdd vss cl_pair
Xw57 tap57 c58 wire_tap
X58 c58 tap58 vdd vss cl_pair
Xw58 tap58 c59 wire_tap
X59 c59 tap59 vdd vss cl_pair
Xw59 tap59 c60 wire_tap
X60 c60 tap60 vdd vss cl_pair
Xw60 tap60 c61 wire_tap
X61 c61 tap61 vdd vss cl_pair
Xw61 tap61 c62 wire_tap
X62 c62 tap62 vdd vss cl_pair
Xw62 tap62 c63 wire_tap
X63 c63 tap63 vdd vss cl_pair
* end-cell balance: tap63 sees the same pitch wire and cell input as tap0..tap62; the dummy
* cell's own output carries its pitch wire so that its input (Miller) load matches too
Xw63 tap63 c64 wire_tap
Xdum c64 d64 vdd vss cl_pair
Xwd d64 d65 wire_tap
.ends coarse_line
