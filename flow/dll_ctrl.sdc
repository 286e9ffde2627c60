# dll_ctrl: timing constraints of the deskew DLL's logic (rtl/, top dll_ctrl) for its flow.
# Units: ns and pF (the kit's sky130_fd_sc_hd Liberty). Figures marked "Liberty estimate" come from
# `python3 benches/logic_timing.py` (OpenSTA on the kit's Liberty; RTL of commit 8992ea3), whose
# test reads this file against the synthesised netlist (tests/test_logic_timing.py).

# ---- clock: clk_log from div8, f_ref / 8 at 800 MHz. Its transition at the logic's input is an
# estimate of div8's output stage driving the wire to the logic.
create_clock -name clk_log -period 10.0 [get_ports clk_log]
set_input_transition 0.15 [get_ports clk_log]

# ---- dec, from the retimer's second flop (a kit dfxtp_1). That flop is clocked at the root of
# clk_log, ahead of the logic's clock tree, so dec's delay is referred to the clock's source, the
# clock port: with the tree, the logic's flops take dec late, and hold repair must pad the path
# (the minimum below against the tree's insertion delay). The figures are the retimer's measured
# arrival (flow/retimer_dec.sdc, with their runs), which the benches time the logic against
# after reading this file; without this rule the flow leaves dec's hold unrepaired.
set_input_delay -clock clk_log -max 0.291 [get_ports dec]
set_input_delay -clock clk_log -min 0.133 [get_ports dec]
set_input_transition -max 0.15 [get_ports dec]
set_input_transition -min 0.042 [get_ports dec]

# ---- register port (addr, wdata, we, re) from a bus's kit flops on clk_log: the flop's clock to Q
# from its Liberty cell, after 1.0 ns (the bus's clock and wire, at most) or none.
set regs_in [get_ports {addr[*] wdata[*] we re}]
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q $regs_in
set_input_delay -clock clk_log -max 1.0 $regs_in
set_input_delay -clock clk_log -min 0.0 $regs_in

# ---- rst_n: asserted asynchronously, released through the logic's own two-flop synchroniser (its
# first flop may go metastable on the release; the second gives it a cycle): not a timed path.
# Its input delay is there so that every input port has one (check_setup).
set_input_transition 0.15 [get_ports rst_n]
set_input_delay -clock clk_log 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# ---- outputs into code_reg: each code line drives a kit buf_2 (0.0018 pF at tt) through about
# 50 um of wire outside the block (0.0086 pF): 0.0104 pF.
# The codes (csel, fcode, fsub) change at the rising edge and must be still when upd rises at the
# next edge, the falling one; upd must be up before the next rising edge. Both stand 1.0 ns
# ahead of that edge (the code-line buffers and the spread between lines into code_reg); the
# margin stands until code_reg's capture timing gives the figure.
set codes [get_ports {csel[*] fcode[*] fsub[*]}]
set_load 0.0104 [concat $codes [get_ports upd]]
set_output_delay -clock clk_log -clock_fall -max 1.0 $codes
set_output_delay -clock clk_log -clock_fall -min 0.0 $codes
set_output_delay -clock clk_log -max 1.0 [get_ports upd]
set_output_delay -clock clk_log -min 0.0 [get_ports upd]

# ---- register port outputs (rdata) and the flags (lock, lol) to a bus's flops on clk_log: 2.0 ns
# before the next rising edge (their setup, clock and wire), the same load as the code lines.
set regs_out [get_ports {rdata[*] lock lol}]
set_load 0.0104 $regs_out
set_output_delay -clock clk_log -max 2.0 $regs_out
set_output_delay -clock clk_log -min 0.0 $regs_out

# ---- on-chip variation: 5 % on every cell and net delay, clock and data paths, late and early
# (the sign-off's derate; the flow repairs with it and benches/flow.py times the routed block
# with it).
set_timing_derate -late 1.05
set_timing_derate -early 0.95
