# Power: the routed logic's clock tree took the row over 10 mW (fixed, thin margin)

Row power at tt is the core's supply over the loop bench's transistor run plus the logic's power
at that run's activity. The recorded attempts, each a development run of the loop bench's power
step (benches/logic_power.py, routed_power: the OpenROAD flow with the transistor run's
parameters, the replay of that run's inputs on the routed netlist, OpenSTA at tt with the
extracted parasitics) on the VCD of the loop bench's transistor run at tt (core 8.427 mW):

1. Before the flow: the synthesised logic with an estimated clock tree and wires, no clock gates,
   2.221 mW (the .ci/run on commit 8be4daa): 10.648 mW.
2. The registers that stand still while tracking on gated clocks (rtl/dll_cg.sv: the coarse
   code and select, the calibration, the register block and its read data; 205 of 299 flops),
   routed by the stock flow: 1.690 mW, of which the clock tree 0.647 mW: 10.116 mW. Cause: the
   tree builder, left to choose, put 42 clkbuf_16 on the clock (each with its large input and
   internal power), for 299 flops and 4 clock gates.
3. The clock tree's buffers limited to the kit's clkbuf_2, clkbuf_4 and clkbuf_8 (CTS_BUF_LIST
   in flow/config.mk): 1.511 mW, clock tree 0.470 mW: 9.938 mW. Timing met (bench flow,
   development run: setup 0.452 ns at slow, hold 0.076 ns at fast, no routing violation).
4. clkbuf_2 and clkbuf_4 alone: 1.420 mW, clock tree 0.372 mW: 9.847 mW, met by 0.15 mW.
   Timing met (bench flow, development run build/dev/flow/cts3: setup 0.290 ns at slow, hold
   0.076 ns at fast, no routing violation). This flow's routed netlist had two antenna diodes,
   which 6_final.v leaves out and its SPEF names: OpenSTA's warnings on them are counted, not
   failed, in the power step (benches/logic_power.py).
