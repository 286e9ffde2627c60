* test case: a block that hides an ideal voltage source (must fail)
.subckt bad_src in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vbias out mid 0.3
.ends
