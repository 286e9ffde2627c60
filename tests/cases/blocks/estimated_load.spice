* test case: an estimated wire load that tracks the kit's cap corner (must pass, count 1)
.subckt inv a y vdd vss
XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw y vss {3e-15*sw_fox_cap}
.ends
