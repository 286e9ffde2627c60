# dec as the retimer delivers it: the arrival that the logic's timing is judged against (the
# routed block in benches/flow.py, the synthesised one in benches/logic_timing.py). Those benches
# read it after flow/dll_ctrl.sdc, whose own rule for dec steers the flow's hold repair: a rule
# dropped or eased there shows here as a slack, not as an unconstrained port.
# dec comes from the retimer's second flop (a kit dfxtp_1), clocked at the root of clk_log ahead of
# the logic's clock tree, so its delay is referred to the clock port.
# Measured on transistors (benches/retimer_timing.py, `make retimer-timing`, development runs on
# the tree of commit c117584, schematic, 800 MHz): clk_log at div8's output (50 %) to dec (50 %),
# dec loaded by two kit flop D pins and 20 um of met1 (the logic's input behind a port buffer),
#   max: ss (1.71 V, 125 C), dec's rise: 0.291 ns;
#   min: ff (1.89 V, -40 C), dec's fall: 0.133 ns (tt: 0.206 / 0.179 ns).
# The transitions are Liberty estimates (dfxtp_1 into a port buffer's input and 50 um of wire,
# 0.0105 pF: ss_100C_1v60 and ff_n40C_1v95).
set_input_delay -clock clk_log -max 0.291 [get_ports dec]
set_input_delay -clock clk_log -min 0.133 [get_ports dec]
set_input_transition -max 0.15 [get_ports dec]
set_input_transition -min 0.042 [get_ports dec]
