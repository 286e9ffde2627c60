* test case: a transistor without junction areas (must fail)
.subckt inv a y vdd vss
XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM2 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
