* test case: a block that holds only a kit capacitor (must fail: no transistor)
.subckt only_cap a vss
XC1 a vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
