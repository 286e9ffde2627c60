* test case: a kit inverter with junction areas and a kit buffer (must pass, count 3)
.subckt inv a y vdd vss
XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29
+ pd=2.58 ps=2.58
XM2 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xb y vss vss vdd vdd z sky130_fd_sc_hd__buf_2
.ends
