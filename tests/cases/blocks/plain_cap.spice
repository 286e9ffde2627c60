* test case: a plain SPICE capacitor where the kit has a MIM cap (must fail)
.subckt inv a y vdd vss
XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
C1 y vss 10f
.ends
