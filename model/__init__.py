"""Sampled z-domain model of the deskew loop (design document, Model).

line   the code-to-delay table D_line(c, f, V) + D_spine(V), read from a table file
loop   the loop's sampled equations: skew, detector, decision pipeline, supply profile
run    entry point: builds the RTL in Icarus and runs the cocotb cases around it
The logic in the loop is always the RTL (rtl/, top dll_ctrl), driven by cocotb (tb/cocotb/).
"""
